# qdac: what the drawn DAC's lines cost over full-scale windows

The DAC's unit cells run all the time and are steered between `out` and the dump node `mid`. The steering gates swing between a rail and ground, `vgn` for the sinks and `vgp` for the sources, and each rail is a 200 nA diode with 800 fF of MIM. The units' gates sit on one line for each polarity (`vbn`, `vbpq`), and the prescale that sets the code is a pair of lines of its own (`vbs`, `ra`). On the extracted block every one of these nets moves when a full-scale window opens and closes. The pfdcp testbench probes them at every corner, and the development runs below put a charge on each.

## The probe

The probe is a run of the pfdcp testbench's own, on the netlist that signoff gives (the extraction of pfdcp), with its cycles a reference period apart:

| Cycles | Reference edge | Word |
|---|---|---|
| 3 settled | where up and dn rise together | 0 |
| 1 memory | one clock period (18.5 ns) earlier | +16 |
| 2 settled, then 3 windows | where up and dn rise together | 0, then +31 |
| 1 memory | one clock period earlier | +16 |
| 2 settled, then 3 windows | where up and dn rise together | 0, then -32 |
| 1 memory | one clock period earlier | +16 |

A memory cycle's up pulse lasts one VCO period and carries Icp·Tclk (115 fC at typical), which word +16 cancels in the same cycle. Every window edge and the edges of the memory cycles' pulses are held at the bench's 10 ps step. The figures are these:

