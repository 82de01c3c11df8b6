# vco

The vco is a ring of five current-starved inverters. Each stage has an lvt PMOS starve source and an NMOS starve source (five times their references), switching devices of 4/0.35 (lvt PMOS) and 2/0.3 (NMOS), a fixed MIM load and a 5-bit bank of switched MIM capacitors. Stage 0 is a NAND with `en`.

## Starving current

The bias sinks `ib_vco` (4.0 uA) from an lvt PMOS diode on `ib`, seven units of 4/8. Its gate line reaches the coarse mirrors through a low-pass filter of 8000 um of `res_high_po_0p35` (7.4 Mohm) and an 80 x 80 um MIM capacitor (12.8 pF) to vdd, which with the mirrors' gates puts its pole at 1.26 kHz in an AC run at typical. The bias's own flicker noise, which the vco used to copy into every starve source, is therefore cut well inside the loop's bandwidth, where the loop cannot take it out (see Noise). The coarse mirrors are 16 units into `nref` and 8 more switched in by c0, so `nref` carries 16/7 of `ib`.

The tune transconductor, an lvt NMOS (2/1) with 560 um of `res_high_po_0p35` in its source, sinks its current (0.37 and 0.78 uA at 0.70 and 1.00 V at typical) from a diode of its own, sixteen lvt PMOS units of 1/1. Mirrors of 26 and 13 units add 26/16 of it into `nref` beside the fixed part, with the same c0 switching, so the tune path never passes through the filter. In an AC run from `vtune` to the starve lines at the model's operating point, the tune path lags by 1.3 degrees at 100 kHz and 13 degrees at 1 MHz (0.4 and 3.9 degrees with the earlier shared diode).

Two mirror stages then scale the sum by the coarse range: c0 adds half again (x1.5) into the NMOS diode `nref`, and c1 adds 1.25 times again (x2.25) into the PMOS diode `pstarve`. `nstarve` is a copy of `pstarve` for the NMOS side. Because the tuning part is scaled with the fixed part, the gain as a share of frequency is about the same in every coarse range and band.

| c1 c0 | Starving current (relative to coarse code 0) |
|---|---|
| 0 0 | 1 |
| 0 1 | 1.5 |
| 1 0 | 2.25 |
| 1 1 | 3.375 |

The ring's frequency rises as about the 0.8th power of the starving current, so the coarse codes step the frequency by about 1.35 each, 2.55:1 over the four codes at typical.

## Noise

The references of the starve lines are long, for low flicker noise: the `nref` diode and its mirrors are units of 3/8, and `xmps`, `xmpn` (4/2) and `xmns` (3/3) are twice and three times the length of the ring's starve sources (2/1 and 1/1) at the same W/L. The ring's own starve sources stay short. Larger ring devices were tried, and their gate charge kicked the lines at enable with a settling time of several cycles, so the frequency of the first cycles read 3% high. With short ring devices and long references the mirror ratio depends a little on the process, which the coarse range and the band search take up.

Because the filter's time constant is about 140 us, a PMOS switch (1/0.15) shorts its resistor from the rising edge of `en` until a delay of 6000 um of `res_high_po_0p35` and a 2.6 pF MIM plate crosses the threshold of a long inverter. The bias's 4 uA slews the filter capacitor at only about 0.25 V/us, so the window is long: 7.9, 10.5 and 5.7 us at typical, slow and fast, and in each the filtered line is within 0.12 mV of `ib` before the logic's bias wait of 10 us ends. A window that outlasts the bias wait costs only noise during the search. With `en` low the switch is off.

The model bench puts the LO jitter at 362.8 ps at typical, of which the starve lines give 266.6 ps and the ring's stages 208.9 ps, and at 337.7 and 496.8 ps at slow and fast (`signoff sim signoff/needlo.toml model --corner NAME`, schematic).

## Band bank

Every stage node carries `cap_mim_m3_1` capacitors of 1, 2, 4, 8 and 16 units, where one unit is a 1 x 1 um plate (2.65 fF), each switched to vdd by a PMOS. A capacitor is connected while its bit is low, so a higher band code gives a higher frequency, as the coarse code does. The fixed load of each node is a 6.05 x 6.05 um MIM capacitor (77 fF), which with the device and wire capacitance makes about 40 units. The bank therefore spans 1.76:1 and every step is at most about 2.5% at typical.

