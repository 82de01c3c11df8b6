# CI over its CPU budget

## What failed

CI must stay under 200 CPU minutes, so that it ends within 120 minutes on a two-core machine. `.ci/run` now prints its own CPU time when it ends. The run on revision a3aca07 (clean clone, 8-core machine) took 283.0 minutes of user and 3.6 of system CPU, 65 minutes of wall time, with a `make loop-quarter` run sharing the machine for the whole of it. The run on revision c53f271, alone on the machine, had summed to about 270 minutes by the CPU times that its benches print.

A second run on revision 6a46b1d, alone on the machine, gave the same figures in 70 minutes of wall time and took 332.5 minutes of user and 3.9 of system CPU, and its loop bench took 50 to 54 CPU minutes a corner (the ten cycles 1887 to 2040 s), over the bench's 45, where the first run's took 42 to 45. The CPU time of the same deck moves by over a third from run to run on this shared machine, so the split below is a guide, not a measurement to a few percent.

## Cause

By the benches' own CPU times in the run of revision a3aca07 (minutes, the three corners together):

| Part | CPU | Note |
|---|---|---|
| loop: ten transistor cycles | 82 | 1615 to 1679 s a corner; the same typical deck took 1382 s alone |
| loop: settling run | 32 | fit, phase step and FSK step |
| loop: model agreement | 14 | plant and detector curve, 268 to 279 s a corner |
| mmd, with its quarter-step rerun | 40 | two thirds in the rerun at 0.0925 ns |
| pfdcp, with its quarter-step rerun | 23 | |
| model | 27 | 413 to 501 s of block simulations a corner |
| model again under the DAC-sign fault | 25 | every corner of fsk_deviation |
| logic, and again under the lock-edge fault | 19 | 500 to 590 s of it is the plant at three corners |
| lobuf, 60 samples at two steps | 9 | |
| vco, tunectl, tests, builds | about 12 | |

The transistor runs that the specification and its review set (the ten cycles and the settling run at every corner, the quarter-step reruns of mmd, pfdcp and lobuf, the lobuf samples and the vco sweep) come to about 190 minutes on their own. The model's parameters (plant, detector curve and, in the model bench, noise) are measured afresh by every bench that needs them (model, logic and loop, and again under two faults), which is about 80 minutes.

## Attempts

