# bias

The bias is a beta multiplier. An NMOS diode of one unit (1/4) and an NMOS of four units with 89 um of `res_high_po_0p35` in its source carry equal currents through an lvt PMOS mirror (4/3). The unit current is 1.0 uA at typical. NMOS copies of the diode (1/4 each, so their drains accept the client diode voltage without a cascode) sink the reference currents out of the clients' `ib` ports.

A start-up device (0.42/1) pulls the PMOS gate line down into the NMOS diode while the core is off. Its gate is held high by a weak PMOS (0.42/20) and released by a 2/0.5 NMOS on the NMOS gate line once current flows. With `en` low the NMOS line is grounded, the PMOS line is pulled to vdd and the start-up node is grounded, so the core and every output carry no current.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| en | logic input | high to run, low for off; three gates of 0.42/0.15 |
| ib_cp | sunk current | 2.0 uA (2 units), shared by the pump's and the DAC's input diodes in pfdcp |
| ib_vco | sunk current | 4.0 uA (4 units), into the vco's input diode |
| ib_tune | sunk current | 1.0 uA (1 unit), into tunectl's input diode |

Each output must see the drain and gate of a diode-connected PMOS to vdd. With the loads below, the output nodes sat between 0.85 V (`ib_vco`, ss and cold at 1.71 V) and 1.34 V over every run.

## Results

Schematic, from `benches/bias.py`, with lvt PMOS diodes as the client loads (two 2/1 on `ib_cp`, one 4/2 on `ib_vco`, one 2/1 on `ib_tune`). The supply ramps from 0 V in 10 us with `en` following it through a kit inverter. The currents are means over 5 us before `en` goes low at 40 us. `power_uw` is the bias's own supply and leaves out the sunk currents, which flow from the clients' supply (12.6 uW more at typical, 17.1 uW in all against the 40 uW budget). `startup_us` is counted from the start of the ramp to 2% of the final current on every output, and `enable_us` from the rising edge of `en` at 50 us.

The CI corners come from `signoff sim signoff/needlo.toml bias --corner NAME`. The crossings come from the same script run by hand with headers built from the kit's combined library (process section, res and cap corner, supply and temperature as listed).

| Run | ib_cp (uA) | ib_vco (uA) | ib_tune (uA) | power (uW) | startup (us) | enable (us) | off (nA) |
|---|---|---|---|---|---|---|---|
| typical (tt, 1.80 V, 27 C) | 2.014 | 4.002 | 1.007 | 4.51 | 9.35 | 0.48 | 0.16 |
| slow (ss, high R and C, 1.71 V, 85 C) | 1.952 | 3.880 | 0.976 | 3.90 | 9.26 | 0.59 | 0.21 |
| fast (ff, low R and C, 1.89 V, -40 C) | 2.058 | 4.088 | 1.029 | 5.26 | 9.47 | 0.34 | 2.44 |
| ss, high R and C, 1.71 V, -40 C | 1.468 | 2.919 | 0.734 | 3.17 | 9.50 | 0.57 | 0.09 |
| ff, low R and C, 1.71 V, 85 C | 2.656 | 5.276 | 1.328 | 5.29 | 9.22 | 0.49 | 0.16 |
| ff, high R and C, 1.89 V, -40 C | 1.371 | 2.723 | 0.686 | 3.98 | 9.48 | 0.27 | 0.76 |
| ss, low R and C, 1.71 V, 85 C | 3.078 | 6.118 | 1.539 | 5.83 | 9.30 | 0.59 | 0.13 |
| ss, high R and C, 1.89 V, -40 C | 1.527 | 3.036 | 0.763 | 4.03 | 9.52 | 0.45 | 0.48 |

The current rises with temperature and falls with the resistor, so the CI corners, which pair high R with heat and low R with cold, stay within 3% of typical. The crossings span 0.68 to 1.53 of typical, which the vco's coarse range and bank absorb. The bias started from the ramp in every run. The off current is the sum of the three outputs 5 us after `en` falls, and is mostly the client diodes' gate charge still leaking away.
