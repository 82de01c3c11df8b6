# tunectl and lf

tunectl sits between the loop filter (lf) and the VCO tuning gate. In lock it connects vtune to the filter output through a transmission gate and draws only leakage. During calibration it disconnects vtune from the filter and drives it to one of three forced voltages, and it can precharge the filter to the middle voltage through a buffer of its own.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| ib | input current | drain and gate of a diode-connected PMOS (5 units of 200 nA), sunk by bias as ib_tune (1.0 uA) |
| frc_lo, frc_mid, frc_hi | logic input | drive vtune to the low, middle or high forced voltage, at most one high at a time |
| pchg | logic input | precharge fin and fout to the middle voltage |
| fin | analog | the pump node, lf `in` |
| fout | analog | the filter output, lf `out` |
| vtune | analog output | the VCO tuning gate |

Lock is the state with all four logic inputs low.

## Forced voltages

The middle voltage comes from a res_high_po divider of the supply (8 of 17 equal units, about 3.4 uA), so it tracks vdd and not the bias current. A beta multiplier makes I x R rise with absolute temperature, and a middle voltage built from I x R would leave the settled tune window of 0.70 to 1.00 V at the temperature ends. A two-stage Miller op-amp (NMOS lvt input pair, 1 uA tail, 2 uA output stage) holds the centre of a ladder of two equal res_high_po units (R_force = 62.5 kOhm at typical) at the divider voltage. A PMOS copy of 32 unit currents (6.4 uA) feeds the top of the ladder and an NMOS copy of 32 units sinks it at the bottom, so the buffer only absorbs their mismatch. Therefore

V_hi - V_lo = 32 x I_unit x R_force, with I_unit = ib / 5,

which follows the pump current and the filter resistor over the corners, as the pump trim requires. The unit ratio is the pump's (200 nA from 1.0 uA).

The switches to vtune are standard-vt NMOS with lvt PMOS, long enough to keep lock leakage low. vtune carries only the VCO gate (20 fF), so their resistance does not matter.

## Precharge

A second op-amp of the same kind, with a 4 uA output stage and a 0.6 pF Miller capacitor, buffers the divider voltage onto fin (a 16 um standard-vt NMOS with an 8 um lvt PMOS) and onto fout. The ladder never carries filter charge, so band search can read the middle voltage while the filter charges.

fin and fout reach the middle voltage within about 2 us. The node between R2 and C1 follows only through R2, with a time constant of R2 x C1 (10.6 us at typical, 13.4 us at slow). It is within 10 mV after 48 us at typical and 61 us at slow. pchg must therefore stay high for at least 65 us, and it may stay high through band search and trim, because the two buffers are independent. By calculation, releasing pchg after 5 us would leave the filter near 0.35 V once C1 shares its charge.

## Power gating

Every analog branch hangs from an internal rail switched by a PMOS, and the divider has its own switch. In lock the source of the ib diode is open, so bias pulls ib to vss and no reference current flows. The copies of the ladder source sit on a separate gate line that is held at vdd in lock. The ladder centre and the precharge output are grounded in lock, and the op-amp load gates are held at vdd, so each wake starts from a defined state. On a wake from lock with the filter charged, the switches join vtune, fin and fout to these grounded nodes before the buffers start, so vtune is pulled toward ground and fin and fout dip until the buffers recover, well inside the sequencer's bias wait.

## Loop filter

lf holds C1 in series with R2 from `in` to vss, C2 from `in` to vss, and R3 with C3 to `out`. The loop values include the node parasitics, so the drawn capacitors are smaller by the estimate written in lf.spice. The pin capacitances used there were read from AC runs of cp, qdac and tunectl at 0.85 V (7, 19 and 15 fF on `in`, 12 fF of tunectl on `out`). The VCO gate is taken as 20 fF.

