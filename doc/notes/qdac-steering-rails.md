# qdac: the steering rails collapsed under full-scale windows

## What failed

On the first drawing of pfdcp the DAC's full-scale windows lost most of their charge when they came in a row. The probe of the pfdcp testbench (extraction, typical, revision 84e254a) gave the following.

| Figure | +31 windows | -32 windows |
|---|---|---|
| Window charge (fC) | -188.2, -127.1, -39.9 | 195.7, 15.9, 0.8 |
| Largest move of `vgn` (+31) and `vgp` (-32) (mV) | -246.9 | +214.2 |
| Largest move of `vbn` (+31) and `vbpq` (-32) (mV) | -22.2 | +25.5 |
| `mid` before the windows (V) | 0.886 to 1.351 | 1.187 to 0.066 |

`qdac_memory_pct` was 85.2 against its budget of 2.

## Cause

Each steering gate swung between a supply and its rail (`vgn` for the sinks, `vgp` for the sources), and so every window edge drew the gate charge of up to 32 steering devices and of their gate wire (9 to 81 fF a bit) from a rail held by a 200 nA diode and 800 fF. A full-scale window drew about 200 fC, the rail fell by about 250 mV, and its 1 MΩ source left it low for the next window. With `vgn` and `vgp` held by sources the three windows of each sign agreed within 1.5 fC (the probe note, qdac-line-probe.md).

The steering device also served as the unit's cascode, so a sagging rail pulled the unit's drain into triode and disturbed `vbn` and `vbpq` through the units' gates.

## Fix

The switches and the cascode were parted, so that no rail carries a gate's charge.

- Each bit has a cascode of its own on `vgn` (sinks) or `vgp` (sources), one finger a unit, which holds the units' drains (`ys0` to `ys4`, `yp0` to `yp4`, `ypx`). These drains are static and are the only DAC nets that cross the matched arrays.
- The switches behind the cascodes swing between the supplies, driven by inverters. Their size sets only the charge that their gates inject, so they are small (1, 1, 1, 2 and 4 fingers of w=0.42 l=0.5 from bit 0 to bit 4).
- Each bit's cascode and switch pair sit in one switch row right of its array, so a switch node (`zs4`, `zp4`) carries 16 to 20 fF instead of the 72 fF of a track across the array. The first version of this fix, with the switches still in the cells, kept 6.2% of memory.
- `vgn` and `vgp` keep their 200 nA diodes and 800 fF, since they see only the cascodes' overlap with the switch nodes.
- `mid` no longer runs beside `ib` or `vbn`. In the first version it coupled into `ib` by 14 fF, and `ra` moved by 26 mV in every +31 window.

The single-unit mirrors of the full-scale path were made of four units each. The prescale source (`xmpre1`, `xmpre2`) and the source line's diode (`xmpq1`, `xmpq2`) are four units in series-parallel, so they keep the line's 200 nA and their departures from one unit cancel. The sink line's copy (`xmpc`) and diode (`xmnq`) are four units in parallel at 800 nA, which keeps their ratio to the cells exact.

## Result

The probe on the extraction at typical after the fix, at the bench's 10 ps step and at 2.5 ps:

| Figure | +31 windows | -32 windows |
|---|---|---|
| Window charge at 10 ps (fC) | -207.4, -206.0, -205.4 | 226.9, 229.9, 228.2 |
| Window charge at 2.5 ps (fC) | -207.7, -206.2, -205.4 | 228.4, 229.2, 230.7 |
| Largest move of `vgn` and `vgp` (mV) | -2.5, +3.6 | -0.9, -2.7 |
| Largest move of `vbn` and `vbpq` (mV) | -1.5, +0.3 | +0.5, -0.1 |
| Largest move of `vbs` and `ra` (mV) | -0.5, +1.0 | -0.1, -0.1 |
| `mid` before the windows (V) | 0.876 to 0.932 | 0.880 to 0.785 |

