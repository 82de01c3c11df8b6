# pfdcp: the extracted pump lost its up current in the detector sweep

## Failure
The first run of the pfdcp bench on the extracted block (signoff sim, typical, first assembly of the layout) failed with "the sweep's charge does not rise with the phase offset". The net charge of a cycle fell as the reference led further, from -1.9 fC at 66 ps to -7.5 fC at 400 ps, where the schematic's rose by about 2 fC.

## Cause
The up steering gate (guo) swings between vdd and the rail vgp, which a 400 nA diode holds. Each pulse moves the gate's charge into the rail, and the extracted gate carried 9.8 fF of wire, 4.1 fF of it to the dump side's gate (gud), and the upb line coupled 7.1 fF straight into vgp. At the sweep's spacing of 167 ns (six times the reference rate) the diode could not restore the rail between pulses: vgp stood at 0.87 to 0.91 V against 0.52 V on the schematic, the up sources' drain (yp) rose to 1.78 V, and during the overlap of up and dn the pump gave -5 uA where it should give about zero. A dc run of the same extracted block with up held gave 6.23 uA, as the schematic does.

## Fix
The sweep now spaces its pulses a reference period apart (27 clock periods, 2 MHz), as the loop does; the spur run already did. At that spacing the extracted sweep ran and its charge rose with the offset (typical, 564 CPU s a sweep). The pump's layout was redrawn to take the steering drivers next to the detector's lines and to keep switching lines off the bias rails (the layout section of the datasheet gives the wire capacitances before and after).
