# Lost feedback edges at typical and fast

## What failed

In the first ten-cycle runs of CI the slow corner counted every feedback period as the modulator's words give it, but at typical one period held 42 VCO cycles, the detector pumped up for a whole reference period and the loop ran away to about 60 MHz. At fast the open-loop run already gave a feedback period of 317 ns, which no word gives. The VCO's `out` was seen high for 33.7 ns in the typical run, and this note first blamed the VCO's level restorer.

## Cause

The time step, not the VCO. The deck set `xtrtol=7` to undo the trtol of 1 that its XSPICE parts impose, so ngspice took its 0.37 ns largest step straight through the 0.4 ns clock edges, with one point on each edge. The static divider's third cell then toggled on two consecutive edges of its own clock. The same decks at trtol 1 counted every period right at typical and fast, with every VCO period between 18.29 and 18.64 ns (design review, R9). No run at trtol 1 has shown a lost VCO edge, so the level restorer is not implicated.

## Fix

The loop deck keeps the trtol of 1 that its XSPICE parts set and takes a largest step of 100 ps, which resolves the clock edges. The divider's flops are now clocked-inverter latches driven by a local clock buffer, so no count hangs on a sub-step detail. With both, the ten cycles count as follows (schematic, `signoff sim` runs of the loop bench's ten cycles with the settling run left out).

| Corner | Periods counted | Count errors | VCO periods in the cycles |
|---|---|---|---|
| typical | 27 27 28 26 28 26 29 25 28 | 0 | 18.31 to 18.75 ns |
| slow | 27 27 28 26 28 26 29 25 28 | 0 | 18.31 to 18.47 ns |
| fast | 27 27 28 26 28 26 29 25 28 | 0 | 18.30 to 18.96 ns |

Every count matches the modulator's words, and no VCO period is lost. A first fast run, whose detector came out of the operating point with its down flop set, ran away to 21 ns periods and still counted all eight of its periods right.
