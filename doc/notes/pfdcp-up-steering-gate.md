# pfdcp layout: the pump's up steering gate

The pump's up current is steered by `xmuo` (to `out`) and `xmud` (to the dump), whose gates `guo` and `gud` swing between vdd and `vgp` from the inverters `xuo_p`/`xuo_n` and `xud_p`/`xud_n`. In the pump's cell the code and steering nmos stand in one row and the pmos in the next, with a channel of fourteen metal2 tracks between them. Most of that channel lies inside the pmos ring's well.

## Failure
On the extraction of revision 7a34138 the detector's net charge crossed zero at a feedback lag of 623, 659 and 559 ps at typical, slow and fast, against 419, 469 and 338 ps on the schematic, where the budget allows 150 ps. The gain near zero phase was 83.8% of Icp at fast, below its 85%. Giving single schematic nets their extracted wire put the largest share of the shift on `guo` (+116 ps), and scaling `guo` to its 2 fF estimate on the extraction moved the zero to 465 ps.

## Cause
`guo` held 3.90 fF of wire against the schematic's 2 fF estimate. Its pmos drain faced the channel above the pmos row, so `guo` came back to the middle channel on a metal1 riser through the whole pmos row, beside the source strip of `xmuo` (`yp`). The drain drop of `xuo_n` ran beside the `up` column across the nmos row and half the middle channel, and the gate drop of `xuo_p` (`up`) ran beside the riser. The extraction gives these couplings:

| Net on `guo` | before (fF) | after (fF) |
|---|---|---|
| vdd | 1.07 | 0.97 |
| `up` | 0.96 | 0.39 |
| `yp` | 0.58 | 0.13 |
| vss | 0.42 | 0.22 |
| `gud` | 0.30 | 0.29 |
| `vgp` | 0.24 | 0.40 |
| total | 3.90 | 2.66 |

## Fix
`xuo_p` is turned so that its source and drain face the middle channel, and it sits at the bottom of the pmos row. `guo` is then one straight metal1 wire across the channel, from the drain of `xuo_n` to the drain of `xuo_p`, with a short metal2 track to the gate of `xmuo` on the slot next to the pmos row. The riser is gone. `up` reaches the gate of `xuo_p` from its inner column on a metal2 jog above the device, which leaves `up` 0.3 fF lighter. The source and drain of `xuo_n` are swapped, so that its `vgp` source lies between the `up` column and `guo`. The circuit is unchanged.

The same drawing for `gud` (its gate taken from a short `upb` column) cut `gud` from 3.76 to 2.90 fF, but the two parallel wires across the channel raised the coupling between `guo` and `gud` from 0.29 to 0.43 fF. The zero moved to 490.3 ps and the gain to 86.2% at typical (490.1 ps and 86.2% at a quarter of the step), against 482.2 ps and 86.4% without it, so `gud` keeps its riser. The schematic with only `gud` at its extracted wire had shown no shift (418 ps).

Figures from the pfdcp bench's own functions on the extraction, with the quarter-step rerun (2.5 ps) beside each:

| Figure | corner | before | after | after, quarter step | schematic | budget |
|---|---|---|---|---|---|---|
| zero of net charge (ps) | typical | 623.3 | 482.2 | 482.0 | 418.8 | 568.8 |
| zero of net charge (ps) | slow | 658.9 | 518.2 | 518.2 | 468.7 | 618.7 |
| zero of net charge (ps) | fast | 558.8 | 422.9 | 422.6 | 338.1 | 488.1 |
| pd_gain_pct | typical | 85.2 | 86.4 | 86.4 | 90.3 | 85 to 110 |
| pd_gain_pct | slow | 87.2 | 88.7 | 88.7 | 92.7 | 85 to 110 |
| pd_gain_pct | fast | 83.8 | 100.0 | 100.0 | 102.0 | 85 to 110 |
| clk_to_fb_ps | typical | 1434.7 | 1434.7 | 1434.6 | 872.3 | 1134 |
| clk_to_fb_ps | slow | 1962.1 | 1962.2 | 1962.1 | 1192.0 | 1550 |
| clk_to_fb_ps | fast | 1071.8 | 1071.8 | 1071.7 | 650.2 | 845 |

The quarter-step reruns agree within 0.4 ps and 0.05 points. The lag and the gain now meet their budgets at every corner. The retimer's delay does not move and still misses its budget of 1.3 times the schematic's. `guo` still holds 0.66 fF more than its estimate, and the detector's reference buffer lines `refb` and `refd` (5.6 fF each, 1.22 fF between them) carry the next share of the lag.
