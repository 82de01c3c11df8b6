# qdac: every cell drew its current from the rails

## What failed

The DAC of the first loop kept all 63 of its units running and steered the unused ones to a rail. The pfdcp testbench (schematic, typical) printed 68.9 uW for detector, pump and DAC together, which put the DAC at about 31 uW against its budget of 20 uW. Its 249 devices were also a quarter of the loop's.

## Cause

A source cell dumped its current into vss and a sink cell drew its current from vdd, so both arrays (32 and 31 units of 200 nA at pump code 32) drew from the supply at all times. The lines added 3.4 uA: the source and sink lines ran at 800 nA each, and the four cascode and steering references at 400 nA each.

## Fix

The source cells now dump into the sink cells through an inner node `mid`, so one current serves both arrays and the cells draw 35 units instead of 63. One extra sink unit balances the source array's two's-complement unit. Three surplus source units keep a diode (w=0.42, l=8) on, which holds `mid` at 0.84 to 0.91 V across the corners through the mismatch of the two arrays. A 1.8 pF capacitor holds `mid` while a full-scale window takes 32 units to `out`, which moves it by about 0.12 V. Because `mid` lies near `out`, a cell's steering node barely moves when the cell switches between the two.

The prescale now splits one pump unit into 32 NMOS units of 6.25 nA, so the source and sink lines carry one unit each (200 nA at code 32). The four references carry 200 nA through stacked diodes of twice the length, which keeps their voltages within 7 mV of the old ones. The code bits are no longer gated by `en`, because the lines are held off while `en` is low. The DAC has 237 devices.

A DC run of `qdac` beside `cp` (schematic, code 32, q = 0, window closed) gave the quiescent supply current below.

| Corner | qdac supply current | mid |
|---|---|---|
| typical | 9.23 uA (16.6 uW) | 0.873 V |
| slow | 9.01 uA (15.4 uW) | 0.909 V |
| fast | 9.33 uA (17.6 uW) | 0.842 V |

The pfdcp bench prints `qdac_power_uw` from a transient of the DAC on its own supply, at code 32 with the modulator's words at 2 MHz and `out` at the lock voltage, and `qdac_gain_error_pct` from the window charges of its sweep at code 32 (schematic, `signoff sim signoff/needlo.toml pfdcp`):

| Corner | qdac_power_uw | qdac_gain_error_pct | change at a quarter of the step (points) |
|---|---|---|---|
| typical | 16.8 | 3.26 | 0.01 |
| slow | 15.6 | 3.29 | 0.00 |
| fast | 17.9 | 3.52 | 0.01 |

The worst code at every corner is q = +31 or -32, and every error is negative (the DAC's charge is 2 to 3.5% short of Icp Tvco / 16). With the window held open in DC the unit is 196 nA at typical, 1% above Icp / 32, so the shortfall comes from the steering's edges. The power row holds at typical only, where the budget is set.
