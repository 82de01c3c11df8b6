# model: the jitter estimate had no detector or retimer noise

## Failure
The model bench's jitter estimate summed the modulator, the vco's stages and starve bias lines, the pump and dac, and the loop filter. The transistors of the phase detector and of the retimer, which set the times of the edges that start the pump's pulses, had no source in it. The pump's and the dac's noise were also taken at pump code 32, while the jitter record runs at the code that the model's calibration trims on its channel (31 at typical).

## Cause
The estimate was built from the blocks whose noise enters the loop as a current or a voltage. Timing noise on the detector's edges enters as a shift of the reference, and no block simulation measured it. The pump's noise deck kept the code word of the pump's DC deck.

## Fix
`measure_edge_noise` in `model/params.py` measures every node that the up edge (from `ref`) and the down edge (from the vco clock through the retimer) pass through on their way to the pump's steering gates. One transient of the detector, with the pump and dac as its load, gives each node's threshold crossing. That instant is then frozen: every node of the detector is held by a source at its transient voltage, and a `.noise` run gives the noise current into the node's own source, while the source's DC current is the current that charges the node at its crossing. A noise current i over the window from the driver's crossing to the node's own moves the crossing by its charge over that current, and the shift passes unchanged down the chain. The white part of each node's noise gives an independent error on every edge and the slow part the window squared times its density (`noise.edge_timing`). The sum over a group's nodes is the detector's or the retimer's timing noise at the detector's input, and it reaches the vco through the loop's reference transfer. The reset ends both pulses together, so its own timing noise is left out and would only enter through the pump's mismatch. The transient runs at 2 ps across the edges and again at 8 ps, and every stage delay must agree within 1 ps or 5%.

The pump's and the dac's noise are now measured at the trimmed code, and the bench fails if either noise set was taken at another code than the jitter record's.

The model bench at typical (`make bench BENCH=model CORNER=typical`, schematic, pump code 31) gave the following, per edge at the detector's input.

| Edge | Node | Group | Window (ps) | Current (uA) | White, per edge (fs rms) |
|---|---|---|---|---|---|
| up | `refb` | detector | 35 | 143 | 78 |
| up | `refd` | detector | 47 | 120 | 97 |
| up | `xus1` | detector | 43 | 64 | 177 |
| up | `uq` | detector | 145 | 58 | 258 |
| up | `upb` | detector | 73 | 182 | 125 |
| up | `up` | detector | 49 | 220 | 87 |
| down | `x` | retimer | 69 | 163 | 97 |
| down | `xa` | retimer | 202 | 37 | 322 |
| down | `xd` | retimer | 155 | 72 | 236 |
| down | `sn` | retimer | 132 | 112 | 198 |
| down | `aq` | retimer | 82 | 53 | 332 |
| down | `fa` | retimer | 93 | 114 | 143 |
| down | `fbb` | retimer | 86 | 136 | 129 |
| down | `fbd` | retimer | 47 | 89 | 120 |
| down | `xds1` | detector | 42 | 70 | 159 |
| down | `dq` | detector | 145 | 58 | 258 |
| down | `dnb` | detector | 74 | 184 | 124 |
| down | `dn` | detector | 48 | 222 | 86 |

From 1 kHz to 1 MHz this is 0.51 ps for the detector and 0.62 ps for the retimer at the detector's input, and 0.22 and 0.27 ps at the LO after the loop. The estimate stays at 358.1 ps, of which the pump gives 43.3 ps at code 31. The edge measurement took 139 CPU s of the run (48 and 24 s for the two transients, 67 s for the 18 frozen points), on a machine shared with other simulations.
