# Pump's sink side silent after enable or a code change

## What failed

The first ten-cycle run at typical started from enable and wrote the pump code 100 ns after the first reference edge. Every early feedback edge then gave no charge, while every late one gave the full up current (5.1 uA at code 27). The loop could only pump up, and the phase error ran from +9.2 ns through zero to -13.2 ns over the ten cycles.

## Cause

Three runs of the pfdcp cell alone at typical (1 uA sunk from `ib`, output held at 0.9 V, a 24 ns down pulse every 500 ns) gave:

| Start | DAC word | Charge in each 100 ns around the pulse |
|---|---|---|
| en and code 27 high at the operating point | 16 | -107 fC |
| code stepped from 0 to 27 at 150 ns | 0 | 0 fC up to 0.85 us |
| en stepped high at 10 ns, code 27 throughout | 0 | 0 fC up to 1.35 us, -0.26 fC at 1.75 us |

The sink side of cp does not start within microseconds of `en` or of a code change, while the source side does. The cause inside cp has not been traced.

## Fix

Open. The loop bench starts every block enabled at its operating point, which sidesteps the fault but does not cure it. The sequencer writes the pump code after the trim and enables the blocks after reset, so the sink must settle within a few reference cycles of both.