| Element | Loop value | Drawn |
|---|---|---|
| R2 | 230 kOhm | res_high_po_0p35, l = 230.20 um |
| C1 | 46 pF | 26 plates of 29.59 um |
| C2 | 1.0 pF | 0.949 pF |
| R3 | 130 kOhm | res_high_po_0p35, l = 129.69 um |
| C3 | 1.0 pF | 0.959 pF |

## Results

Schematic with the real bias, from `benches/tunectl.py`. The CI corners come from `signoff sim signoff/needlo.toml tunectl --corner NAME`. The crossings come from the same script run by hand with headers built from the kit's combined library (process section, res and cap corner, supply and temperature as listed).

| Run | vlo (V) | vmid (V) | vhi (V) | step (V) | step error (%) | precharge (us) | zero node (us) | lock leak (nA) | lock power (nW) |
|---|---|---|---|---|---|---|---|---|---|
| typical (tt, 1.80 V, 27 C) | 0.645 | 0.846 | 1.048 | 0.403 | 0.19 | 1.22 | 48.0 | 0.007 | 2.7 |
| slow (ss, high R and C, 1.71 V, 85 C) | 0.584 | 0.804 | 1.026 | 0.442 | -0.25 | 1.39 | 60.6 | 0.078 | 7.2 |
| fast (ff, low R and C, 1.89 V, -40 C) | 0.711 | 0.888 | 1.066 | 0.354 | 0.56 | 1.09 | 36.9 | 0.0001 | 0.46 |
| ss, high R and C, 1.71 V, -40 C | 0.651 | 0.803 | 0.960 | 0.309 | -1.42 | 2.09 | 57.8 | 0.00001 | 0.002 |
| ff, low R and C, 1.71 V, 85 C | 0.562 | 0.804 | 1.047 | 0.485 | 0.36 | 0.75 | 38.1 | 0.58 | 508 |
| ff, high R and C, 1.89 V, -40 C | 0.730 | 0.888 | 1.047 | 0.317 | 1.31 | 1.87 | 62.4 | 0.0001 | 0.46 |
| ss, low R and C, 1.71 V, 85 C | 0.546 | 0.803 | 1.065 | 0.518 | -1.03 | 0.78 | 35.8 | 0.078 | 7.2 |

The middle voltage stays within 0.80 to 0.89 V in every run, inside the settled tune window of 0.70 to 1.00 V. The step error compares V_hi - V_lo with 32 x (ib / 5) x R_force, where ib is the current measured at the ib port in the same run and R_force is a copy of the two ladder units measured at 1 V in the same deck. Lock leakage is the current drawn out of fin and fout together, with the filter held at 0.70, 0.85 and 1.00 V, and the value of largest magnitude is printed with its sign. Lock power is the tunectl supply current times vdd with the filter at 0.85 V.

Both buffers have a phase margin of 58.6 to 68 degrees, from loop-gain AC runs at the three CI corners and two crossings with an ideal 1 uA reference.

## Interface

| Quantity | Value |
|---|---|
| ib current | 1.0 uA while any input is high, none in lock (ib is pulled to vss by bias) |
| ib port voltage | about 0.64 V below vdd while active |
| active supply current | 17 to 33 uA (41 uW at typical) |
| vtune settling after the first input rises at power-up, filter discharged | 0.4 to 1.1 us, overshoot at most 6 mV |
| pchg and frc_mid rising together from lock, filter charged (vtune near 0.85 V) | vtune pulled to about 0.02 V and fin and fout down by about 0.45 V while the buffers start, recovered within about 1 us, inside the sequencer's bias wait |
| entering lock from frc_hi | fout moves by up to 8 mV and settles within 1.5 mV of the precharge voltage |
| fin and fout precharge from 0 V | 0.75 to 2.1 us |
| zero node within 10 mV | 36 to 63 us, so pchg must be held for at least 65 us |
| fin capacitance in lock | 15 fF |
| fout capacitance in lock, without the VCO gate | 12 fF |

The CPU time of the bench is about 10 s at typical.
