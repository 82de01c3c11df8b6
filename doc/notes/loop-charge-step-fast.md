# Ten cycles' net charge at fast against a quarter of the step

## What failed

The ten cycles were run at every corner at the deck's 100 ps step and at 25 ps, both at trtol 1, and at 100 ps with the looser `xtrtol` 2 and 3 (schematic, circuits of revision 2ed960e). Every count was equal in every run. At typical and slow the net charge at 100 ps was within 0.81% and 0.96% of the 25 ps run, but at fast it was 4.66% off (49.62 against 52.05 fC), against the 2% that a charge figure needs. xtrtol 3 was 3.89% off at fast and xtrtol 2 3.24%.

## Cause

At fast the phase error over the ten cycles is smaller (about 1.4 ns on average, less the modulator, against about 3.7 ns at typical), so the net charge is about 50 fC, a quarter of that at typical and slow. The step's own error is about the same at every corner (1.5 to 2.4 fC), which is a larger share of the smaller charge. The power and the sign of the correction agree within 0.1% at both steps.

## Fix

The deck keeps trtol 1, and the looser trtol is not used. No fix for the 100 ps step at fast has been made yet. A longer run, whose net charge is larger, or a 50 ps step would each need a quarter-step run of its own to show that it holds. The row `correction_right` depends on the sign alone, which holds at both steps, and the miss stands in `signoff/pending` as `loop_quarter_step_fast`.

A first run of the check stopped at the bench's plot, because `signoff sim` was started outside make and so without the project's Python environment. Benches are run through `make bench` or `make loop-quarter`, which put the environment first on PATH.

With the start state that the sequencer's calibration gives (revision b70d18e), the ten cycles' net charge at fast is 123.9 fC and lies 0.67% from the quarter-step run's, so the row has left `signoff/pending` (the note on the loop's run time).
