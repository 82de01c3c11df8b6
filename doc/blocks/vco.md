# vco

The vco is a ring of five current-starved inverters. Each stage has an lvt PMOS starve source and an NMOS starve source (five times their references), switching devices of 4/0.35 (lvt PMOS) and 2/0.3 (NMOS), a fixed MIM load and a 5-bit bank of switched MIM capacitors. Stage 0 is a NAND with `en`.

## Starving current

The bias sinks `ib_vco` (4.0 uA) from the lvt PMOS diode on `ib`. The tune transconductor, an lvt NMOS (2/1) with 560 um of `res_high_po_0p35` in its source, sinks its current (0.36, 0.56 and 0.77 uA at 0.70, 0.85 and 1.00 V at typical) from the same diode, so the diode carries the fixed and the tuning part together. Two mirror stages then scale the sum by the coarse range: c0 adds half again (x1.5) into the NMOS diode `nref`, and c1 adds 1.25 times again (x2.25) into the PMOS diode `pstarve`. `nstarve` is a copy of `pstarve` for the NMOS side. Because the tuning part is scaled with the fixed part, the gain as a share of frequency is about the same in every coarse range and band.

| c1 c0 | Starving current (of the `ib` diode current) |
|---|---|
| 0 0 | 1 |
| 0 1 | 1.5 |
| 1 0 | 2.25 |
| 1 1 | 3.375 |

The ring's frequency rises as about the 0.8th power of the starving current, so the coarse codes step the frequency by about 1.35 each, 2.55:1 over the four codes at typical.

## Band bank

Every stage node carries `cap_mim_m3_1` capacitors of 1, 2, 4, 8 and 16 units, where one unit is a 1 x 1 um plate (2.65 fF), each switched to vdd by a PMOS. A capacitor is connected while its bit is low, so a higher band code gives a higher frequency, as the coarse code does. The fixed load of each node is a 6.05 x 6.05 um MIM capacitor (77 fF), which with the device and wire capacitance makes about 40 units. The bank therefore spans 1.76:1 and every step is at most about 2.5% at typical.

MIM capacitors were chosen over MOS capacitors because the ring nodes swing from rail to rail. A MOS capacitor changes its value along that swing, and with it the step of each bit, while the MIM plates stay linear and keep the binary ratios. The unit is the smallest plate of 1 um width, and the fixed load is sized from it.

## Enable and output

With `en` low, a PMOS holds `n0` high and an NMOS in the stage-0 stack is open, so the ring rests with `n0`, `n2`, `n4` high and `n1`, `n3` low, and `out` is low. No ring current flows in that state, but the reference chain (about 31 uA at typical) keeps running while the bias is on, so the bias's own `en` must be low to turn the vco off. The ring starts on the rising edge of `en`, and the first rising edge of `out` follows 7.0 ns after the edge of the bench's enable source at typical. The first period is 0.6% longer than the settled ones.

The level restorer takes `n2` and `n3`, which are nearly complementary, through two inverters (1 um PMOS, 0.5 um NMOS) tied by a weak latch of 0.42/0.5 devices. The `n2` side drives `out` through two inverters (the last with 3 um PMOS and 1.5 um NMOS), and the `n3` side drives a dummy inverter that balances the latch. `out` is full swing with 10 to 90% edges of about 0.17 ns (rise) and 0.12 ns (fall) into its load, and its duty cycle is 44.5% at typical.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| en | logic input | high to run; two gates (0.42/0.15 PMOS, 2/0.15 NMOS) |
| vtune | analog input | gate of the tune transconductor (lvt NMOS 2/1, about 20 fF), no DC load |
| ib | sunk current | drain and gate of an lvt PMOS diode (4/2) to vdd, for `ib_vco` |
| c0, c1 | logic input | coarse range, one 0.42/0.15 NMOS gate each |
| b0 to b4 | logic input | band, b0 the LSB; five PMOS gates each of 0.42, 0.42, 0.84, 1.68 and 3.36 um width at 0.15 um |
| out | output | full-swing clock, rising edges active |

## Testbench

`benches/vco.py` feeds the vco from the real bias, with lvt PMOS diodes standing in for the bias's other clients. `out` is loaded by a kit inverter with the input of twelve 1/0.5 gates (the clock pins of the divide-by-two, a 2/3 cell and the retiming flop) and 10 fF of wire. `en` rises through a kit inverter from a source with 150 ps edges. For every coarse range and band the frequency is measured at 0.70 and 1.00 V by `sim/vco_sweep.py`, one transient a point, counting two cycles after the first. The run of each point is sized from the measured ends of its coarse range, with at least 57 steps a cycle, and any point whose run turned out too short or too coarse is run again. The figures are:

