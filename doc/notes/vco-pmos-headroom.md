# vco: regular-Vt PMOS mirrors left no headroom

## Failure
In the first netlist every PMOS of the vco was `pfet_01v8`. At typical, 4.3 uA in the 4/2 input diode needed a source-gate voltage of 1.26 V, so the `ib` node sat at 0.54 V. The starve reference `pstarve` sat at 0.47 V with 8.5 uA, and at 0.19 V with coarse code 3. The ring's PMOS starve sources had little room left above their switching devices, and the bias output feeding `ib` had about 0.5 V of compliance.

## Cause
The regular-Vt PMOS of the kit needs about 1.25 V at these currents (4 uA in 4/2), against 0.74 V for `pfet_01v8_lvt` of the same size.

## Fix
Every mirror PMOS of the vco (the `ib` diode, the c0 legs, `pstarve` and the ring's starve sources) and the ring's switching PMOS are `pfet_01v8_lvt`. The switching PMOS use the lvt minimum length of 0.35 um. The `ib` node now sits near vdd - 0.75 V.
