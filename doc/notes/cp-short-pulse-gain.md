# cp: charge gain of short pulses (open)

## What fails

Near zero phase the pump's charge grows more slowly with phase offset than its DC current predicts. The pfdcp testbench (schematic, transistors) fits the charge of five reference cycles at offsets from about -200 to +200 ps and prints the slope against `icp_ua` as `pd_gain_pct`.

| Run | pd_gain_pct | Icp |
|---|---|---|
| typical | 84 | 6.22 uA |
| slow | 84 | 6.08 uA |
| fast | 77 | 6.27 uA |
| ss, -40 C, 1.71 V, high R and C | 67 | 4.48 uA |
| ff, 85 C, 1.71 V, low R and C | 89 | 8.20 uA |
| ff, -40 C, 1.89 V, high R and C | 67 | 4.13 uA |
| ss, 85 C, 1.71 V, low R and C | 87 | 9.62 uA |

There is no dead zone: the charge stays linear within 2.2 to 7.2% of Icp × 200 ps over the sweep, and the smallest pulse is the reset delay of 0.65 to 1.17 ns.

## Cause

The dump side of each steering pair drains to a rail, so it sees a much larger drain voltage than the side that drives `out`. Drain-induced barrier lowering in the w=4 l=0.25 steering devices then puts the common steering node about 15 mV (up) and 11 mV (down) apart in the two states. That node carries the drains of the whole binary array (about 80 fF), and it must move at every edge before the full current reaches `out`. The move takes about a nanosecond, which is as long as the pulses near lock.

## Candidate fixes

Either the dump paths go to a node held near `out`, or the steering devices get a longer channel (l=1 cuts the step to 2 mV and 4 mV in a DC run) with the cascode references retuned for the larger gate voltage. Neither has been simulated at the corners.
