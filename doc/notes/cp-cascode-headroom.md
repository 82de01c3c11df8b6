# cp: cascode references left the sources at the edge of saturation

## What failed

The first sizing of the two cascode references (`xmcp` w=0.42 l=4 and `xmcn` w=0.42 l=8) put the drains of the pump's sources only 0.15 V from their rails at typical and 0.10 V at the fast corner. At 1.71 V the up/down mismatch over `out` from 0.45 to 1.25 V reached 3.5% at the fast corner (ff, -40 C), against a limit of 3%.

## Cause

Both references are narrow diodes in strong inversion, and the steering devices they bias run in weak inversion. The difference of their gate voltages sets the drain voltage of the source and sink arrays. Cold, fast devices shrink that difference, so the arrays (w=4 l=2 PMOS and w=1 l=2 NMOS, which need about 0.15 V) fell into triode and lost output resistance.

## Fix

The references were made longer (`xmcp` l=8, `xmcn` l=16), which sets about 0.25 V on the arrays at typical and no less than 0.19 V at any corner or crossing. A plain DC sweep of `cp` at 1.71 V (schematic, transistors) then gave the worst mismatch below.

| Corner | Worst mismatch, out 0.45 to 1.25 V |
|---|---|
| typical | 0.49% |
| slow | 0.20% |
| fast | 0.96% |
| ss, -40 C | 0.28% |
| ff, 85 C | 0.65% |

The steering devices were also cut from w=8 l=0.5 to w=4 l=0.25 to reduce the charge that every up or down edge draws from the 400 fF reference capacitors.
