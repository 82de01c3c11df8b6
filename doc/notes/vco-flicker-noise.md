# vco: flicker noise of the starve bias lines

## Failure
The model bench at typical estimated 1824 ps of LO jitter from 1 kHz to 1 MHz, against the specification's 1.0 ns. Of this, 1811 ps came from the vco's starve bias lines `pstarve` and `nstarve`.

## Cause
The model's line-noise deck (the vco bench circuit at coarse 1, band 20, 0.904 V, with the model's line gains of -109 and +112 MHz/V) was run again with the noise split by device. Integrated over 1 kHz to 1 MHz, 73% of the lines' noise came from the bias block: the beta multiplier's xmn1 (30%), xmp1 and xmp2 (13% each), xmn2 (11%) and the output xmo3 (7%). The vco copies that noise from `ib_vco` through every mirror into all five stages at once. The vco's own devices gave the other 27% (xmcc, xmnref and xmns about 6% each, xmib 3%, xmps 2%). Larger vco devices alone could therefore not bring the lines much below 1.5 ns.

## Attempts
The "line deck" figures come from that deck alone, with the first run's line gains and a second-order loop of 80.5 kHz and 62.6 degrees. It gives 1768 ps for the circuit that the model put at 1811 ps. All other figures are from `signoff sim signoff/needlo.toml model` or `vco` at typical, on the schematic.

| Attempt | Change | Lines (ps) | Other figures |
|---|---|---|---|
| 1 | tune transconductor on a diode of its own; the bias gate line filtered at about 10 kHz (2000 um of `res_high_po_0p35`, 60 x 60 um MIM); references, coarse mirrors and ring starve devices at four times the gate area and the same W/L | 571 (line deck) | not run on a bench |
| 2 | filter of 8000 um and 80 x 80 um with a switch that bypasses it after `en` rises; coarse mirrors 4/8; `nref` chain 3/8; ring starve devices and their references 4/2 and 3/3; tune degeneration 600 um | 360 (model), total 404 | vco: ring 19% faster, lock at coarse 0, band 29, KVCO 17.7 MHz/V, step 3.45% |
| 3 | mirror ratios set by unit width (diodes of 5/8 and 6.4/2) | not run | vco: KVCO 14.3 MHz/V, step 2.85%; the tune ratio came out 0.82 instead of 0.625, most likely because the kit's models are binned by width |
| 4 | every ratio by m= of one unit: coarse 14 and 7 on a diode of 8, tune 22 and 11 on a diode of 20 (1/1 units) | 327 (model), total 375 | vco: KVCO 10.24 MHz/V, step 2.65% |
| 5 | ring starve devices back to 2/1 and 1/1, references at twice and three times their length with the same W/L; coarse 16 and 8 on 7, tune 26 and 13 on 16; c0 switch 2/0.15 | 267 (model), total 363 | vco: KVCO 10.54 MHz/V, step 2.40%, cover met at all three corners |

In attempt 4 the larger ring starve devices put about 2 pF of gate on each line. Their gate charge kicked the lines when `en` rose, and the lines took several ring periods to settle. A deck of the vco bench's circuit measured the second and third cycles 3% faster than the settled ones (-0.3% on the old circuit), and the bench counts exactly those cycles, so its steps and gain read wrong. With short ring devices and long references the same deck gives -0.4%.

In the first run of attempt 5 the c0 leg gave x1.18 instead of x1.5 at slow. The long `nref` diode holds `nref` near 0.80 V, where the 0.42 um NMOS switch, with body effect, hardly conducted. At 2 um it gives x1.49.

## Fix
Attempt 5 is the design, described in the vco block document. The bias gate line passes through 7.4 Mohm and 12.8 pF, a pole at 1.26 kHz in an AC run, while the tune current has its own diode and mirrors, so the tune path carries no filter. A PMOS switch shorts the filter resistor for a window after `en` rises, because with a 140 us time constant the filter would otherwise still be settling during the band search. The bias's 4 uA slews the filter capacitor at about 0.25 V/us, so the window is long (about 8 us). A transient of the bias and vco from `en` (16 us at a 0.3 ns step, 51 CPU s at typical) gives the window and the gap between `ib` and the filtered line after `en` rises as follows.

| Corner | Window (us) | Gap (mV) |
|---|---|---|
| typical | 7.9 | 0.08 at 10 us |
| slow | 10.5 | 0.02 at 10 us |
| fast | 5.7 | 0.12 at 5 us |

The window is sized after the bench runs. Its delay devices are off in the model's noise runs and held on through every vco bench run, so it does not change their figures.

Model bench at typical, before and after:

| Figure | Before | After |
|---|---|---|
| jitter_ps | 1824.4 | 362.8 |
| jitter_vco_lines_ps | 1810.6 | 266.6 |
| jitter_vco_stages_ps | 188.1 | 208.9 |
| jitter_modulator_ps | 107.4 | 121.3 |
| jitter_pump_ps | 54.6 | 45.4 |
| jitter_filter_ps | 13.5 | 11.6 |
| bandwidth_khz (least, greatest) | 80.4, 83.7 | 88.1, 90.1 |
| phase_margin_deg | 62.58 | 62.03 |
| lock_time_us | 224.5 | 226.5 |
| fsk_error_pct | 1.60 | 1.54 |
| vtune_min_v, vtune_max_v | 0.783, 0.916 | 0.779, 0.909 |

The jitter meets the specification's 1.0 ns and the 600 ps stretch at typical. The model bench at slow and fast (`--corner slow` and `--corner fast`, schematic) gives 337.7 and 496.8 ps (1334.5 and 2131.4 ps before), bandwidths of 84.1 and 84.2 kHz, margins of 59.8 and 63.0 degrees, lock times of 232.5 and 216 us and FSK errors of 1.55 and 1.97%, and every model row is met at both. Whether the model's margin includes the tune path's own lag was not checked. An AC run from `vtune` to the lines gives 1.3 degrees at 100 kHz (0.4 before) and 13 degrees at 1 MHz (3.9 before).

## Open
- The crossings in the vco block document were not rerun on this circuit. The references are longer than the ring's starve devices, so the mirror ratio now depends on the process, and the coarse range (x1.18 at slow with the narrow switch) is the row to watch.
- The start-up window was simulated at the three CI corners only. The slowest case for the slew is low bias current with high capacitance (ss, high R and C, -40 C, where the bias gives 2.9 uA).
- The bias block's flicker still reaches the lines below the filter's pole, and the ring's stages (208.9 ps at typical) are now close to the lines.
