# Pump's sink side silent after enable or a code change

## What failed

The first ten-cycle run at typical started from enable and wrote the pump code 100 ns after the first reference edge. Every early feedback edge then gave no charge, while every late one gave the full up current (5.1 uA at code 27). The loop could only pump up, and the phase error ran from +9.2 ns through zero to -13.2 ns over the ten cycles.

The pfdcp cell alone at typical (bias running, output held at 0.9 V, a 24 ns down pulse every 500 ns) then gave no sink charge for about 0.85 us after the pump code stepped from 0 to 27, and for about 1.35 us after `en` rose.

## Cause

`en` and the code switched the gates of the pump's units. A unit that was off had its gate at vdd (sources) or vss (sinks), and switching it on dumped that gate charge onto the mirror lines, which only their own small currents restore. The nmos copy also could not start by itself. Its cascode `xmpcc` takes its gate from `vcp`, whose reference `xmcpn` took its gate from `vbn`, the line that the copy feeds. While `en` was low `vbn` was held at vss, so `vcp` sat near vdd and the copy gave no current to raise `vbn`.

A development deck of the pfdcp cell alone, not kept in the tree, showed both faults on the old circuit. It runs the schematic with the bias enabled, holds `out` at 0.9 V with a source, and drives `ref` and `div` through kit inverters, so that the detector gives down and up pulses of 24 ns in turn every 500 ns at code 27. `en` or the code moves 102 ns before the first pulse, and the largest step is 0.2 ns. At typical:

| Event | Lines | Charge of the pulses |
|---|---|---|
| `en` rises | `vcp` stays at 1.30 V, and `vbn` creeps up from 0.006 V to 0.09 V over 3.5 us (0.595 V when running) | no sink charge up to 3.1 us, no source charge up to 1.6 us |
| code 0 to 27 | the source line `vbp` jumps from 0.79 to 1.38 V and takes about 400 ns to return, `vbn` drops from 0.595 to 0.23 V and returns only after `vbp` | no charge on either side at 0.1 us, both within 3% at 0.6 us |
| code 27 to 40 | as above | no charge on either side at 0.1 us, source 93% and the reset-width sink pulse 87% at 0.6 us |

## Fix

The units' gates now stay on their lines (`ib` for the sources, `vbn` for the sinks), and each binary group is switched at its drain onto the bus `yp` or `yn`. `en` gates the code bits only, so the line switches and the devices that held the lines off are gone. The switches' widths double with the weight above the smallest bits. With every bit on they drop at most 9.2 mV (sources) and 4.1 mV (sinks) at typical, and 12.6 and 6.7 mV at slow, where the arrays keep at least 0.2 V. `xmcpn` is now a copy of `xmcn` with its gate on `vcn`, so `vcp` no longer waits for `vbn`.

With the off units' drains off the buses, the steering edges gave short pulses more charge (at code 32 and typical, 13.09 fC against 11.87 fC for the up pulse of a down cycle). The detector's zero of net charge moved from 370 to 242 ps at typical, outside the pfdcp bench's sweep, and the bench stopped. MIM capacitors `xcyp` (71 fF) and `xcyn` (27 fF) stand in for the drains that code 32 leaves off, and the short pulses at code 32 then carry within 0.2 fC of their old charge.

While `en` is low and the bias runs, the copy and the four cascode references still draw their 2.6 uA. In the synth `en` also switches the bias off, so nothing flows when the block is disabled.

## Results

Charge of each pulse in the same deck with the new circuit (schematic), as a share of the settled pulse 3 us later. A cycle before the event clears whatever state the detector starts in, which at fast is a down pulse from the start.

| Event | Corner | Down pulse at 0.10 us | Up pulse at 0.10 us (reset width) | Up pulse at 0.60 us | Down pulse at 1.10 us | Settled down, up (fC) |
|---|---|---|---|---|---|---|
| `en` rises | typical | 97.6% | 96.2% | 100.0% | 100.0% | 133.6, 137.4 |
| `en` rises | slow | 100.2% | 97.3% | 99.9% | 100.0% | 134.1, 139.8 |
| `en` rises | fast | 94.4% | 95.5% | 100.0% | 100.1% | 129.7, 134.0 |
| code 0 to 27 | typical | 112.7% | 107.7% | 100.0% | 100.0% | 133.6, 137.4 |
| code 0 to 27 | slow | 113.9% | 107.9% | 100.1% | 100.0% | 134.1, 139.8 |
| code 0 to 27 | fast | 111.6% | 106.8% | 100.0% | 100.0% | 129.7, 134.0 |
| code 27 to 40 | typical | 105.6% | 103.0% | 100.0% | 100.0% | 196.2, 204.3 |
| code 27 to 40 | slow | 106.1% | 103.1% | 100.0% | 100.0% | 197.7, 208.0 |
| code 27 to 40 | fast | 105.2% | 102.8% | 100.0% | 100.0% | 188.8, 199.0 |

Both sides deliver charge in the first reference cycle after either event, and every pulse from the second cycle on is within 0.3% of its settled charge. The first pair of pulses carries 94 to 100% of its charge after `en` rises. After a code step it still carries 3 to 14% too much, because the drains of the units switched on pull `vbn` up by about 25 mV and `ib` down by about 19 mV (0 to 27 at typical), and both decay with a time constant of about 100 ns. A rerun of the code step from 0 to 27 at typical with a largest step of 0.05 ns gave every 24 ns pulse within 0.2% and every reset-width pulse within 2.0% of the run at 0.2 ns, with the same shares of the settled charge.

With the bias enabled at the same moment as the pump, as in the synth, the sink gives its full charge from 2.1 us at typical, and every pulse is within 1% of its settled charge from 3.1 us. That is well inside the 20 reference cycles that the sequencer waits for the bias.

The pfdcp bench (`signoff sim signoff/needlo.toml pfdcp --corner NAME`, schematic) before and after the change:

| Figure | typical | slow | fast |
|---|---|---|---|
| pd_gain_pct | 93.1, 91.7 | 94.9, 93.8 | 92.5, 90.9 |
| pd_gain_step_change_pct | 0.004, 0.020 | 0.33, 0.35 | 0.089, 0.073 |
| pd_monotonic | 1, 1 | 1, 1 | 1, 1 |
| pd_zero_ps | 370, 376 | 419, 440 | 306, 298 |
| qdac_gain_error_pct | 3.26, 3.18 | 3.29, 3.21 | 3.52, 3.43 |
| qdac_power_uw | 16.82, 16.82 | 15.59, 15.59 | 17.86, 17.86 |
| ref_spur_dbc | -59.94, -59.90 | -61.77, -61.90 | -58.75, -58.68 |
| cp_mismatch_pct | 0.46, 0.55 | -0.22, 0.26 | 0.96, 1.06 |
| icp_ua | 6.215, 6.211 | 6.080, 6.076 | 6.266, 6.260 |
| power_uw of pfd, cp and qdac | 63.77, 63.74 | 58.75, 58.75 | 67.87, 67.81 |

The devices in pfd, cp and qdac fell from 528 to 500.
