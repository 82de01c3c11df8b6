# model: the trim lands 8% below its 90 kHz target

## Failure
After band search and trim the model's unity-gain frequency with a detector gain of one is 8.2% below 90 kHz at typical and slow and 8.1% below at fast (`trim_error_pct`), against the plan's trim error of at most 8%. The bandwidth row itself is met, with 78 to 84 kHz over every channel in TX and RX at the three corners.

## Cause
The trim constant K = 2134 of the logic comes from fc = Icp R2 Kvco / (2 pi N) with the nominal 200 nA unit and N = 27.12. The filter's C2, its R3 C3 pole and the reference's sampling leave the loop gain below that formula's: with the trim's own gain estimate at typical (12.7 MHz/V, code 26, a measured unit of 194 nA) the model's sampled loop crosses at 82 kHz. The trim sees the vco's mean gain between the low and high forced voltages, while the loop sees the local gain at its settled voltage, which differs by a few percent from channel to channel and between TX and RX.

## Fix
K was raised from 2134 to 2320 (2134 / 0.92) in the logic (`TRIM_K` of the sequencer) and in the model, which follows the logic. The model's rerun with the new constant is in the datasheet.
