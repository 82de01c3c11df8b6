# model: the vco's starve bias lines set the LO jitter

## Failure
The model's jitter estimate at typical is 1.82 ns at the LO from 1 kHz to 1 MHz (1.33 ns at slow and 2.13 ns at fast, where the specification sets no limit), against the specification's 1.0 ns and the plan's 280 ps for the vco. Almost all of it comes from the vco, and within the vco from the noise on its two starve bias lines, `pstarve` and `nstarve`.

## How it was found
The vco's noise is estimated in two parts. The ring's own devices are taken at 16 frozen points of the cycle, with the five stage nodes and both bias lines held at their transient voltages, and the output of each `.noise` run is the sum of the held nodes' currents weighted by the impulse sensitivity that 24 charge kicks of 2 fC into the first stage give. The bias lines are taken as frequency modulation: one transient steps each held line by 10 mV for its gain (at typical -110 MHz/V on `pstarve` and +122 MHz/V on `nstarve`), and one `.noise` run at the ring's operating point gives the noise of the two lines combined with those gains. At 100 kHz the lines give -62 dBc/Hz at the vco and the stages -82 dBc/Hz. Inside the loop's bandwidth the loop takes most of it out, but at typical the lines' flicker noise still leaves 1.81 ns, and the stages 0.19 ns. The stages' slow noise is weighted by the sensitivity's rms over the cycle rather than its mean, which can only overstate it. No other method has checked the lines' figure.

## Cause
The lines carry the bias block's flicker noise as well as their own. Split by device, 73% of the lines' noise came from the beta multiplier's devices, which the vco copied from `ib_vco` into all five stages, and the vco's small references xmps and xmns gave only about 8%.

## Fix
The vco's bias line now passes through a 1.3 kHz filter of res_high_po and MIM, bypassed for a window after `en` rises, and the tune current has its own mirrors so the tune path carries no filter (the note on the vco's flicker noise). The model's estimate at typical fell to 363 ps.