1. The settling run and the ten cycles run side by side, and the quarter-step checks of the loop are make targets (the review's R14). The loop bench stays within its 45 CPU minutes a corner.
2. The loop's agreement measures no VCO surface: it runs on the settling run's own VCO table, which saves about 100 s a corner. The detector curve that the model needs was then moved to a converged deck with pulses 500 ns apart, which costs about 90 s a corner more in the loop and in the model bench, because the faster deck was shown not to hold at a quarter of its step.
3. Counting with fewer VCO steps a period was tried on the model's band staircase (20 against 40 points a period): it saved 30% of that run and moved the band frequencies by up to 1.3%, so it was not kept.
4. The ten cycles at a 200 ps largest step in place of 100 ps (development runs at typical and slow, circuits of revision 738dbde, with the quarter-step runs at 50 ps stopped before their end). The counts were right at both corners, but the net charge at typical read 171.9 fC against 181.6 fC at 25 ps (the note on the loop's run time), 5.3% apart against the 2% that a charge figure needs, and 187.0 fC at slow against 191.1 fC at 100 ps in CI. The step control then took a median step of 43 ps at typical and 58 ps at slow, so the run was only about a fifth cheaper. Not kept.
5. The mmd bench's deck solves with KLU in place of ngspice's default solver. At typical every figure that the bench prints was the same to the printed digits, and its CPU time fell from 1350 s to 1257 s (7%, development runs on a loaded machine). Kept.

The CI run of revision 4f39584 (same circuits, mmd on KLU) was stopped during its last fault, so it printed no total, but its benches' own CPU times show the slow day: mmd 1261, 1260 and 1351 s (766 to 829 s in the run of revision a3aca07), pfdcp 865 to 899 s (435 to 471), model 933 to 1041 s (524 to 567), and the loop bench 4087 to 4322 s a corner (2528 to 2676), while the loop, pfdcp, mmd and model figures that were compared read the same as in the run of a3aca07.

The model's detector curve with the cancelling DAC words (the note on the model's FSK step) costs more: two more cycles, and the DAC's window edges held at the fine step in every cycle that carries a word. In the CI run of revision 75ddaff, on the same slow day, the model bench took 1422, 1391 and 1460 CPU s against 966, 933 and 1041 s in the run of 4f39584, about 440 s more a corner, and the model bench runs again under the DAC-sign fault, and the curve once more in the loop bench's agreement.

The CI run of revision 3ee181e (the same circuits and figures as 75ddaff, with one more test) did not end within CI's 120 minutes. Its specification check had printed every row, and it was stopped while the three faults ran. The faults run side by side, each with a share of the machine's cores, and the DAC-sign fault runs the model bench at three corners, each corner's blocks one after another, so the model bench's own length sets the end of the run.

6. ngspice's device bypass (`.options bypass=1`), which skips a transistor's evaluation while its terminal voltages stand still (development runs at typical on the circuits of revision 3ee181e). The ten cycles' start run took 180 CPU s against 242 s (both timed on a shared machine), but its VCO ran 0.5% faster (18.30 ns periods against 18.39 ns) and its first feedback edge moved by 0.5 ns; the model's detector sweep took 270 CPU s against 343 s, and its cycle charges moved by up to 2.6 fC. Not kept: both are far beyond what the figures built on them allow.
7. Block simulations that don't depend on each other run side by side, each in a process and a folder of its own and each ngspice on one thread (`sim/workers.py`). The model bench runs the detector's sweep, its longest run (343 CPU s at typical), beside the VCO surface, pump, timing, filter and tune control, which together take about as long; the loop bench's agreement runs the detector's sweep beside its plant; the logic bench measures its three corners' plants at once, each with its blocks side by side; and the mmd bench runs its two steps at once. The figures are the same: the model bench at typical printed every figure as before to the last digit, and the agreement replayed on the typical settling run of the same day gave 12.4% again. This shortens the runs that stand one after another, above all the model bench's corners under the DAC-sign fault, which signoff runs two at a time once the specification's rows are done; it does not lower the CPU time. Two development CI runs on revisions 6b6fd0d and b113cb0 (the second started the extra processes only on cores that the machine's load left idle) were stopped after 32 and 51 minutes, before their loop benches ended. In both, with signoff running a bench on every one of the 8 cores, the benches' CPU times were about twice their times alone (model 1343 to 1466 s against 824 s, pfdcp 1067 to 1167 s against 435 to 471 s in the run of a3aca07), whether the extra processes ran or not, so the sharing of the machine, not the extra processes, sets them. The load-aware start was dropped, because on a loaded machine it ran every bench's calls in turn. Kept, without it.
8. signoff given half as many slots again as cores (`-j 12` on 8), so that the loop bench, queued behind about seventy short runs in the order of the specification's rows, would start sooner (a development CI run on revision 3c5658a, stopped after 54 minutes). The loop benches started 12 minutes in against 18 to 23, but with about 16 processes on the 8 cores the pfdcp bench at every corner and the model bench at typical and fast ran past their time-outs (30 and 40 minutes), which fails their rows. Not kept. The longer benches' time-outs now leave room for a loaded machine (60 minutes for mmd, pfdcp, model and logic, 120 for the loop), because in the run of b113cb0 at signoff's own `-j 8` the model bench at fast ended between 28 and 38 minutes after it started (the run was looked at every ten minutes), against its 40.

Measured on one circuit, this machine's speed moves a lot: the mmd bench at typical took 766 CPU s in CI on revision a3aca07 and 1350 s alone on the same circuits on the day of attempts 4 and 5, 1.76 times as long. The CPU time of a whole CI run on such a day is that much longer too.

