# model: the vco's starve bias lines set the LO jitter

## Failure
The model's jitter estimate at typical is 1.82 ns at the LO from 1 kHz to 1 MHz (1.33 ns at slow and 2.13 ns at fast, where the specification sets no limit), against the specification's 1.0 ns and the plan's 280 ps for the vco. Almost all of it comes from the vco, and within the vco from the noise on its two starve bias lines, `pstarve` and `nstarve`.

## How it was found
The vco's noise is estimated in two parts. The ring's own devices are taken at 16 frozen points of the cycle, with the five stage nodes and both bias lines held at their transient voltages, and the output of each `.noise` run is the sum of the held nodes' currents weighted by the impulse sensitivity that 24 charge kicks of 2 fC into the first stage give. The bias lines are taken as frequency modulation: one transient steps each held line by 10 mV for its gain (at typical -110 MHz/V on `pstarve` and +122 MHz/V on `nstarve`), and one `.noise` run at the ring's operating point gives the noise of the two lines combined with those gains. At 100 kHz the lines give -62 dBc/Hz at the vco and the stages -82 dBc/Hz. Inside the loop's bandwidth the loop takes most of it out, but at typical the lines' flicker noise still leaves 1.81 ns, and the stages 0.19 ns. The stages' slow noise is weighted by the sensitivity's rms over the cycle rather than its mean, which can only overstate it. No other method has checked the lines' figure.

## Cause
The starve references `xmps` (2 x 1 um) and `xmns` (1 x 1 um) are small, so their flicker noise is large, and every stage's starving device copies it, so it moves the frequency of the whole ring at once. The lines carry no filtering capacitance beyond 5 fF of wire.

## Fix
Open. The vco's owner has the choice, for example larger starve reference devices, or an RC filter on the starve lines well below the loop's 90 kHz, which the band switching and the coarse range must then wait for.
