# VCO frequency counted within a few cycles of enable

## What failed

At the crossing slow_hot_low_rc the vco bench reported a least band overlap of -7.2%, against at least 10%: bands 1 and 2 of coarse range 1 seemed to leave a 0.05 MHz gap near 54.3 MHz. A recount of bands 0 to 3 of that range over 16 cycles, with the bench's own sweep code, gave 15.5% for the same pair (`make crossings`, schematic).

The settling run's VCO table showed the same fault. Its seven points, each counted over 8 cycles after one cycle from enable, lay up to 420 ppm from a cubic through them at typical, so the stand-in's gain, interpolated linearly between them, stepped between 10.4 and 12.8 MHz/V from segment to segment (16.6 at fast). The model's agreement with the settling run depended on where the loop sat on that table.

## Cause

`sim/vco_sweep.py` enables the VCO and its bias at the start of each run and counts cycles straight after the first. The ring's frequency is still moving then: at typical, on the locked band, the same seven voltages read up to 0.13% higher when counted from the second cycle over 8 cycles than from the eleventh over 32, and runs of 10 + 32, 30 + 32 and 10 + 64 cycles still differ by up to 0.05% at a point (schematic, run by hand at typical). The vco bench counts two cycles, so its band edges carry that error, while each band of the slow range tunes only 1.3 to 1.5%.

## Fix

The settling run's table now counts 32 cycles after skipping 10, and hands the stand-in a cubic least-squares fit through the seven points, given at 61 voltages 5 mV apart. The stand-in's gain is then smooth, and the model's own cubic fit through the same points reproduces it. The table's points lie within 95 to 188 ppm of their cubic at the three corners, and it takes about 16 CPU seconds more a corner.

The vco bench and calibration still count two cycles from enable. A longer count at every point of the bench would cost about five times its CPU time (about 2 minutes a corner now), so it stands in `signoff/pending` as `vco_count_after_enable`, with the overlap at slow_hot_low_rc.