9. The locked rows now list the loop's rows first, so that signoff starts the three loop benches at once, and the project's own rows list the mmd and pfdcp benches first. The DAC-sign fault is caught through the jitter row, which runs at typical alone: under the fault the model bench printed 8698 ps against 358 ps, so one corner of the model bench runs in the faults in place of three. Kept.
10. The ten cycles at `xtrtol=3`, and at `xtrtol=2` at fast, against trtol 1 at a quarter of the step at every corner (the note on the loop's run time). At typical xtrtol 3 took 19% fewer points and 20% less wall time, and held the counts and the net charge (1.30% from the quarter-step run). At fast it moved the net charge 3.89% and xtrtol 2 3.24%, both past the 2% that the check allows, so the deck stays at trtol 1. Not kept.
11. A development CI run on revision 47d7dba (attempts 9 and 10, with five quarter-step runs sharing the machine for most of it) took 46.5 minutes of wall time and 265 CPU minutes. Its loop benches took 38 to 40 minutes of wall time for about 40 CPU minutes each: with about 16 processes on the 8 cores, the ten cycles got 58 to 61% of a core, and the loop benches ended last.
12. Every bench but the loop runs at nice 10 (the commands in `signoff/needlo.toml`), so that the loop bench's ten cycles, the longest chain in the run, keep a core each while the machine is full, and the other benches take what is left. In the CI run of revision 641dfce the ten cycles took 97% of a core, the loop benches ended 22 to 24 minutes after they started, and the specification's rows took 26.7 minutes against 39.6 in attempt 11. Kept.

Each bench log now carries a line for every ngspice run with its CPU and wall time.

## CI run of revision 641dfce

A clean clone with a read-only copy of shared/ beside it, HOME empty and CI=true, alone on the 8-core machine. `.ci/run` took 2011 s (33.5 minutes) of wall time and 217.0 CPU minutes of user and 2.8 of system time. Setup and the 268 tests took about 2 minutes, the specification's rows 1604 s and the faults 315 s.

| Bench | Started | Ended | CPU (min, three corners) |
|---|---|---|---|
| loop | 0 | 21.9 to 23.7 | 102.3 |
| model | 0 | 16.7 to 16.9 | 28.6 |
| logic (no corners) | 0 | 13.2 | 10.1 |
| pfdcp | 0 to 16.7 | 17.0 to 22.8 | 19.4 |
| vco | 16.7 | 18.3 to 19.1 | 5.2 |
| lobuf, 60 samples | 18.4 | 21.2 | 8.5 |
| mmd | 21.1 | 26.5 to 26.7 | 23.8 |
| tunectl | 21.2 | 21.4 | 0.2 |

Minutes from the start of the specification's rows, from the times of each run's logs, and CPU from the benches' own counts. The faults ran side by side: the lock-detector edge fault's logic bench took 2.5 minutes, the vco bank swap's vco bench 3.3 and the DAC-sign fault's model bench at typical 5.2, which ended the run.

The side-by-side block simulations of attempt 7 stay, because in this run each shortened the part of the run that it ends. The DAC-sign fault's model bench took 5.2 minutes of wall time for 7.3 CPU minutes, and the lock-edge fault's logic bench 2.5 minutes for 7.5, while they shared the machine with the vco bench. The mmd bench, which ends the specification's rows, took 5.4 to 5.6 minutes for 7.6 to 8.1 CPU minutes a corner. At nice 10 the extra processes no longer slow the loop bench.

On that day a 60 ns loop deck took 17.3 CPU s alone and 15.0 to 20.2 s as one of eight copies at once (a development check), so the machine gave about eight cores' worth. On the slow days of earlier runs each run took 1.6 to 1.9 times as long, which would put this run at about 55 to 64 minutes.

## Status

CI's wall time is 33.5 minutes, within the 60 that leave room for a slow day, and over the specification's aim of 30; that stands in `signoff/pending` as `ci_wall_time`. The CPU time, 219.8 minutes, is still over the 200 that keep CI within 120 minutes on a two-core machine (`ci_cpu_budget`). The mmd bench now ends the specification's rows, because it starts only after the lobuf samples, and the DAC-sign fault's model bench ends the faults. The model's parameters can't be measured once and shared between benches, since a fault such as the DAC's sign runs the model bench alone on the faulty netlist. What is left is fewer devices in the loop's slowest blocks, and a divider bench that reruns only its fastest words at a quarter of the step.

## CI run of revision bf315c1

The loop bench's codes from the sequencer's own search and trim, the model's sequence from the RTL's cycles, the detector's and the retimer's edge noise, the pump mismatch at three codes and the logic bench's 40 cases. A clean clone with a read-only copy of shared/ beside it, HOME empty and CI=true, alone on the 8-core machine. `.ci/run` took 3303 s (55.1 minutes) of wall time and 339.9 CPU minutes of user and 4.0 of system time, with exit 0 (SIGNOFF OPEN: model_agreement at fast and the three flow rows, all in `signoff/pending`). Setup and the 366 tests took about 3 minutes, the specification's rows 2604 s and the faults 571 s.

| Bench | Started | Ended | CPU (min, three corners) | In the run of 641dfce |
|---|---|---|---|---|
| loop | 0 | 34.1 to 35.4 | 153.7 | 102.3 |
| model | 0 | 25.2 to 26.1 | 44.8 | 28.6 |
| logic (no corners) | 0 | 18.6 | 13.8 | 10.1 |
| pfdcp | 0 to 25.2 | 27.8 to 36.2 | 35.8 | 19.4 |
| vco | 25.3 to 27.6 | 27.6 to 30.2 | 7.0 (its ngspice runs) | 5.2 |
| lobuf, 60 samples | 27.8 to 31.6 | 27.9 to 31.8 | 9.3 | 8.5 |
| mmd | 31.6 | 42.0 to 43.4 | 46.0 | 23.8 |
| tunectl | 31.8 | 32.0 | 0.2 | 0.2 |

Minutes from the start of the specification's rows, from the times of each run's logs, and CPU from the benches' own counts. The faults ran side by side from 43.5: the lock-detector edge fault's logic bench to 47.1 (668 CPU s), the vco bank swap's vco bench to 48.0, and the DAC-sign fault's model bench at typical to 52.9 (753 CPU s), which ended the run.

This was a slow day. The mmd bench, whose circuits and deck are those of 641dfce's run, took 46.0 CPU minutes against 23.8, 1.9 times as long. The loop bench at typical took 2177 CPU s run alone on the same revision earlier the same day (1294 s of them in the ten cycles) against 3044 s in this run (1978 s), and the model bench at fast 479 s alone against 952 s. So most of the rise from 33.5 to 55.1 minutes is the machine's speed on the day. What this work itself added, by the benches' counts run alone or on the earlier day: the loop bench's calibration (40 to 70 s a corner) and its agreement (271 s at typical against 257), the pfdcp bench's calibration and its pump sweeps at two more codes (444 s at typical against 411), the model bench's edge-noise runs (about 60 s a corner), and the logic bench's nine new cases with the model's calibration run twice a lock case (828 s in CI against 608).

An earlier CI run, of revision 31098e2, took 5580 s (93 minutes) and 579 CPU minutes on another machine, with the pfdcp bench failing at its start at every corner and the model bench failing at fast after about eight minutes (the notes on the pfdcp bench's tune control cell and on the edge deck's start). On that machine the specification's rows took 4501 s, 1.7 times this run's 2604 s for less work, so a run of this revision on such a day could take about 100 minutes, inside CI's 120 but not inside the 60 minutes to which the design review (R25) holds the final run of each landing.

## CI run of revision b70d18e

The same work as bf315c1's, with the model's VCO period for the carried error repaired (the note on the model agreement's VCO period). A clean clone as before, with one development simulation, the ten cycles' quarter-step check at slow, sharing the machine for the first twelve minutes. `.ci/run` took 2304 s (38.4 minutes) of wall time and 238.1 CPU minutes of user and 3.2 of system time, with exit 0 (SIGNOFF OPEN: the three flow rows, in `signoff/pending`). Setup and the 370 tests took about 2.5 minutes, the specification's rows 1816 s and the faults 372 s.

| Bench | Started | Ended | CPU (min, three corners) | In the run of 641dfce |
|---|---|---|---|---|
| loop | 0 | 21.9 to 24.0 | 102.1 | 102.3 |
| model | 0 | 17.7 to 18.2 | 30.6 | 28.6 |
| logic (no corners) | 0 | 13.9 | 10.2 | 10.1 |
| pfdcp | 0 to 17.7 | 18.4 to 25.7 | 23.6 | 19.4 |
| vco | 18.0 to 18.4 | 20.0 to 20.5 | 5.9 (its ngspice runs) | 5.2 |
| lobuf, 60 samples | 20.0 to 22.6 | 20.1 to 22.8 | 8.8 | 8.5 |
| mmd | 22.6 | 29.1 to 30.3 | 32.6 | 23.8 |
| tunectl | 22.7 | 22.9 | 0.1 | 0.2 |

The faults ran side by side from 30.3: the lock-detector edge fault's logic bench to 33.5 (609 CPU s), the vco bank swap's vco bench to 34.3, and the DAC-sign fault's model bench at typical to 36.5 (528 CPU s), which ended the run.

Against the run of 641dfce (33.5 minutes, 219.8 CPU minutes) this is 4.9 minutes of wall time and 21.5 CPU minutes more. The mmd bench, whose work did not change, took 8.8 CPU minutes more, so the machine was still somewhat slower than on that day; the rest is the work of these repairs: the loop's calibration and the pfdcp bench's (about 40 to 65 s a corner each), the pfdcp bench's pump sweeps at two more codes, the model bench's edge-noise runs (about 60 s a corner), and the model's detector curve in the loop's agreement and the model bench. The loop bench's wall time, which sets the run's, is the same as before, 22 to 24 minutes.

## With the drawn pfdcp

The CI run of revision 1268e06 simulated the extracted detector, pump and DAC. By the benches' own counts the loop took 2609, 2619 and 2877 CPU s a corner (the ten cycles 1631 to 1776 s against 1232 to 1337 on the schematic, with the extraction's units merged into devices with m; unmerged, one development run of the ten cycles at typical took about 3300 s), the pfdcp bench 974 to 1051 s against 459 to 479 (its sweep now spaces its pulses a reference period apart, three times the simulated time) and the model 803 to 874 s against about 610. The filter fault, which replaced the DAC-sign fault, reruns the model bench at three corners. The loop, pfdcp and model benches had ended at every corner 47 minutes after the run started, with the mmd benches, the faults and the drawn block's own configuration still to run.

The run of 1268e06 took 4487 s (74.8 minutes) and 402.3 CPU minutes user and 4.2 system, over the 60 minutes to which each landing's final run is held. The specification's rows took 47 minutes, of which the mmd benches, started 30 minutes in behind the locked rows' benches, took the last 17 with the whole extracted block as the divider's load (1446 to 1510 CPU s a corner); the faults took 16 minutes, and the drawn block's configuration, run after the synthesizer's, 9 more. Revision 36ab326 runs the two configurations side by side, gives the mmd bench the schematic's retimer again (the ten cycles run the divider into the drawn one), and widens the detector sweep so that it runs once (the note on the sweep's reach).

