# model: band bits do not add up in the vco period

## Failure
The first vco surface of the model was measured on band 0 and the five single-bit bands of each coarse range, and any other band's period was taken as band 0's period plus each set bit's own change. At typical the bands 10, 21 and 31, measured for the check, came out up to 4.8% away from that sum.

## Cause
Each bank bit switches a MIM capacitor's bottom plate through a pmos to vdd, and a plate whose switch is off still loads the stage through the switch's junction. The period of the current-starved stage is not linear in the load that the bits leave, so the bits' shares do not add.

## Fix
The model measures every band. One transient a coarse range steps the band code through all 32 bands at 0.85 V, and one transient steps band 16 over the tune voltages 0.55 to 1.15 V. The tune curve of a coarse range is taken as the same ratio to the 0.85 V frequency on every band; two other bands, measured the same way, check it. At typical the check differs by up to 0.49%, and the band staircase differs from runs of one band each, started from an operating point, by up to 0.47%. The bench prints the check as `vco_separable_error_pct`.
