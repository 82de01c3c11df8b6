# model: calibration shorter than the RTL's sequence

## Failure
The model's start-up sequence took 18 reference cycles for a 16-period count and 72 for a 64-period count, against 23 and 77 in the RTL. It left out the pick, edge and trim states and the division, and it ran the bias wait without the precharge and the forced voltage that the RTL applies from the first cycle. It closed the loop 308 periods after the start (the design review, R23), while the RTL raises cal_done 353 to 405 cycles after it. The model's lock time was therefore 23 to 49 us short.

## Cause
The model ran each count as its settle and gate only, and it had its own copy of the band search, which also counted the neighbouring band in every case.

## Fix
The model's calibration is now the sequencer's decisions on counts (`model/calibration.py`), and the model's sequence runs the synth through every reference cycle that the RTL spends, state by state. Cycles count from the edge at which the sequencer leaves OFF. A register that the RTL loads on an edge changes the plant from the model's next period, which begins half a reference period after that edge.

A count request takes these cycles:

| Step | Cycles |
|---|---|
| request registered by the sequencer | 1 |
| start of the counter | 1 |
| settle | 1 at the middle voltage in the search, 7 at a forced voltage |
| gate | 16, or 64 in the trim |
| drain through the busy flag's two flops | 3 |
| done pulse, decided on the next edge | 1 |
| whole count | 23 (search), 29 (edge band), 77 (trim) |

The model's count is the synth's `lo_dig` edges over the gate's periods only, saturated at 1023 as the RTL's counter is.

| State | Cycles |
|---|---|
| BIAS | 20 |
| SEARCH | 7 counts, 161 |
| NEIGHBOUR | 1 count, 23, only when the last fine trial was at or below the target on a band below 31, or when every fine trial was above it |
| PICK | 1 |
| EDGE | 1, and a count of 29 on band 0 or 31 |
| TRIM | 1 |
| TRIM_LOW, TRIM_HIGH | 77 each |
| DIVIDE | 14 (13 + 1 steps) |
| CLOSED | 1 to cal_done, or until 140 cycles of precharge have passed |

A sequence therefore raises cal_done after 353 cycles, 376 with the neighbour count, 382 with an edge band and 405 with both. With band and pump held it takes 141 cycles, set by the precharge. The loop's first closed period follows cal_done's edge, because the forcing, precharge and pump enable change on the edge that changes the state. A register after the state's decode would add one cycle (`OUTPUT_REGISTER_CYCLES`).

The cycles were checked on the RTL of revision c8b5484 by an Icarus testbench of the whole logic on a `lo_dig` whose frequency is linear in the code and the forced voltage. It prints every state's entry, each count's request, gate and result, each change of the forcing outputs, the pump enable and cal_done. Its test feeds the RTL's own counts to the model's calibration and requires the same states with the same cycles, the same codes and the known totals above, for a plain sequence, one with the neighbour count, one ending on band 31 and one with the neighbour count and band 0, and for held codes. It also requires the forcing outputs and the pump enable to change on the edges that the model assumes.

## Result
The model bench printed these figures from the model at commit 9dd37fd (typical, slow and fast; a first typical run at da8fa92 printed the same figures), against the CI run of revision 641dfce:

| Figure | typical | slow | fast | 641dfce (typical, slow, fast) |
|---|---|---|---|---|
| lock_time_us | 257.5 | 260.5 | 250.5 | 225, 232, 216 |
| bandwidth_khz | 88.1 | 86.0 | 86.4 | 88.1, 86.0, 86.4 |
| phase_margin_deg | 62.0 | 59.9 | 62.9 | 62.0, 59.6, 62.9 |
| trim_error_pct | +0.98 | -3.19 | +2.48 | +0.98, -2.76, +2.48 |
| fsk_error_pct | 1.58 | 1.33 | 1.95 | 1.58, 1.37, 1.95 |
| jitter_ps | 358 | 331 | 487 | 358, 332, 487 |
| vtune_min_v | 0.763 | 0.739 | 0.815 | 0.792, 0.739, 0.815 |
| vtune_max_v | 0.910 | 0.905 | 0.970 | 0.924, 0.905, 0.970 |

The lock time grows with the loop's later closing, 354 or 377 periods after the start against 308, and stays below its limit of 400 us. Most channels keep the band and pump code of the earlier model. The exceptions come from counts that sit on a boundary. At typical on 27.283 MHz the search counted 214 on band 18 and 218 on band 19 against a target of 3463 sixteenths (216.4), so band 19 is nearer, while the earlier model counted band 19 a second time, read 219 and kept band 18. Band 19 settles that channel's receive LO at 0.763 V. At slow the trim counts of 27.283 MHz moved by one with the VCO's starting phase, so that channel's pump code is 35, as on every other channel, where the earlier model had 36. That moves the worst trim error and the least phase margin at slow.