| Figure | Meaning |
|---|---|
| cover_low_mhz, cover_high_mhz | ends of the continuous union of band spans [f(0.70), f(1.00)] that overlaps 53.0 to 54.6 MHz the most |
| band_overlap_pct | least overlap of bands b and b + 1 of one coarse range, where either span meets 53.0 to 54.6 MHz, as a share of the narrower span |
| band_step_pct | largest step between such neighbouring bands, at the middle of their spans |
| kvco_mhz_per_v | gain from 0.70 to 1.00 V at the lock band |
| power_uw | vco and bias supply at the lock band, 0.85 V, over 16 cycles |
| lock_coarse, lock_band, lock_mhz | the band that the search of the logic would keep for 53.8 MHz (coarse bits at band 16, then the nearest band), and its frequency at 0.85 V |

## Results

Schematic (transistors), from `benches/vco.py`. The CI corners come from `signoff sim signoff/needlo.toml vco --corner NAME`. The crossings come from the same script run by hand with headers built from the kit's combined library (process section, res and cap corner, supply and temperature as listed). CPU time is the ngspice time of the whole bench.

| Run | cover (MHz) | overlap (%) | step (%) | KVCO (MHz/V) | power (uW) | lock (coarse/band, MHz) | CPU (s) |
|---|---|---|---|---|---|---|---|
| typical (tt, 1.80 V, 27 C) | 26.10 to 124.13 | 72.4 | 2.08 | 12.97 | 245.4 | 1/20, 53.54 | 425 |
| slow (ss, high R and C, 1.71 V, 85 C) | 22.14 to 93.41 | 45.5 | 2.77 | 9.51 | 205.7 | 1/29, 53.90 | 368 |
| fast (ff, low R and C, 1.89 V, -40 C) | 30.19 to 158.96 | 74.4 | 2.53 | 17.13 | 219.4 | 0/31, 54.13 | 458 |
| ss, high R and C, 1.71 V, -40 C | 16.69 to 75.25 | 62.3 | 2.57 | 10.13 | 229.2 | 3/18, 54.26 | 445 |
| ff, low R and C, 1.71 V, 85 C | 39.68 to 149.50 | 53.0 | 2.99 | 10.98 | 231.7 | 0/18, 53.85 | 274 |
| ff, high R and C, 1.89 V, -40 C | 15.72 to 96.32 | 76.2 | 2.44 | 17.65 | 273.7 | 2/23, 53.89 | 461 |
| ss, low R and C, 1.71 V, 85 C | 41.48 to 117.38 | 39.3 | 3.11 | 9.22 | 216.8 | 0/16, 54.45 | 318 |
| ss, high R and C, 1.89 V, -40 C | 16.75 to 93.95 | 72.4 | 2.51 | 15.82 | 254.8 | 2/23, 54.24 | 417 |

Every run covers 53.0 to 54.6 MHz with bands whose settled tune voltage lies in 0.70 to 1.00 V, with at least 39% overlap. The block budget of 9 to 13 MHz/V and steps of at most 2.5% are met at typical. Away from typical the gain ranges from 9.2 to 17.7 MHz/V and the steps reach 3.1%. The pump trim absorbs the gain (codes 8 to 63 hold the loop for 5.6 to 44 MHz/V, taking code 32 at 11 MHz/V), and the overlap shows that the larger steps leave no gap in the window.

At typical the gain is at the top of its range (12.97 MHz/V in coarse range 1, against 11.4 MHz/V in coarse range 2 at the same frequency). Note that the power at typical depends on the band chosen. At coarse range 2, band 1 (53.9 MHz) it was 303.5 uW in an earlier run of the same circuit, over the 300 uW budget, against 245.4 uW at the band that the search keeps.

## Planted fault

`tests/faults/vco_bank_swap.patch` crosses the gates of the b2 and b3 bank switches in every stage. With it applied to a copy of the tree, the typical run gives band_overlap_pct = -107.7 (a gap between bands) and band_step_pct = 13.5, while the cover is unchanged (26.10 to 124.13 MHz).

## Simulation cost

Each bench run sweeps 264 points and takes 4.5 to 7.7 minutes of ngspice CPU time (7.1 minutes at typical). The vco and bias hold 88 transistors, of which 25 are bank switches. `frequencies(points, workdir)` in `sim/vco_sweep.py` serves the loop bench's calibration as well.
