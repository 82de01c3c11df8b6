# Closed-loop run time

The whole loop on transistors runs slowly in ngspice, because the divider, the retimer, the window counter and the LO divider switch on every VCO edge, and a deck with XSPICE parts keeps trtol at 1. A looser trtol (`xtrtol=7`) with a 0.37 ns largest step stepped through the clock edges and made the divider miscount (see the note on the lost feedback edges), so the loop deck keeps trtol at 1 and takes a largest step of 100 ps.

The settling and the 40 us average therefore cannot run on transistors in CI. The bench `loop` runs the specification's two runs in their place: the settling run with behavioural VCO and dividers (`sim/settling.py`, planned at about 15 CPU minutes a corner and not yet run in this bench) and the ten reference cycles on transistors alone, started in lock. The bench's budget is 45 CPU minutes a corner, so the ten cycles may take about 28.

## Ten cycles

Each corner runs the deck's start alone to 0.65 us and then the closed loop for ten reference cycles, about 4.85 us. The CPU time counts both runs (bench loop, schematic, 8-core machine shared with other runs).

| Corner | Simulated | Median step | CPU time |
|---|---|---|---|
| typical | 0.65 + 4.84 us | 100 ps | 30.7 min |
| slow | 0.65 + 5.21 us | 100 ps | 28.6 min |
| fast | 0.65 + 4.84 us | 100 ps | 28.9 min |

That is about 0.18 us of simulated time a CPU minute, and up to 10% over the 28 minutes. The median step equals the largest, so the step limit and not trtol sets the number of points.

## Quarter step

`make loop-quarter` reruns the ten cycles at a 25 ps largest step. It was run once at typical on a first version of the deck, which started from enable and wrote the pump code after the first reference edge (see the note on the pump's sink after enable). Both steps ran the same circuits and start.

| Figure | 100 ps | 25 ps |
|---|---|---|
| Counts of the ten periods | 27 27 28 26 28 26 29 25 28 28 | the same |
| Median step | 100 ps | 25 ps |
| First phase error, less the modulator | 9.23 ns | 9.17 ns |
| Last phase error, less the modulator | -13.21 ns | -13.76 ns |
| Net charge, modulator taken out | 151.0 fC | 144.1 fC |
| Power over the last four cycles | 0.3119 mW | 0.3118 mW |
| CPU time of the closed-loop run | not recorded | 67 min |

The counts agree exactly, and the power within 0.1%. The net charge differs by 4.8%, which misses the 2% that a charge figure needs, so the 100 ps step is not shown to be fine enough for the charge. The phase errors drift apart by up to 0.55 ns over the ten cycles, and the net charge follows them.

`make loop-quarter` was run again at typical on the deck that starts in lock, on the circuits of revision a3aca07 (schematic, with the pump whose units are switched at their drains). Each step runs its own start, so the quarter-step run's reference edges and filter voltage come from its own start run (89.42 ns and 0.8799 V against 89.49 ns and 0.8805 V).

| Figure | 100 ps | 25 ps |
|---|---|---|
| Counts of the nine periods | 27 27 28 26 28 26 29 25 28 | the same |
| First phase error, less the modulator | 11.29 ns | 11.37 ns |
| Last phase error, less the modulator | -1.19 ns | -1.18 ns |
| Net charge, modulator taken out | 180.12 fC | 181.59 fC |
| Power over the last four cycles | 0.3652 mW | 0.3651 mW |
| CPU time of the ten cycles | 1382 s | 3369 s |

The counts agree exactly, the net charge within 0.81% and the power within 0.03%, so the deck's 100 ps step holds for the ten cycles' figures at typical. The check was not run at slow or fast.

## Looser trtol at every corner

`make loop-quarter` runs the ten cycles at the deck's step and at a quarter of it side by side, and prints whether every period count is equal and how far the net charge lies from the quarter-step run's. A looser trtol was tried against that check, each run at 100 ps with the `xtrtol` option beside trtol 1 at 25 ps, by a version of the bench (revision 2ed960e) that took the trtol as an argument; that argument was removed once the trial failed. A looser trtol could have stayed only where the counts were equal and the net charge within 2% at every corner. The runs below used the circuits of revision 2ed960e, whose analog netlists are those of a3aca07 (schematic, development runs on the 8-core machine, two to seven at once, part of the time beside a CI run). The slow run at trtol 1 and 100 ps is the loop bench's own in the CI run of revision 641dfce, on the same circuits, calibration and start. The figures at slow and fast were read again from the runs' data after the bench's plot step had stopped on a missing Matplotlib, with the same measurement code.

| Corner | Run | Net charge (fC) | From the 25 ps run | Points | Power (mW) |
|---|---|---|---|---|---|
| typical | trtol 1, 100 ps | 180.12 | 0.81% | 69599 | 0.3652 |
| typical | xtrtol 3, 100 ps | 179.23 | 1.30% | 56127 | 0.3653 |
| typical | trtol 1, 25 ps | 181.59 | | 196569 | 0.3651 |
| slow | trtol 1, 100 ps | 191.14 | 0.96% | 71125 | 0.3200 |
| slow | xtrtol 3, 100 ps | 191.49 | 0.78% | 57610 | 0.3200 |
| slow | trtol 1, 25 ps | 193.00 | | 209575 | 0.3198 |
| fast | trtol 1, 100 ps | 49.62 | 4.66% | 72482 | 0.3381 |
| fast | xtrtol 2, 100 ps | 50.36 | 3.24% | 63058 | 0.3382 |
| fast | xtrtol 3, 100 ps | 50.02 | 3.89% | 58374 | 0.3383 |
| fast | trtol 1, 25 ps | 52.05 | | 199869 | 0.3380 |

Every run counted 27 27 28 26 28 26 29 25 28, as the words give, and every run's correction has the right sign. At typical xtrtol 3 took 19% fewer points than trtol 1 and 17.1 minutes of wall time against 21.4, start and closed loop together, with the two runs side by side. At fast xtrtol 2 took 1107 CPU s and trtol 1 1269 s, side by side with little else running.

xtrtol 3 fails the check at fast, and so does xtrtol 2, so the deck keeps trtol 1. The deck's own trtol 1 at 100 ps is 4.66% from the quarter-step run at fast as well. The net charge at fast is about 50 fC, a quarter of that at typical and slow, while the difference between the steps is of the same size at every corner (1.5 to 2.4 fC), so the share crosses 2% at fast only. The 100 ps step therefore holds the counts, the power and the correction's sign at every corner, but not the net charge at fast within 2%. That stands in `signoff/pending` as `loop_quarter_step_fast`. With the start state that the sequencer's calibration gives, the check holds at fast too (0.67%, the section on the sequencer's codes below), and the row has left `signoff/pending`.

