# Model against the settling run: the VCO period of the carried error

## What failed

With the FSK step's size taken as the transistors' response (the design review, R20), `model_error_pct` read 17.3%, 11.3% and 21.6% at typical, slow and fast in the CI run of revision bf315c1, over its 20% at fast. The model's response peaked at 0.937 ns against the run's 0.770 ns at fast.

## Cause

Read cycle by cycle from the fast corner's settling traces of that run, the model followed the run within 0.05 ns in every reference cycle but a few: cycles 11, 13, 21, 36 and 51 of the FSK step, where the difference was 0.06 to 0.17 ns and the model's phase the higher. Those are the cycles whose feedback edge carries the largest positive error of the modulator (+1.31 to +1.61 VCO periods, DAC words +20 to +25), and in the next cycle the two agreed again, so the loop's state did not differ: the phase of that one cycle was read differently.

Each side removes the modulator's displacement, the carried error times a VCO period, from its detector phase. The run takes the mean of the eight clock periods before the feedback edge from its clock edges (`displacement` in `sim/settling_measure.py`). The model took the period at the feedback edge, from the tune voltage there. When the carried error is large and positive, the feedback edge comes about 30 ns after the reference edge, and the pump's up pulse raises the tune voltage over the last one or two VCO periods before it, so the period at the edge is about 1% shorter than the mean of the eight. At +1.61 periods that is 0.17 ns, which was the whole of the figure at fast.

## Fix

The model now takes the same period as the run: the mean of the eight VCO periods before the divider's crossing that the feedback edge follows (`Synth.mean_period`, with the number of periods shared with the run's measurement as `PERIOD_MEAN_CYCLES`). The model keeps the last 64 steps of its closed-loop integration with the state each started from, and finds the time at which its VCO phase was eight cycles short of the crossing by Newton's method on the step's own phase. The period at the edge is still reported as `fb_period`; the per-cycle cost of the model did not change (2640 cycles in 1.39 s against 1.51 s before). `tests/test_pll_period.py` checks that every kept step replays to its own end, that the mean period of a loop settled on an integer word is 1/54 MHz, that each of the eight periods before a crossing lies within 3% of the VCO's period, and that the run's displacement takes eight clock periods.

## Results

The comparison was replayed on the settling traces of the CI run of revision bf315c1 at each corner, with the model's plant and detector curve simulated again at that corner on the same circuits (schematic, development runs):

| Corner | Phase step | FSK step: model peak, run peak, largest difference | model_error_pct, before | after |
|---|---|---|---|---|
| typical | 0.5% | 0.823, 0.796, 0.063 ns | 17.3% | 7.9% |
| slow | 0.7% | 0.861, 0.837, 0.061 ns | 11.3% | 7.3% |
| fast | 0.8% | 0.767, 0.770, 0.051 ns | 21.6% | 6.6% |

The largest difference is now 0.05 to 0.06 ns at every corner, the cycle-to-cycle residue that the note on the model's FSK step found in both steps. This is the first attempt on the row under the new size, and it meets the row at every corner.

The CI run of revision b70d18e, which runs the settling runs and the comparison afresh with this model, gave the same figures: 7.95%, 7.26% and 6.56% at typical, slow and fast (phase step 0.52%, 0.66% and 0.78%).
