# The VCO's bias-line gains at too coarse a step

## What failed

Two development runs of the model bench at typical, revisions 26eb6e0 and c7f9a7d, measured the VCO's noise at tune voltages 1.8 uV apart (0.8968116 and 0.8968098 V, since the model's far detector offsets moved to a run of their own). The pstarve line's gain read -60.0 and -50.7 MHz/V, the nstarve line's 171.0 and 163.6 MHz/V, and the jitter that the starve lines put on the LO 278 and 260 ps of the 425 and 417 ps in all. A change of 2 uV in the tune voltage cannot move a gain by 16%.

## Cause

The gains come from one transient that steps each line by 10 mV either way and counts the VCO's periods on each plateau (`bias_line_gains` in `model/params.py`). A step moves the VCO by about 1% of 54 MHz, and the run took the VCO surface's 40 points a period. The two runs' line decks were run again from their own files at other steps, with each plateau's frequency taken over all of its periods:

| Points a period | pstarve (MHz/V), 26eb6e0 | pstarve (MHz/V), c7f9a7d | nstarve (MHz/V), c7f9a7d |
|---|---|---|---|
| 40 (the bench's) | -61.16 | -57.23 | 170.50 |
| 80 | -65.15 | -65.15 | 162.39 |
| 160 | -65.51 | -65.51 | 162.09 |
| 320 | -65.60 | -65.60 | 162.21 |
| 640 | | -65.58 | 162.26 |

At 40 points a period a pair of plateaus, which differ by about 1.3 MHz, read up to 0.16 MHz apart from the converged difference (8 MHz/V over the 20 mV between them), and that error moved with the deck's tune voltage. From 160 points on the two runs agree, and a quarter of that step moves the gains by 0.1%.

## Fix

The lines' run takes 160 points a period (`LINE_STEPS`), four times the surface's, which is the step that its quarter confirms above. The VCO surface keeps its 40 points, since its plateaus differ by whole bands and tune steps of 0.15 V. With it a development run of the model bench at typical read -65.8 and 161.9 MHz/V, 271 ps from the starve lines and 424 ps of jitter in all.