MIM capacitors were chosen over MOS capacitors because the ring nodes swing from rail to rail. A MOS capacitor changes its value along that swing, and with it the step of each bit, while the MIM plates stay linear and keep the binary ratios. The unit is the smallest plate of 1 um width, and the fixed load is sized from it.

## Enable and output

With `en` low, a PMOS holds `n0` high and an NMOS in the stage-0 stack is open, so the ring rests with `n0`, `n2`, `n4` high and `n1`, `n3` low, and `out` is low. No ring current flows in that state, but the reference chain keeps running while the bias is on (57 uA from the supply at typical and coarse 1, with the bias and its other clients, against 50 uA before the starve references were redesigned), so the bias's own `en` must be low to turn the vco off. The ring starts on the rising edge of `en`. In a deck of the bench's circuit at coarse 1, band 18, the second and third periods together are 0.4% longer than the settled ones.

The level restorer takes `n2` and `n3`, which are nearly complementary, through two inverters (1 um PMOS, 0.5 um NMOS) tied by a weak latch of 0.42/0.5 devices. The `n2` side drives `out` through two inverters (the last with 3 um PMOS and 1.5 um NMOS), and the `n3` side drives a dummy inverter that balances the latch. `out` is full swing with 10 to 90% edges of about 0.17 ns (rise) and 0.12 ns (fall) into its load, and its duty cycle was 44.5% at typical on the circuit before the starve references were redesigned (not measured since).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| en | logic input | high to run; four gates (three 0.42/0.15 and one 2/0.15) and 6000 um of `res_high_po_0p35` into 2.6 pF, which draws up to 0.32 uA for some microseconds after each edge |
| vtune | analog input | gate of the tune transconductor (lvt NMOS 2/1, about 20 fF), no DC load |
| ib | sunk current | drain and gate of an lvt PMOS diode (seven 4/8 units) to vdd, for `ib_vco` |
| c0, c1 | logic input | coarse range, one NMOS gate each (2/0.15 for c0, 0.42/0.15 for c1) |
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

Schematic (transistors), from `benches/vco.py` in the run of `.ci/run` on revision c53f271. CPU time is the ngspice time of the whole bench, from an earlier `signoff sim` run of the same circuit.

| Corner | cover (MHz) | overlap (%) | step (%) | KVCO (MHz/V) | power (uW) | lock (coarse/band, MHz) | CPU (s) |
|---|---|---|---|---|---|---|---|
| typical (tt, 1.80 V, 27 C) | 27.05 to 130.27 | 66.1 | 2.34 | 11.50 | 259.0 | 1/18, 53.83 | 118 |
| slow (ss, high R and C, 1.71 V, 85 C) | 22.27 to 85.41 | 27.9 | 2.71 | 9.39 | 217.5 | 1/28, 54.00 | 96 |
| fast (ff, low R and C, 1.89 V, -40 C) | 31.78 to 169.42 | 70.4 | 2.68 | 14.55 | 228.7 | 0/28, 53.80 | 130 |

The crossings were run on the circuit before the starve references were redesigned for flicker noise and have not been run on this one.

Every CI corner covers 53.0 to 54.6 MHz with at least 27% overlap. The block budget of 9 to 13 MHz/V and steps of at most 2.5% are met at typical. At slow and fast the gain is 9.4 and 14.6 MHz/V and the steps reach 2.7%. The pump trim absorbs the gain (codes 8 to 63 hold the loop for 5.6 to 44 MHz/V, taking code 32 at 11 MHz/V), and the overlap shows that the larger steps leave no gap in the window. The power is measured at the band that the search keeps. It was not measured at coarse range 2, where the earlier circuit drew 303.5 uW at band 1.

## Planted fault

`tests/faults/vco_bank_swap.patch` crosses the gates of the b2 and b3 bank switches in every stage. Applied to a copy of the tree with this circuit, the typical run gave band_overlap_pct = -140.9 (a gap between bands) while the cover was unchanged, and signoff's fault check in the run on revision c53f271 caught it.

## Simulation cost

Each bench run sweeps 264 points and took 96 to 130 s of ngspice CPU time on this machine (118 s at typical). The vco and bias hold 98 transistors, of which 25 are bank switches. `frequencies(points, workdir)` in `sim/vco_sweep.py` serves the loop bench's calibration as well.
