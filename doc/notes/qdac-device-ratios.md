# qdac: current ratios from unequal devices

## What failed

The first DAC divided the input current by four with a series stack of four pump units (w=4 l=2 each) in its code array. A DC run at typical gave a unit of 231 nA for q = 1 at code 32, where 200 nA is expected, so the DAC's gain was 16% above the pump's.

## Cause

The kit's PMOS models are binned by geometry and do not compose. At 200 nA a unit, a stack of four w=4 l=2 devices carries 0.288 of one device, not 0.25, and a single w=1 l=2 device carries 0.66 of a w=4 l=2 device, not 0.25. The ratio also moves with the corner (0.276 to 0.291 for the stack).

## Fix

Every ratio in `qdac` is now a count of identical devices. The input is divided in two steps: one pump unit feeds a diode of eight NMOS units (25 nA a unit), and the code array of those units drives a PMOS line of four units, so one DAC unit is code × 6.25 nA. The prescale diode and the code array carry their own cascodes, biased from the same `vcn` and `vcp` references as the pump, so they work at the same drain voltages as the pump's sources. The DAC then follows the pump's own error from the input diode.

A DC run of `qdac` against `cp` (schematic, transistors, 1.71 V, q = 16) after the fix:

| Corner | DAC unit against Icp / 32 |
|---|---|
| typical | +0.8% |
| slow | +0.8% |
| fast | +0.7% |