## The final runs with the drawn block's probe and the model's own DAC run

Clean clones as before, alone on the 8-core machine, minutes from the start of `.ci/run`, from the times of each run's logs, and CPU from the benches' own counts (s a corner).

| Bench | a815d25: ended | CPU | 3369dda: ended | CPU | df82ad2 (stopped): ended | CPU | c578b28: ended | CPU |
|---|---|---|---|---|---|---|---|---|
| loop | 22.0 to 23.7 | 1986 to 2192 | 33.7 to 37.0 | 2942 to 3276 | 31.3 to 34.8 | 2776 to 3167 | 37.4 to 40.6 | 3592 to 3924 |
| model | 27.7 to 28.6 | 929 to 1026 | 46.0 to 47.5 | 1443 to 1569 | 41.0 to 41.9 | 1386 at typical | 56.3 to 57.8 | 1442 to 1597 |
| logic | 17.8 | 593 | 27.0 | 754 | 31.1 | 728 | 43.3 | 803 |
| pfdcp | 38.9 to 44.2 (slow from 17.8, fast from 22.0) | 1188 to 1228 | 50.1 to 53.8 (slow from 27.0, fast from 33.7) | 1838 to 2091 | still running at 48 when stopped (slow and fast from 31) | | timed out at 60 minutes of its own at every corner |  |
| spur, `signoff/pfdcp.toml` | 23.8 to 24.2 | 333 to 358 | 39.7 to 41.2 | 509 to 566 | 26.5 to 27.7 | 484 to 540 | 38.2 to 38.9 | 584 to 619 |
| mmd | 33.4 to 33.8 (from 28.7) | 406 to 434 | 53.2 to 53.7 (from 47.7) | 440 to 474 | 47.0 to 48.8 (from 41.2) | 558 to 559 | 55.0 to 55.4 (from 44.9) | 684 to 715 |
| faults | 44.2 to 62.3 | | 53 to 69.9 | lf fault's model 975 to 1063 | | | from 63; stopped | |
| whole run | 3739 s, 330 + 4 CPU min | | 4196 s, 467 + 6 CPU min | | stopped at 49 min | | stopped at 64 minutes | |