`qdac_memory_pct` is 0.11 (0.15 at 2.5 ps). Each rail stands within 0.4 mV of its level before every window, against a budget of 5 mV. Over the windows `mid` stays within 0.68 to 1.04 V. A run with the switch nodes written (typical, the drawing before the drivers were widened) found the sink units' drains at 0.27 to 0.29 V and the source units' at 1.42 V while `mid` moved, so every dump cell stayed saturated.

With the switches still in the cells (the first version of the fix), the probe gave -210.4, -203.2 and -200.3 fC at +31 and 224.6, 224.4 and 224.2 fC at -32, with 6.2% of memory.

The probe and the gain row's windows at each corner (extraction, 10 ps, with the memory at 2.5 ps in brackets):

| Figure | typical | slow | fast |
|---|---|---|---|
| +31 windows (fC) | -207.4, -206.0, -205.4 | -202.9, -202.0, -201.8 | -208.4, -207.2, -206.8 |
| -32 windows (fC) | 226.9, 229.9, 228.2 | 221.5, 222.0, 222.1 | 232.5, 234.1, 234.4 |
| Largest move of `vgn` and `vgp` (mV) | -2.5, +3.6 | -2.4, +3.2 | -2.8, +4.3 |
| Largest move of `vbn` (mV) | -1.5 | -1.4 | -1.6 |
| `qdac_memory_pct` | 0.11 (0.15) | 0.78 (0.27) | 0.24 (0.80) |
| `qdac_gain_error_pct`, filter on `out` | 6.61 | 6.72 | 6.93 |

These runs counted the DAC's windows with the filter on `out`, as the DAC's runs did then. At 2.5 ps the window charges agree with those at 10 ps within 2.5 fC at typical, 1.4 fC at slow and 1.3 fC at fast, about 1% of full scale.

At typical the pfdcp testbench gave `qdac_power_uw` 18.0 (10.0 uA, against 16.8 uW before the fix, the sink line's copy at 800 nA being the difference) and `pd_gain_pct` 85.4. The gain figures at slow and fast come from the bench's own per-word run (dac_windows) on the same extraction, outside signoff.

## Under the modulator's own words

The model bench runs the DAC on the extraction under the modulator's cancellation words, 30 at the TX channel of 27.120 MHz and 30 at its RX LO of 26.665 MHz, with `out` held at 0.85 V, and holds every window against its word's charge from the windows after a settled cycle (row `qdac_sequence`). Development runs (`signoff sim`, with the circuit, drawing and benches of revision 54abf08, before its commit):

| Figure | typical | slow | fast |
|---|---|---|---|
| worst window, TX and RX (%) | 2.66, 2.46 | 2.79, 2.07 | 2.13, 2.05 |
| charge per positive and negative word from the tenth word on (% of Icp Tvco / 16) | 98.9, 100.6 | 99.0, 100.6 | 99.0, 100.4 |
| `qdac_gain_error_pct` | 1.18 | 1.15 | 1.18 |

Every negative word delivers its charge in both sequences. The same bench on the first drawing's DAC and layout (the benches of revision 54abf08 with the DAC's netlist and drawing of revision a48c561, a development run at typical) read 103.8% for the worst window, 5.3% of Icp Tvco / 16 a negative word, and with that DAC the model's jitter was 2058 ps, its FSK error 23.8% and its lock time 488.5 us.

At a quarter of the step (`make qdac-sequence-quarter`, typical, a development run with the sources of revision 3e55ab5, 1864.5 CPU s) every window of the two sequences moved by at most 0.88 fC (TX, a word of -15, 108.67 against 107.79 fC) and 0.37 fC (RX), at most 0.81% of its word's charge, so the row's figures hold at the step.

The windows at +1 and -1 first missed the row's 5% with the filter on `out`, and the cause was the bench's count, not the DAC (the note on the smallest words).

## Open

The sinks deliver a little less per unit than the sources, 98.9% against 100.6% of Icp Tvco / 16 under the modulator's words at typical, and the cause has not been measured. A DC run with the window held open gave 196.0 nA a sink unit at q = +31, flat from 0.65 to 1.05 V on `out`, and the probed sink unit loses 2.2% of its current inside a +31 window while `vbn` falls by 1.5 mV, which accounts for part of it.
