# Model against the settling run: the FSK step

## What failed

The loop bench's `model_error_pct` read 96.8% at typical and 92.8% at slow and fast against 20% (CI run of revision c53f271). The 20 ns phase step agreed within a few percent, the FSK-sized frequency step (fraction word 125829 to 136315) did not.

## Cause

Four faults, found one behind the other.

1. The comparison ran a linear loop without the modulator, started at rest, and measured the transistor trace from the mean of its first four cycles. The transistor trace starts near 0 ns and settles toward the loop's rest offset (about +0.37 ns at typical), and it carries a cycle-to-cycle residual of 0.1 to 0.2 ns from the requantized DAC word, against an FSK response of about 1 ns. Neither side matched the other.
2. The settling run's VCO table counted 8 cycles straight after enable, and its points lay up to 420 ppm from a smooth curve (see the note on the VCO count after enable). The stand-in interpolates the table linearly, so its gain stepped by up to 20% between segments, while the model fits a cubic through the same points.
3. The model's detector curve was measured at pump code 32 and scaled to the run's code (29, 35 and 26 at typical, slow and fast), with no point between 2 and 20 ns, where the modulator's wide pulses lie.
4. That curve came from a deck of its own, which held the step near the pulses with a grid of breakpoints. At a quarter of every step its small-phase gain at slow moved from 90% to 72% of Icp and its correction by up to 2.2 fC, so it was not converged. A breakpoint makes ngspice cut the step to a tenth and drop to first order, as the pfdcp bench had found before.

## Fix

- The comparison runs the cycle-by-cycle model (`Synth`, with the bit-exact modulator and its cancellation) from the settling run's own state: tune voltage, pump code, band and the detector phase at the first reference edge, driven by the run's own fraction words. It fails if the regenerated divider words differ from the run's. The model's detector phase has the modulator's displacement removed in the same way as the run's. The size of the FSK step is the peak of the model's response to the frequency step alone (the model with the step less the same model without it).
- The model runs on the settling run's own VCO table. The table counts 32 cycles after skipping 10, and the stand-in gets a cubic fit through its seven points at 61 voltages, which the model's cubic reproduces.
- The model's detector curve is measured at the run's pump code, with points at 0, +-0.1, +-0.2, +-2, +-5, +-10 and +-20 ns, on the pfdcp bench's sweep deck (a gated sine holds the step across the short pulses), into the loop filter, with pulses a reference period apart as in the loop. At a quarter of every step the correction moved by at most 0.21 fC at slow and fast, and the small-phase gain by 0.1 point (development runs on the circuits of revision c53f271).

## Results

Development runs of the settling run and the comparison at each corner on the circuits of revision a3aca07 (schematic; model parameters measured in the same run), with 17 detector offsets (the list above and +-0.5 and +-1 ns, which moved no figure at fast and were dropped):

| Corner | Phase step | FSK step: model peak, run peak, largest difference | model_error_pct |
|---|---|---|---|
| typical | 0.7% | 1.311, 1.210, 0.102 ns | 11.1% |
| slow | 0.8% | 1.345, 1.200, 0.159 ns | 17.2% |
| fast | 0.6% | 1.196, 0.985, 0.219 ns | 24.3% |

The row is met at typical and slow and missed at fast, where the model's response to the frequency step peaks about 20% higher than the transistors'. The model reproduces the run's cycle-to-cycle pattern at every corner, so what is left is a loop gain near 1 ns of phase that is lower in the model than in the transistor loop at fast. The curve measured with the breakpoint deck (held output, 200 ns apart, not converged) had given 9.9% at fast and 17.7% at slow, so the figure at fast hangs on how the detector's charge is measured there, which has not been resolved.

What was left for the next attempt, by reading these runs: the largest difference is 0.10 to 0.22 ns at every corner in both steps (0.12 ns at cycle 48 of the phase step at fast), which the 20 ns step hides and the FSK step's 0.9 ns does not. Two charges that the model takes from DC figures are candidates: the DAC's window, whose switching adds up to 0.43 fC a window beyond its DC current at code 29 (about 0.08 ns of rest offset at Icp), and the pump's charge at the run's own tune voltage rather than at 0.85 V. Neither has been measured into the model yet.

## Fifth attempt: the detector curve as the loop drives it

A 1 ns step of the phase rides on pulses that the modulator makes up to 30 ns wide, and in the loop each wide pulse comes with the DAC word that cancels it in the window after it. Replaying the comparison from one run's files with single parameters changed showed what the FSK step hangs on: removing the detector's correction moved the model's peak at typical from 1.31 to 0.83 ns, and the pump current, VCO gain and filter values moved it by far less than they moved the phase step. The step's size is mostly the shift of the loop's rest offset when the new fraction word changes the mix of pulse widths, so the model's correction must be right at the widths and words that the loop uses.

The curve had been measured with the DAC word at 0 for every offset and only out to 20 ns, while the modulator's carried error spans about -1.6 to +1.6 VCO periods (-30 to +30 ns) and its DAC words -24 to +25 (words read from the settling run's fraction words at typical). Now each offset's cycle carries the word that cancels it (16 a VCO period of offset, so 2 at 2 ns and 26 at 30 ns), the offsets reach 30 ns, and the correction is what each cycle delivers beyond the pump's DC current over the pulse and the DAC's DC current over that cycle's own window. The pulses of the named short cycles are held to the bench's step whether or not their cycle carries a word.

Replayed from the settling runs of CI on revision 4f39584 (same circuits; the model's other parameters read back from that run's own logs, the detector curve simulated again):

| Corner | Phase step | FSK step: model peak, run peak, largest difference | model_error_pct, word 0 to 20 ns | with cancelling words to 30 ns |
|---|---|---|---|---|
| typical | 0.6% | 1.329, 1.210, 0.119 ns | 11.2% | 12.4% |
| slow | 0.6% | 1.330, 1.200, 0.130 ns | 17.3% | 13.7% |
| fast | 0.8% | 1.148, 0.985, 0.164 ns | 24.4% | 17.5% |

The same curve without its 30 ns points gave 12.8%, 16.3% and 16.9%. The small-phase gain of the curve (pd_gain at the run's pump code) fell from 93.5%, 97.1% and 88.1% to 89.1%, 92.2% and 84.1% of Icp. Those cycles carry word 0 as before, but the cycles before them now carry DAC words; why their gain moved was not traced further. The model bench's detector curve is measured the same way.

The new curve was measured again at a quarter of every step at fast (development run, same replay): its corrections moved by at most 0.14 fC (at -20 ns and +30 ns), its small-phase gain from 84.12% to 84.14% of Icp, and the comparison at fast from 17.5% to 18.5%. The row is then met with 1.5 to 2.5 points to spare at fast; slow and typical were not rerun at the quarter step.

The CI run of revision 75ddaff, which runs the settling run and the comparison afresh with this curve, gave the same figures: 12.4%, 13.7% and 17.5% (phase step 0.6%, 0.6% and 0.8%).