- a815d25: every run of a bench one after another; the pfdcp bench, which starts in the ninth and tenth of signoff's eight slots behind the locked rows' benches, ended the specification's rows at 44.2, and the faults took 18 minutes more, since signoff gives each of the three faults 8 // 3 = 2 of its slots and the filter fault's model bench ran its third corner after the first two.
- 3369dda (attempt 13): the pfdcp bench's independent runs four at a time and the model's three at a time, always. About 28 processes shared the 8 cores, and the CPU times of the loop, model, pfdcp and spur benches rose by 48 to 75% against a815d25's, the loop's as well, whose work did not change (the logic's by 27%, and mmd's, which ran late on an emptier machine, by 8%); the run took 69.9 minutes. Its figures are those of a815d25 to the last digit.
- df82ad2 (attempt 14): the same runs side by side, each started beside the others only while a core is idle (`sim/workers.py`). This is the load-aware start of attempt 7 again, which was dropped there because on a loaded machine it ran every bench's calls in turn; with the drawn block, on the same day, its rows got further by 49 minutes than those of attempt 13 (below), though this run too was stopped before its end. About 14 processes ran, but the CPU times stayed as high as 3369dda's (mmd, whose work did not change, 558 s against 406 to 434 in a815d25), so the machine was slower on the day and the sharing of its cores, not the extra processes, set most of the rise, as in attempt 7. Its logic bench, with its three plants in turn, held a slot to 31.1 minutes and the pfdcp bench at slow and fast started only then. Stopped at 49 minutes, with the pfdcp bench at slow and fast, the mmd bench at fast and all the faults still to end.
- c578b28 (attempt 15): as df82ad2, with signoff given ten slots (`-j 10` in `make signoff`), so that the pfdcp bench at every corner would start at once with the loop, model and logic benches, and each fault could start three runs. About 16 processes shared the 8 cores from the start, the loop bench at nice 0 held six of them for 38 to 41 minutes with 3592 to 3924 CPU s a corner, and the pfdcp bench at every corner, at nice 10 behind it, ran past its 60-minute time-out, which fails its rows, as in attempt 8. Stopped at 64 minutes. Not kept: `make signoff` runs signoff at its own count of slots again.

What stands: the runs side by side that start only on an idle core (attempt 14), since on the same day's machine, at 49 minutes, only the pfdcp bench at slow and fast and the mmd bench at fast were still running, where the specification's rows of attempt 13 ended at 54. No run of this revision has ended within the 60 minutes: the fastest whole run with the drawn block's probe and the model's own DAC run is a815d25's 62.3 minutes, whose faults alone took 18. The levers left are the work itself: the model bench and the pfdcp bench both simulate the detector's sweep and the DAC's windows at every corner (314 and 283 CPU s in the model bench at fast in the run of a815d25, by its log), the filter fault reruns the whole model bench at three corners, and the loop's ten cycles on the extraction are the longest single run.