## Quarter step at the sequencer's codes

The loop bench's codes now come from the sequencer's search and trim on the transistor VCO (the note on the loop bench's codes from the sequencer), which moved the pump code from 29 to 32 at typical and from 35 to 36 at slow, and left fast at 26 on the same band. `make loop-quarter` was therefore run again at typical and slow on revision bf315c1 (schematic, development runs side by side with each other and, for their last minutes, with a CI run). The fast corner's codes did not change, but its start state did (tune voltage from the sequencer's forced voltages), so it was run too, alone, on revision b70d18e, whose ten-cycle deck and calibration are those of bf315c1.

| Corner | Step | Counts | Net charge (fC) | From the 25 ps run | Power (mW) | Points | CPU of the ten cycles |
|---|---|---|---|---|---|---|---|
| typical | 100 ps | 27 27 28 26 28 26 29 25 28 | 170.72 | 0.80% | 0.3684 | 69583 | 1453 s |
| typical | 25 ps | the same | 172.09 | | 0.3683 | 196589 | 3293 s |
| slow | 100 ps | 27 27 28 26 28 26 29 25 28 | 187.14 | 1.03% | 0.3210 | 71122 | 1809 s |
| slow | 25 ps | the same | 189.08 | | 0.3208 | 209588 | 3547 s |
| fast | 100 ps | 27 27 28 26 28 26 29 25 28 | 123.91 | 0.67% | 0.3381 | 72457 | 1017 s |
| fast | 25 ps | the same | 124.74 | | 0.3381 | 199731 | 2300 s |

The counts agree exactly and the net charge within 2% at every corner, so the 100 ps step holds for the ten cycles' figures at the sequencer's codes and start states. At fast the net charge is now 124 fC, against about 50 fC from the earlier start, and the 4.66% of that start (the table above) no longer stands.

## Whole loop

`make loop-whole` runs the whole transistor loop from the 20 ns step through 40 cycles of settling and an 80-cycle average, about 60 us. At the ten cycles' rate that is about 5.6 CPU hours a corner. It has not been run, so no result is recorded.

The ten cycles were also run at a 200 ps largest step at typical and slow (development runs, circuits of revision 738dbde), to see whether a longer step would hold. The counts were right at both corners. The net charge read 171.9 fC at typical, 5.3% from the 25 ps run above, and 187.0 fC at slow against 191.1 fC at 100 ps in CI, so the 200 ps step fails the charge check and the deck keeps 100 ps. The runs at 50 ps were stopped before they ended.
