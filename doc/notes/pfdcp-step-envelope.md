# pfdcp: the held step lost past 10 us of a run

## What failed

The pfdcp testbench on the extracted block stopped in the DAC's run of its own before it printed any figure. At typical it read "a step of 11.40 ps crosses a pulse, above 10.00 ps", and at slow, in the same run at a quarter of the step, "a step of 171.00 ps crosses a pulse, above 2.50 ps".

## Cause

Both steps lay in the run's last window (word -32), the only one that opens after 10 us. The sine that holds the step is switched on by a pwl envelope whose edges lie 1 ps apart, and the bench printed pwl times to seven significant digits, which resolve 1 ps only below 10 us. Past it each pair of edge points printed at one time, and ngspice took the envelope with a warning ("non-increasing PWL time points") that no check read. A deck of the envelope and sine alone took 620 points at most 1.5 ps apart across a held span at 9.13 us and 15 points up to 200 ps apart across the same span at 10.13 us. Every earlier window of the run held its step (6.5 to 7.8 ps at typical).

## Fix

The envelope's times are printed to eleven digits, and every pwl source of the bench is refused when two of its points print at one time. With that change alone the DAC's run at slow at a quarter of the step, and at typical at the bench's step, kept every held span within the target.