## Runs of identical decks shared between benches

Several benches ran the same decks. The model bench's DAC run and detector timing were the pfdcp bench's own decks, the spur bench of `signoff/pfdcp.toml` repeated the pfdcp bench's pump current at code 32, detector timing, sweep, calibration and locked spur, and the logic bench measured the model's VCO surface, forced voltages and filter with the model's decks. In development runs at typical on revision 26eb6e0 the model bench's DAC deck and the pfdcp bench's wrote identical files, although the netlists that they include hold different sets of unused cells, and two runs of the pfdcp bench printed every figure the same.

16. The deck runner keys each deck by what ngspice reads and copies the first run's log and the files that its deck names to any later run of the same key, in any bench, configuration or fault copy (`sim/deckcache.py`; signoff copies the build folder, and the store with it, into each fault's copy). The project's netlists are included as copies that hold only the subcircuits that the deck reaches, sorted and without comments; the pfdcp bench's timing deck gave the same file to the last digit through such a copy as through the whole netlist. The model's detector sweep became the pfdcp bench's own sweep, which the two share, and a run of the longer offsets of its own (the note on the model's detector and DAC). The pfdcp bench's quarter-step sweep now follows its sweep in the same process, and its calibration, DAC power and spur run in a process of their own. In development runs at typical a second run of the pfdcp bench took 27 s and printed every figure as the first, the spur bench after it took 0.7 CPU s, and the model bench took 594 CPU s against 1041 s; the model's figures moved only by the far offsets' own run (jitter 425 against 417 ps, FSK error 2.12 against 2.13%). Kept.

The CI run of revision c7f9a7d (attempt 16) took 3506 s (58.4 minutes) of wall time and 361.6 CPU minutes of user and 4.0 of system time, exit 0, with the verdicts of a815d25's run (needlo SIGNOFF OPEN on pending rows only, faults 3 of 3, `signoff/pfdcp.toml` SIGNOFF PASS). It was a slow day: the loop bench, whose work did not change, took 2854 to 3195 CPU s a corner, as in the run of 3369dda. The specification's rows took 42.4 minutes and the faults 13.6. Minutes from the clone's creation, CPU from the benches' own counts (s a corner):

| Bench | c7f9a7d: started | ended | CPU |
|---|---|---|---|
| loop | 2.5 | 38.1 to 39.8 | 2854 to 3195 |
| model | 2.5 | 28.6 to 32.5 | 679 at typical (its DAC run taken from the pfdcp bench), 1005 and 1010 |
| logic | 2.5 | 27.1 | 743 |
| pfdcp | 2.5, 27.1, 28.6 | 38.5 to 42.8 | 1377 at typical, 944 and 913 (their DAC runs from the model bench, their sweep, calibration and spur from the spur bench) |
| spur, `signoff/pfdcp.toml` | 2.6 | 19.1 to 19.7 | 112 at typical, 435 and 427 |
| mmd | 38.8 | 44.2 to 44.8 | 483 to 519 |
| faults | 44.9 | 45.4 to 58.4 | the logic fault's logic bench 30 (every plant deck taken from the store); the filter fault's model bench 716, 716 and 789, the third started at 51.5 |

The faults' model runs recompute only the decks that hold the filter (the detector's sweeps, the DAC run and the detector timing, 674 CPU s at typical) and the VCO's noise, which follows the lock voltage. signoff gives each fault 8 // 3 = 2 slots, so the filter fault's third corner started when the first two ended, 6.6 minutes in, and ended the run.

17. `make signoff` runs signoff with nine slots (`-j 9`), so that signoff gives each of the three faults 9 // 3 = 3 and the filter fault's model bench runs its three corners at once; in the specification's rows the ninth slot starts the pfdcp bench at slow beside the loop, model and logic benches. Attempt 15 gave signoff ten slots before the benches shared their runs, and the pfdcp bench, then 1838 to 2091 CPU s a corner, ran past its time-out. The same revision also measures the VCO's bias-line gains at four times the points a period (the note on the line gains), about 5 CPU s more a corner.

The CI run of revision 3178291 (attempts 16 and 17) took 3139 s (52.3 minutes) of wall time and 347.0 CPU minutes of user and 3.9 of system time, exit 0, with the same verdicts. Every figure but the model's jitter equals that of c7f9a7d's run, and every figure of the pfdcp, spur and loop benches that of a815d25's. The specification's rows ended at 41.0 minutes and the faults at 52.3.

