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
- Each bit's cascode and switch pair sit in one switch row right of its array, so the switch nodes (`zs`, `zp`) carry about 20 fF instead of the 72 fF of a track across the array. On the first version of this fix, with the switches still in the cells, the switch nodes' charge was shared with `out` at every window in proportion to `mid` less `out`, and `mid`'s slow recovery gave 6.2% of memory.
- `vgn` and `vgp` keep their 200 nA diodes and 800 fF, since they see only the cascodes' overlap with the switch nodes.
- `mid` no longer runs beside `ib`, which it had coupled by 14 fF and which moved `ra` by 26 mV in every +31 window.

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

`qdac_memory_pct` is 0.11 (0.15 at 2.5 ps). Each rail stands within 0.4 mV of its level before every window, against a budget of 5 mV. The dump cells stay saturated while `mid` lies between about 0.45 and 1.4 V, and it stays within 0.68 to 1.04 V over the windows.

With the switches still in the cells (the first version of the fix), the probe gave -210.4, -203.2 and -200.3 fC at +31 and 224.6, 224.4 and 224.2 fC at -32, with 6.2% of memory.

## Open

The sinks deliver less per unit than the sources in a window, and the shortfall grows with the word. From the per-word run on the extraction at typical, a sink unit gave 6.97 fC at q = +1, 6.88 at +10, 6.70 at +23 and 6.69 at +31, against 7.29, 7.18, 7.12 and 7.16 fC for a source unit at -1, -10, -21 and -32, where 196 nA over the 36.8 ns window is 7.21 fC. A DC run with the window held open gives 196.0 nA a sink unit at q = +31, flat from 0.65 to 1.05 V on `out`, so the loss is dynamic. The probed sink unit loses 2.2% of its current inside a +31 window while `vbn` falls by 1.5 mV, which accounts for about a third of it. With minimum pull-ups in the switch drivers `gso4` rose in 1.2 ns (10 to 90%) against 0.57 ns for the fall of `gsd4`. Pull-ups of twice that width left the sink's charge unchanged within 2 fC, so the edges are not the cause.
