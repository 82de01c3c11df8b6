# bias: core headroom and start-up release

## Failure
In the first netlist the core PMOS were `pfet_01v8` (2/4, then 6/3). At 1 uA they needed 1.1 to 1.2 V of source-gate voltage, so the PMOS diode node `vp` sat at 0.6 to 0.7 V, leaving the k = 4 NMOS and its resistor about 0.6 V. In the same sweep, with a 400 um resistor, the start-up node `st` stayed at 1.24 V, so the start-up device kept injecting current.

## Cause
The regular-Vt PMOS of the kit needs well over 1 V at these currents. The start-up pull-down (1/1) could not outrun the weak pull-up once `vn` fell to 0.62 V.

## Fix
The core PMOS are `pfet_01v8_lvt` 4/3, which puts `vp` near 1.17 V at typical. The start-up pull-down is 2/0.5. The resistor is 89 um of `res_high_po_0p35` for 1.0 uA a unit.
