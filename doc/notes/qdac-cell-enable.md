# qdac: cells switched on by the word disturbed their current lines

## What failed

The first DAC ran only the cells that the word `q` selected and left the others off. In the pfdcp testbench (schematic, transistors, typical), where `q` changes once a reference cycle, the charge of a window was 10% high for q = -16, 15% low for q = +31 and 19% high for q = -32. With the same `q` held for many cycles the charge was within 1%.

## Cause

A cell that is switched on moves its steering node from a rail to about 0.25 V from it, so its source array (up to 16 units of w=4 l=2) goes from triode to saturation. The channel charge that this moves lands on the shared gate line (`vbpq` or `vbn`). That line carries more than 2 pF of gates and is held only by a diode of 800 nA, so it settles in some hundreds of nanoseconds. The word changes one VCO period (18.5 ns) before the window, so every cell carried a current set by a line that had not settled.

## Fix

Every cell now runs all the time and is only steered between `out` and its dump path, so no line ever sees a change of load. The word and `win` pick the side. The standing current of the cells is 63 units (12.6 uA at code 32), which puts the DAC at about 31 uW at typical, above its budget of 20 uW.

The steering gates were also moved onto their own rails (`vgn`, `vgp`, with 800 fF each), apart from the cascode references of the current lines, so that a window edge does not pull the lines through their cascodes. The pump got the same split.

The pfdcp testbench at typical then gave gain errors of -1.3% (q = +16), -3.3% (q = -16), -2.8% (q = +31) and -3.7% (q = -32).
