# Settling run at a quarter of its steps

The settling deck keeps the trtol of 1 that its XSPICE parts set and takes a largest step of 5 ns between the detector's edges. The retimer and window delays of its stand-ins come from a transistor run of pfd, cp and qdac with a largest step of 20 ps. `make settling-quarter CORNER=typical` fits the stand-ins once, measures the delays again at 5 ps, and runs the phase-step and FSK-step decks at 5 ns and at 1.25 ns with the same stand-ins. It is not run in CI.

## Result

One run at typical, schematic, with the circuits in the tree at the time of the run.

| Figure | Own step | Quarter step | Change |
|---|---|---|---|
| Retimer delay, clk to fbd rising (ps) | 906.0 | 905.5 | −0.06% |
| Window delay, clk to win rising (ps) | 879.0 | 877.2 | −0.21% |
| Window delay, clk to win falling (ps) | 804.5 | 804.1 | −0.06% |
| Phase-step trace, largest change | | | 0.08% of the 20 ns step |
| FSK-step trace, largest change | | | 1.5% of its 1.1 ns peak |
| LO frequency offset, 45 to 65 us (ppm) | −0.58 | −0.26 | 0.32 ppm |
| Standard error of that offset (ppm) | 2.14 | 2.00 | |
| Mean detector phase, last 8 cycles (ns) | 0.448 | 0.437 | −2.5% |
| CPU, phase-step deck (s) | 390 | 624 | |
| CPU, FSK-step deck (s) | 259 | 239 | |

The delays and both phase traces agree within 2%. The frequency offset moved by 0.32 ppm, which is 0.9% of the 37 ppm limit and a sixth of its own standard error, but not within 2% of its own value near zero. The mean phase over the last eight cycles moved by 11 ps, 2.5% of its 0.45 ns. The deck's 5 ns step and trtol of 1 are kept, and no looser setting was tried. The 20 to 80% edge times that the bridges copy are not converged at 20 ps (fbd's 40 ps edge read 35 ps at 5 ps in an earlier run); they shape the bridges' ramps only, and the delays at mid-swing, which set the edges' times, agree.
