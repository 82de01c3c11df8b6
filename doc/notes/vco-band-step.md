# vco: fine band step above 2.5% at the top bands

## Failure
At typical the first full sweep gave a largest fine step of 3.6% near the range, at coarse code 0, bands 29 and 30.

## Cause
The bank capacitors are binary multiples of one 1 x 1 um `cap_mim_m3_1` (2.65 fF). The load that stays on every node with all bank capacitors off was only about 28 units, so each unit step near band 31 moved the frequency by about 1/28.

## Fix
The fixed MIM capacitor of each stage grew from 5 x 5 um to 6.05 x 6.05 um (77 fF), which makes about 40 units of fixed load with the device and wire capacitance. The largest step near the range at typical is now 2.1%, and the bank spans 1.76:1. The starve ratio went from 4 to 5 to bring the frequency back.
