# pfdcp layout: the extracted retimer and the detector's zero of net charge

## Failure
On the extracted block the retimer's delay from the clk edge to fb was 1606 ps at typical, and the detector's net charge crossed zero at a feedback lag of 621 ps. On the schematic (the netlists of `analog/` with their wire estimates, run through the same bench functions at this revision) the two read 872 and 419 ps. The layout's budgets allow at most 1.3 times the schematic's delay and zero net charge within 150 ps of the schematic's lag. The datasheet's schematic column (770 and 376 ps) comes from the older run of revision b70d18e and is not the reference here.

## Cause
Every node of the retimer's path was probed in a short run of the detector timing deck at typical, and each stage's delay (50% crossings after the clk edge) compared with the schematic's. Every stage is slower, by 40 to 110 ps each. The long-channel pair that sets the dead time (`xa`, `xd`) loses the most for the least wire, because its drivers are long-channel devices. The aq stage (10 to 14 ps) is left out of the table.

| Stage output | schematic (ps) | one row (ps) | two rows (ps) | wire in one row (fF) | wire in two rows (fF) |
|---|---|---|---|---|---|
| x | 69 | 106 | 103 | 5.7 | 5.3 |
| xa | 202 | 302 | 292 | 2.3 | 2.1 |
| xd | 155 | 267 | 249 | 4.6 | 4.0 |
| sn | 132 | 258 | 215 | 17.1 | 11.7 |
| sp | 72 | 159 | 127 | 15.7 | 10.7 |
| fa | 94 | 225 | 169 | 12.2 | 8.0 |
| fbb | 85 | 185 | 167 | 10.9 | 10.7 |
| fb | 53 | 103 | 99 | 4.3 | 4.2 |

The lag was traced by giving single nets of the schematic their extracted wire, and by scaling single nets of the extraction, at typical. Each lag below is the zero of a straight line through three cycles 200 ps apart (the three-cycle figure reads 419 ps on the plain schematic, as the sweep does).

| Change | zero of net charge (ps) |
|---|---|
| schematic as drawn in `analog/` | 419 |
| pump up steering gate `guo` at 3.9 fF (estimate 2) | 535 |
| all four steering gates `guo`, `gud`, `gdo`, `gdd` | 551 |
| `gud` alone | 418 |
| pump source nodes `yp`, `yn` | 430 |
| detector reference buffer `refb`, `refd` | 500 |
| detector flop nodes, `uq`, `dq`, `rst`, `rstb` | 432 |
| `up`, `upb` | 374 |
| `dn`, `dnb` | 399 |
| `up`, `upb`, `dn`, `dnb` | 353 |
| `fbb`, `fbd` and `ref` | 341 |
| extraction | 625 |
| extraction, `guo` scaled to 2 fF | 465 |
| extraction, `refb` and `refd` halved | 553 |

The up steering gate `guo` carries most of the shift. It holds 3.9 fF of wire against its 2 fF estimate, 0.96 fF of it coupling from the `up` line inside the pump's cell, and it falls from vdd to `vgp` (0.47 V) through the nfet of its inverter. The reference buffer in the detector adds the next share. Loading the up and down lines moves the zero the other way, so shortening those lines would raise the lag.

## Fix
The retimer's master halves and slave halves stand in two rows of their own. The slave row holds the clock phases, the four slaves and the feedback drivers, with flop a last beside its driver, and the master row holds the four masters, the window's and flop b's under flop a. Each row's phase tracks run only over its own halves, the other row's phase tracks carry the nets between the halves, and those nets climb between the rows on metal3. The gate and drain wires of the retimer are drawn at minimum width, which moves each column's gate wire off its drain wire.

| Figure, extraction | typical | slow | fast |
|---|---|---|---|
| clk_to_fb_ps, one row | 1606 | 2187 | 1208 |
| clk_to_fb_ps, two rows | 1435 | 1962 | 1072 |
| clk_to_fb_ps, schematic | 872 | 1192 | 650 |
| zero of net charge (ps), two rows | 623 | 659 | 559 |
| zero of net charge (ps), schematic | 419 | 469 | 338 |
| pd_gain_pct, two rows | 85.2 | 87.2 | 83.8 |
| pd_gain_pct, schematic | 90.3 | 92.7 | 102.0 |

The figures come from the pfdcp bench's own functions (pump current, detector timing, centred sweep and small-phase gain) on the corner's netlist, and the clk to fb delay is taken as the bench takes it. The one-row figures at slow and fast are the CI run's of revision 3178291, whose typical figures (1606 ps, 621 ps, 85.2%) the same functions reproduced. Rerun at a quarter of the step (2.5 ps), the two-row figures moved by at most 0.7 ps and 0.04 points at every corner (1434.6, 1962.1 and 1071.7 ps of delay, 622.9, 658.8 and 558.1 ps of lag), the schematic's at typical by 0.3 ps and 0.01 points, and the extraction with `guo` scaled read 465.2 ps against 465.4 ps. The delay falls by 11% and still stands at 1.65 times the schematic's. The lag and the gain do not move.

The retimer's drawing style, with an n row and a p row on either side of a metal2 channel, runs every gate and drain wire across the channel, which sets a floor of about 2 fF on each local net. Meeting 1.3 times the schematic needs denser cells (local interconnect within each stage) or drivers sized for the drawn wire. The lag needs `guo` near its 2 fF estimate, inside the pump's cell, and the reference buffer's lines shorter.