| Figure | Meaning |
|---|---|
| `probe_W_charge_fc` | charge of window W into the filter, less the settled cycles' mean window charge (W is `qp31_1` to `qp31_3` and `qm32_1` to `qm32_3`) |
| `probe_L_before_W_v` | mean of line L over the 2 ns that end 2 ns before window W opens |
| `probe_L_move_W_mv` | departure of L from that level that is largest in magnitude, with its sign, from 2 ns before W opens to 6 ns after it closes (the span of the window's charge) |
| `probe_sink_..._na`, `probe_source_..._na`, `..._pct` | drain current of the bit-0 sink unit (gate `vbn`, drain `ys0`) and of the bit-0 source unit (gate `vbpq`, drain `yp0`) before W (`before`), its mean while W is open (`inside`), and the change (`change`) |
| `probe_memory_M_fc` | charge of the whole memory cycle, pulse and window, after settled cycles (`settled`) and after the windows of each sign (`qp31`, `qm32`) |
| `qdac_memory_pct` | largest difference of the two memory cycles after full-scale windows from the one after settled cycles, in percent of Icp·Tclk |

The gate lines respond to a window's closing edge more slowly than the span allows for. At typical `vbn` reaches -15.8 mV 9 ns after the first +31 window closes, against -13.9 mV inside the span, and the rails and `mid` have moved fully by then.

The units are found in the netlist by their drain and gate nets, and their drain currents are saved from the kit devices. Before the transient the bench checks at the operating point that each saved current equals the current of a copy of the device whose four terminals follow the unit's nets (196.4 nA for the sink and 196.1 nA for the source at typical, equal to five digits).

## Results

Full scale is 222.8 fC at q = +31 and 230.0 fC at q = -32 at typical (Icp·Tclk/16 a code, with Icp = 6.21 uA). The budgets of the drawn block (LO synthesizer architecture, Layout and flow) are 0.25 mV for the unit gate and prescale lines in a window, 30 mV of droop for the steering rails with recovery within 5 mV before the next window, and 2% for the memory.

The pfdcp testbench printed the following (`signoff sim signoff/needlo.toml pfdcp`, one run at each corner). Charges are into the filter, so the sinking +31 windows read negative.

| Figure | typical | slow | fast |
|---|---|---|---|
| Full scale at +31 and -32 (fC) | 222.8, 230.0 | 218.0, 225.0 | 224.6, 231.9 |
| +31 windows (fC) | -179.3, -120.7, -38.8 | -179.3, -145.1, -81.5 | -172.8, -82.6, -10.3 |
| -32 windows (fC) | 186.1, 17.6, 0.1 | 196.6, 38.0, 0.5 | 153.7, 2.8, 0.3 |
| `vgn` before the +31 windows (V) | 0.885, 0.707, 0.587 | 0.924, 0.758, 0.645 | 0.855, 0.672, 0.549 |
| `vgp` before the -32 windows (V) | 0.669, 0.904, 1.056 | 0.579, 0.795, 0.941 | 0.729, 0.985, 1.154 |
| Largest move of `vgn` (+31) and `vgp` (-32) (mV) | -247, +214 | -221, +178 | -265, +255 |
| Largest move of `vbn` (+31) and `vbpq` (-32) (mV) | -22.2, +25.5 | -19.0, +30.0 | -19.3, +18.5 |
| Largest move of `vbs` and `ra` (mV) | +3.8, -9.4 | +4.2, -9.1 | +3.5, -9.7 |
| `mid` before the windows (V) | 0.07 to 1.35 | 0.50 to 1.25 | 0.00 to 1.37 |
| Sink unit change in the +31 windows (%) | -9.5, -33.9, -65.7 | -7.8, -21.7, -46.0 | -13.0, -52.8, -84.9 |
| Source unit change in the -32 windows (%) | -6.9, -42.4, -71.0 | -4.5, -29.0, -60.0 | -16.2, -65.9, -88.3 |
| Memory cycles: settled, after +31, after -32 (fC) | 2.8, 95.9, -31.8 | 2.3, 75.0, -8.7 | 4.0, 104.0, -44.3 |
| `qdac_memory_pct` | 80.9 | 64.6 | 86.2 |

At every corner the first window of each sign is 13 to 34% short of full scale, and the next two lose most of what is left, while the steering rails do not recover in the 463 ns between windows. At typical `vgn` falls by 247 mV in a +31 window and `vgp` rises by 214 mV in a -32 window, against the 30 mV budget, and each rail stands further from its settled level before each window than before the last. The fast corner is the worst and the slow corner the least bad. Inside the third window the sink unit carries 43 nA at typical and the source unit 24 nA, against 196 nA when settled. At typical `mid` drifts to 1.35 V over the +31 windows and to 0.07 V over the -32 windows. The memory cycles show the same history: a cycle that should carry the same charge after any words reads 93 fC more after the +31 windows and 35 fC less after the -32 windows.

The same probe on the schematic netlists of `analog/` with their wire estimates (a development run at typical, outside signoff) read 216.6, 215.5 and 214.8 fC at +31 and 223.9, 223.5 and 223.4 fC at -32. There `vgn` moved by 43 mV and `vgp` by 52 mV in a window, `vbn` by 2 mV, and the memory was 0.86%.

## What each line costs

Each line was held in turn at its level after the settled cycles by an ideal voltage source added to the probe's deck in the testbench, connected to the block's net, and the probe's cycles were run again (development runs at typical on the extraction of this revision, with nothing in the block changed). The table gives the window charges and the memory against the run with nothing held.

| Held | +31, fC | -32, fC | Memory (% of Icp·Tclk) |
|---|---|---|---|
| nothing | 179.4, 120.8, 38.9 | 186.0, 17.6, 0.1 | 80.8 |
| `vgn` and `vgp` | 212.9, 211.8, 211.4 | 216.4, 216.1, 215.7 | 0.38 |
| `vgn` | 213.3, 212.1, 211.7 | 182.3, 177.4, 115.2 | 8.0 |
| `vgp` | 179.8, 120.2, 36.9 | 235.5, 222.5, 218.2 | 81.2 |
| `vbn` | 194.0, 138.5, 39.8 | 186.2, 18.1, 0.2 | 83.8 |
| `vbpq` | 180.0, 122.1, 39.1 | 194.6, 19.1, 0.3 | 80.7 |
| `mid` | 178.4, 120.8, 36.6 | 180.0, 13.5, 0.2 | 81.6 |
| `vbs` | 179.2, 121.0, 38.9 | 185.8, 17.6, 0.0 | 81.0 |
| `ra` | 179.3, 119.5, 38.6 | 187.8, 17.6, 0.1 | 80.8 |
| all seven | 212.9, 212.9, 212.9 | 217.4, 217.4, 217.3 | 0.43 |

The steering rails hold the whole collapse and the whole memory. With `vgn` and `vgp` held, the three windows of each sign read within 1.5 fC of each other and the memory falls to 0.38%, inside its budget. Against the level before each window the +31 windows lost 0.33 fC per mV of `vgn` between the first and second windows and 0.68 fC per mV between the second and third.

The unit gate lines come next. Holding `vbn` gave back 14.6 and 17.7 fC in the first two +31 windows, and holding `vbpq` 8.6 fC in the first -32 window. The unit currents give the same account. With `vbn` held the sink unit's change in the first +31 window went from -9.5% to -2.3%, while in the run with nothing held `vbn` had moved by -3.9 mV on average inside the window (from the run's waveforms), which is 1.8% per mV. With `vbpq` held the source unit's change in the first -32 window went from -6.9% to -0.8% for a mean move of +3.7 mV, which is 1.6% per mV. In the later windows the gate counts for less (1.0 and 0.7% per mV). The rest of each unit's change comes through its drain, the only terminal left free with the gate held, and the drain's level follows the steering rail through the steering device.

