# The reverse-order sweep lost its zero at fast

## What failed

The model bench at fast (development run, extracted pfdcp) stopped with "the values never cross zero". Its sweep near zero phase in the reverse order of offsets found its zero within 200 ps of an end, moved by +974 ps and swept again, and the moved sweep held no zero.

## Cause

Every run of the detector's deck starts from its operating point, and its first cycle carries that start: -331 fC at fast, in the forward and the reverse run alike. The runs had one such cycle before the measured ones. The reverse run's first measured cycle, at 907 ps, read -2.98 fC where the forward run read +1.77 fC at 908 ps, and the next ones read -0.03, +0.42 and +0.18 fC at 807, 707 and 607 ps against +1.27, +0.76 and +0.26 fC. The start's share fell by about a factor of four each reference cycle (4.75, 1.3, 0.34 and 0.08 fC), so the reverse run's straight-line fit put its zero at the far end. The forward run met the same start at its first offset, 107 ps (-6.93 fC), outside the cycles it fits.

## Fix

Every run of the detector and the DAC starts with four settled cycles (`SETTLE` in `sim/pfdcp_runs.py`), after which the start's share is under 0.1 fC. The settled cycles run at the deck's largest step, so they add little time.

The start had also steepened the forward sweep's slope near zero phase, because its share, still negative, fell off through the sweep's first cycles at the lower offsets. With four settled cycles the first drawing's detector and pump read 79.0% of Icp at fast against 83.9% before, and 87.6% at slow against 87.5% (development runs of the model bench, old DAC), so `pd_gain` misses its 80% at fast on that drawing.
