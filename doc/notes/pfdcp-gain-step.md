# pfdcp: detector gain measured at a step as long as its edges

## What failed

The pfdcp testbench fitted the charge of five reference cycles at offsets of -200 to +200 ps with a largest step of 0.37 ns. It read 68, 14 and 43% of Icp at typical, slow and fast. A rerun at typical with a largest step of 0.093 ns read 84.8%, and the charges of its five offsets were still not monotonic.

## Cause

The up and dn pulses near zero phase lasted about 0.9 ns, and their edges and the pump current's steps take 50 to 200 ps. A step of 0.37 ns put one or two points on each edge, so the charge of a pulse depended on where the points fell. The charge window also held the DAC's window, whose edges were no better resolved.

## Fix

The sweep deck now drives a 1 pF capacitor with a sine of a quarter of the inverse step (25 GHz for 10 ps) inside windows around each pulse and each edge of the DAC's window. The sine's truncation error holds the step there below the target. A grid of breakpoints was tried first, but ngspice cuts the step to a tenth after every breakpoint and drops to first order, which cost four points a step and doubled the run. The windows are placed from a short run of one cycle, itself held to 10 ps across its pulse.

The bench measures the largest step from the written time points and fails above the target. It checks every pulse from 20 ps before its ref or fb edge to 0.3 ns after the reset, and 0.3 ns after each edge of the DAC's window. Between pulses the largest step is 2 ns. The pulse charge is taken from 50 ns before the fb edge to 2 ns before the DAC's window opens, and the DAC's charge over its own window.

The cycles of the fit, the cycle before them and the DAC's window edges are run again at a quarter of the step (2.5 ps), and the bench prints both gains and their change (`pd_gain_step_change_pct`, at most 2%).

Two earlier versions of the quarter-step run failed that check, and both are worth knowing:
- With windows that began at the first rise of up or dn, the ref and fb edges themselves were crossed at coarse steps, which moved the measured offsets by up to 12 ps. The gains at the two steps were 92.8 and 84.1% at typical and 94.8 and 83.4% at slow.
- With the cycle before the fit left coarse in the quarter-step run, its charge error still reached the first fitted cycle (0.05 fC, decaying over the next three), and the gains were 93.1 and 95.5% at typical.

The offsets run from -100 to +500 ps around the point where up and dn rise together, which the short run finds. With the longer reset of the detector (cp-short-pulse-gain) the charge crosses zero 140 to 200 ps after that point, and the gain is fitted within 200 ps of the crossing.