Holding `mid`, `vbs` or `ra` gave back nothing. Each moved a window by 6 fC at most, with either sign. `mid`'s drift follows the rails: with `vgn` and `vgp` held it stood between 0.79 and 0.94 V before every window, and it is not a cause of the shortfall at these words.

With all seven lines held every full-scale window still read 4.4% (+31) and 5.5% (-32) below full scale. This remainder is not lost by the DAC. A run with all lines held that also wrote the currents of the out-side steering devices found that they delivered 228.6 fC at +31 and 233.2 fC at -32 inside the window's span, 2.6% and 1.4% above full scale, while the meter between `out` and the filter read 212.9 and 217.4 fC. During the window `out` fell by 171 mV (rose by 177 mV at -32) across the filter's zero resistor, and in the middle of the window the devices carried 6086 nA against 5626 nA through the meter, at 4.8 mV/ns on `out`, which makes 96 fF on `out` (74 fF of it extracted wire). That capacitance holds about 16 fC when the span ends, and 12 to 14 fC of it passed through the meter later in the same cycle as `out` recovered. In the loop `out` is the filter's node, so the DAC's charge reaches the filter in full. Every window charge of this bench, the gain row's included, reads about 7% low for this reason at typical, since `out` swings with the window's charge.

## Causes, ranked

By the charge that each costs in the first three full-scale windows of each sign at typical:

1. The steering rails `vgn` and `vgp`: 34, 91 and 173 fC at +31 and 30, 199 and 216 fC at -32 (both held), and all of the block's memory (81% against 0.4% with the rails held).
2. The unit gate lines `vbn` and `vbpq`: up to 18 fC at +31 and 9 fC at -32, at 1.6 to 1.8% of a unit's current per mV in the first window of each sign.
3. `mid`, `vbs` and `ra`: no measurable cost.

The shortfall that remains with every line held, about 16 fC at full scale, is charge left on `out`'s own capacitance when the window's span ends, which the bench does not count and the loop does. The bench now counts every charge to the end of its cycle (the note on the bench's charge span), so the figures of the CI runs read higher than those above; the runs in this note ended each window's charge with the window.

## Step and CPU time

The probe's run was repeated at a quarter of the step (2.5 ps) at typical as the testbench's `probe` mode (`signoff sim signoff/needlo.toml pfdcp_probe --corner typical`):

| Figure | 10 ps | 2.5 ps |
|---|---|---|
| +31 windows, fC | -179.27, -120.71, -38.85 | -179.49, -121.06, -38.88 |
| -32 windows, fC | 186.11, 17.58, 0.08 | 186.10, 15.35, 0.06 |
| memory cycles (settled, after +31, after -32), fC | 2.84, 95.87, -31.77 | 2.79, 96.71, -31.98 |
| `qdac_memory_pct` | 80.89 | 81.66 |

Every window charge agrees within 0.4 fC except the second -32 window, which moved by 2.2 fC (1% of full scale, 13% of its own small value), and the memory within 0.8 points. In the second -32 window the source unit loses 42% of its current while the window is open, faster than in any other, and that window's charge is known to about 2 fC.

The probe cost 167, 159 and 206 CPU s at typical, slow and fast in the runs above (`probe_cpu_s`), of which the check at the operating point takes 2 s, and the whole testbench 999, 1054 and 1139 CPU s. Most of it is the 16 reference cycles themselves: a settled cycle takes about 1330 time points, half of them at the clock's edges, against 1640 for a window cycle and 3000 for a memory cycle.
