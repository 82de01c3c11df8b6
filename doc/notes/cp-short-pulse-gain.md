# cp: charge gain of short pulses

## What failed

Near zero phase the pump's charge grew more slowly with the phase offset than its DC current predicts. Once the pfdcp testbench resolved the pulses (largest step 10 ps across them, pfdcp-gain-step), the charge slope within 200 ps of zero net charge was 79.3% of Icp at typical (schematic), below the 80% that the plan's "no dead zone" asks for. A grid of breakpoints at the same step gave 78.7%. The charges rose monotonically and linearly over -100 to +500 ps, so there was no dead zone, only a low gain.

## Cause

The reset delay of the detector was 0.87 ns at typical (0.65 ns fast, 1.16 ns slow), so both pump halves were switched off again before their currents had settled. A transient of `cp` alone (up or dn held on for 4 ns) showed the up current at 70% of its final value 0.2 ns after the edge, then creeping to 86% at 1 ns and 99% at 3 ns. The dump side of each steering pair sees a far larger drain voltage than the side that drives `out`, so drain-induced barrier lowering leaves the common steering node 15 mV (up) and 11 mV (down) apart in the two states, and that node carries the drains of the whole array (about 80 fF). At slow the down current reached only half its value 1 ns after the edge. A wider pulse adds charge at the rate of the current at the instant the pulse ends, so the gain was the settled share of the current at the end of the reset.

## Fix

The two delay inverters of the detector's reset path were lengthened from l=0.6 to l=1.5, which sets the reset delay to 2.6 ns at typical, 3.4 ns at slow and 1.9 ns at fast (detector alone with 10 fF loads). Both pump halves are then close to their settled current when the pulse ends. The longer overlap of up and dn costs a static offset of the mismatch current times the delay, about 0.2 fC at the pump's 1% mismatch, and moves the zero of the net charge to about 370 ps of fb lag at typical.

The steering devices were left as they are. A longer channel (l=1 cut the steps to 2 and 4 mV in a DC run) or dump paths held near `out` would also cut the creep, but both change the pump's headroom at the corners and were not simulated.

Results of the pfdcp bench after the fix:

| Corner | pd_gain_pct | at a quarter of the step | reset_delay_ns | zero charge (fb lag) |
|---|---|---|---|---|
| typical | 93.1 | 93.1 | 2.61 | 370 ps |
| slow | 94.9 | 95.2 | 3.42 | 419 ps |
| fast | 92.5 | 92.4 | 1.93 | 306 ps |

The charges rise monotonically over the seven offsets at every corner. The crossings of the specification's ranges were not run with the pfdcp bench.
