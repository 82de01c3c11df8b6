# Loop bench: the extracted block doubled the ten cycles' run time

## Failure
The loop bench on the first extracted pfdcp (typical) took 3886 CPU s, against 2000 to 2200 s on the schematic.

## Cause
The schematic gives each binary weight of the pump and the DAC as one device with m, which ngspice evaluates once. The layout draws every unit, so the extraction held 925 transistors against about 500 instances, plus 2946 capacitors.

## Fix
Benches read the extracted block through `sim/spice.py`, which makes every set of kit transistors of one size on the same four nets one device with m and leaves out dummies, whose drain, gate and source share a net. The merge keeps the junction areas' totals and every capacitor. On the extracted block it left 499 transistors; a dc run with up held gave 6.226153 uA before and after, and the transient of the pump current agreed to seven digits, in a third of the CPU time.

## A netlist read while it was written
In the CI run of revision 9cf9073 the loop bench at fast and the pfdcp bench at typical failed on an empty or cut netlist ("unknown subckt", "an initial condition names a node that the circuit no longer has"). Every process of a bench (the settling run, the ten cycles, the calibration's parallel sweeps) wrote the merged netlist anew while others were reading it. It is now written to a file of the process's own and renamed over the old one, and left alone where its text is unchanged.
