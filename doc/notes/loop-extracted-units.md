# Loop bench: the extracted block doubled the ten cycles' run time

## Failure
The loop bench on the first extracted pfdcp (typical) took 3886 CPU s, against 2000 to 2200 s on the schematic.

## Cause
The schematic gives each binary weight of the pump and the DAC as one device with m, which ngspice evaluates once. The layout draws every unit, so the extraction held 925 transistors against about 500 instances, plus 2946 capacitors.

## Fix
Benches read the extracted block through `sim/spice.py`, which makes every set of kit transistors of one size on the same four nets one device with m and leaves out dummies, whose drain, gate and source share a net. The merge keeps the junction areas' totals and every capacitor. On the extracted block it left 499 transistors; a dc run with up held gave 6.226153 uA before and after, and the transient of the pump current agreed to seven digits, in a third of the CPU time.