| Bench | 3178291: started | ended | CPU |
|---|---|---|---|
| loop | 2.4 | 33.7 to 37.8 | 2412 to 2872 |
| model | 2.4 | 23.6 to 27.5 | 539 to 776 |
| logic | 2.3 | 23.2 | 626 |
| pfdcp | 2.4, 2.4, 23.2 | 35.2 to 41.0 | 968, 1367 and 1009 |
| spur, `signoff/pfdcp.toml` | 2.4 | 15.3 to 16.6 | 329, 94 and 349 |
| mmd | 30.7 | 38.1 to 38.9 | 540 to 589 |
| faults | 41.0 | 41.6 to 52.3 | the logic fault's logic bench 35; the filter fault's model bench 1044, 1112 and 1136, side by side |

The filter fault's three model runs side by side took 9.6 to 11.2 minutes each and 1044 to 1136 CPU s, against 6.6 minutes and 716 to 789 s two at a time in c7f9a7d's run: the DAC run that sets their length took 343 CPU s at typical against 259. The pfdcp bench at fast, which waits for the logic bench's slot, ends the specification's rows.

What stands: the shared runs (attempt 16) and nine slots (attempt 17). The run is within the 60 minutes to which each landing's final run is held, on a day when the loop bench took 2412 to 2872 CPU s a corner (1986 to 2192 in a815d25's run), and still over the specification's aim of 30 minutes and the 200 CPU minutes of a two-core machine.

## Every bench simulates what it prints

The store of runs (attempt 16) is gone, because benches share no results and each simulates every figure that it prints, in every fault's copy too (design review R33). A clean-clone CI run of revision 84e254a with the store switched off gave every figure of the run with it, in 60.5 minutes and 434 CPU minutes (the specification's rows 47.0, the faults 11.3). The work was then moved so that one bench of a configuration runs each deck:

18. The detector's sweep, its quarter-step rerun and the DAC's per-word runs at both steps run in the model bench alone, which prints their rows and the same sweep in the reverse order of offsets. The pfdcp bench's spur run finds its own zero of net charge with a search of four cycles (119 CPU s at typical against 261 s for the sweep), and so does the spur bench of `signoff/pfdcp.toml` (328 CPU s at typical, its figures those of the CI run of 3178291). In development runs at typical the pfdcp bench took 623 CPU s against 968 in that CI run, before its comparison with pfdcp's schematic (the retimer's delay and the zero of net charge, about 140 CPU s) was added.
19. The model bench's detector and DAC runs share one timing run of the detector (45 CPU s, run five times before), and the quarter-step sweep starts beside the sweep and holds every cycle, so that the model bench's longest chain is no longer the sweep followed by its rerun: at typical the sweep took 4.3 minutes and its rerun 6 more, of 12.5 minutes of block runs. The rerun holding every cycle took 542 CPU s against 394 s for the fitted cycles alone. The model bench took 2526 CPU s at typical.
20. The filter fault runs the filter's own bench (`benches/lf.py`, 2 s a corner) in place of the model bench at three corners (1044 to 1136 CPU s each in the run of 3178291), and the DAC-sign fault runs the model bench at typical alone. Under the DAC-sign fault the model bench stops at its detector sweep, whose first cycles carry the full-scale source window of word zero (167 and 64 fC), so the fault's model run is shorter than a whole one.

Decks that two locked benches must both run: the loop bench's model agreement runs the model's plant with the detector's near and far sweeps and the DAC's per-word run at the trimmed code (about 750 CPU s a corner), and the logic bench measures the model's plant (VCO surface, pump, timing, filter, tune control) at three corners on the schematic netlists (about 600 CPU s in all).

## The DAC under the modulator's own words

The model bench now runs the DAC on the extraction under the modulator's own words at the TX channel and its RX LO at every corner (545 to 711 CPU s a sequence in CI), and its DAC's windows after settled cycles at a quarter of the step only at the DAC's codes.

The CI run of revision 54abf08 (clean clone, 8 cores, HOME empty) took 4874 s (81.2 minutes) of wall time and 533.6 CPU minutes of user and 5.1 of system time, and failed: needlo SIGNOFF FAIL on its faults, `signoff/pfdcp.toml` SIGNOFF PASS. A development run of `make qdac-sequence-quarter` at nice 19 shared the machine for the first 74 minutes (its four runs took about 2000 CPU s in all and timed out; its CPU is not in CI's count). The specification's rows took 70.7 minutes and printed every figure of the development runs before it to the last digit; every row failed only where `signoff/pending` lists it.

| Bench | started | ended | CPU (s a corner) |
|---|---|---|---|
| loop | 2 | 33 to 37 | 3568 to 3944 |
| model | 2 | 71 to 73 | 3442 to 3717 |
| logic | 2 | 44 | 836 |
| pfdcp | 2, 2, 33 | 50 to 57 | 1094 to 1159 |
| spur, `signoff/pfdcp.toml` | 2 | 37 to 38 | 530 to 601 |
| vco, lobuf, tunectl | 34 to 50 | 37 to 51 | |
| mmd | 44 | 53 | 543 to 593 |
| faults | 73 | 73 to 81 | the DAC-sign fault's model bench stopped at 81 |

Minutes from the clone's creation, from the times of each run's logs, and CPU from the benches' own counts. The mmd bench, whose work did not change, took 543 to 593 CPU s, as in the run of 3178291, so the machine ran at its usual speed. The model bench's calls ran in turn while the machine was full (attempt 14): at typical the detector's timing from 2 to 12 minutes, the TX sequence from 12 to 43 (711 CPU s in 31 minutes, with the loop's runs at nice 0 beside it), the RX sequence to 55, and the sweeps, the DAC's runs and the plant to 73. The run's CPU time, 539 minutes, is 67 minutes of the 8 cores alone, so no order of the same runs brings it within 60.

21. The model's DAC table refused a DAC run whose charge had the wrong sign for a word, so that under the DAC-sign fault the model bench stopped at the DAC's run in place of finishing its loop. signoff counts a bench that stops as no catch: the fault must turn a passing row into a failing one, and `jitter` gave no value (`no item of spec:jitter went from pass to fail`). Not kept: the model takes the crossed DAC as measured, and the fault is caught by the jitter that it gives.
22. Under the DAC-sign fault the word zero carries a full-scale source window, so the detector's zero of net charge lies 58 ns from its nominal place and the model bench's sweep runs again about it, with pulses of about 58 ns. In a development run of the fault at typical (the model bench under `signoff sim` in a patched copy) the first sweep took 280 CPU s, the moved one 864 s with every pulse held to the step, and the quarter-step run of the moved sweep, which started only after it, had covered about half of its cycles after 1146 CPU s when it was stopped. A sweep's pulse more than 2 ns from the offset at which up and dn rise together is now held at its edges alone, as in the DAC's probe (`pfdcp_runs.held_cycles`), and the moved sweep and its quarter-step run start together, as the first sweep and its quarter-step run do. The sweep near zero phase reaches 700 ps from that offset, so no run of the design changes: no sweep of the CI run of 54abf08 was moved.

The CI run of revision 3e55ab5 (attempts 21 and 22, clean clone, alone on the 8 cores) took 4723 s (78.7 minutes) of wall time and 529.0 CPU minutes of user and 4.8 of system time, and failed on the DAC-sign fault again. The specification's rows took 58.5 minutes and gave the figures of the run of 54abf08.

| Bench | started | ended | CPU (s a corner) |
|---|---|---|---|
| loop | 2 | 27 to 31 | 2789 to 3369 |
| model | 2 | 59 to 60 | 3229 to 3566 |
| logic | 2 | 35 | 712 |
| pfdcp | 2, 2, 27 | 41 to 47 | 980 to 1014 |
| spur, `signoff/pfdcp.toml` | 2 | 30 to 31 | 449 to 506 |
| mmd | 37 | 44 to 45 | 501 to 549 |
| faults | 60 | 60 to 78 | the filter, logic and VCO faults ended by 64; the DAC-sign fault's model bench at 78 |

Under the DAC-sign fault the moved sweeps took 297 and 304 CPU s, and the moved sweep's quarter-step run 564 s, with their long pulses held at their edges. The model bench then stopped: the first move, taken from a straight line through the sweep at its centre, put the sweep at -58.2 ns, and the sweep there held no zero of net charge (`the values never cross zero`); the same sweep in the reverse order was moved by -34.9 ns.

23. A sweep is now moved again while its zero lies near an end, at most four times, each move from a straight line through the last run (`pfdcp_runs.centre_by_moves`), and the quarter-step run follows the last move. With no move the runs are unchanged.

In a development run of the DAC-sign fault at typical with the moves of attempt 23 (the model bench under `signoff sim` in a patched copy) the sweep moved three times (-58.2, +16.1 and +3.5 ns) and the reverse-order sweep twice, each moved run taking 182 to 220 CPU s and the last quarter-step run 387 s. The bench then stopped at the figure that holds the DAC's charge against the detector's for the same time error, because the sweeps do not reach the time error of word -32 from a zero 38 ns away.

24. That figure holds no row (`qdac_detector_ratio` in `signoff/pending`), so where the sweeps do not reach a word's time error the model bench leaves it out and says so in its log, and its rows still run. The figures and the loop of the model bench were then run outside signoff on that run's measured blocks (its `params.json`) with this change: the model printed jitter 11299.5 ps, FSK error 118.6% and a lock time of 488.5 us with channels unlocked, against 372 ps, 1.84% and 257.5 us on the design, so `jitter` catches the fault. No clean-clone CI run of this last revision has been made.
