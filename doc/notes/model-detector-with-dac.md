# Model: the detector's curve held the drawn DAC's collapse

## Failure
On the extracted pfdcp the model read a detector gain of 120 to 129% at lock, a bandwidth of 106 to 121 kHz, 1073 ps of jitter at typical (1032 ps of it the modulator's), FSK errors of 10 to 16% and a lock time of 488.5 us, while the pfdcp bench read the same block's gain near zero phase as 79.1% and the model bench as 88.6% (CI run of revision d5a1dc0).

## Cause
The model measured its detector curve in one sweep from -30 to +30 ns with the DAC set in each cycle to the word that cancels the cycle's offset, and took the DAC out as its dc current times the window. In the CI run of revision d5a1dc0 at typical the net charge was -18 fC at -29.6 ns and +120 fC at +30.4 ns (words 9, 17 and 26 in a row), where full cancellation gives about zero. That is the DAC's window charge falling short after windows of one sign, which the probe of the extracted DAC shows as well (the note on the DAC's line probe). The curve held the shortfall as a static, order-dependent detector nonlinearity, which read as a high gain at lock and folded the modulator's noise into the loop's band. The model bench also fitted its small-phase slope around the point where up and dn rise together, 615 ps from the extraction's zero net charge, after the sweep's negative side.

## Fix
The detector's curve is swept with the DAC word zero in every cycle: first the pfdcp bench's own sweep near zero phase (`centred_sweep` in `benches/pfdcp.py`), then the longer offsets to +-30 ns. Its small-phase gain is the slope within 200 ps of zero net charge over the mean pump current, as the pfdcp bench takes it. The DAC's window charge is measured per word (+-1, +-4, +-8, +-16, +31 and -32) in a run of its own on the same extraction, each window after a settled cycle with the word zero (`dac_windows`), and the model turns each word's charge into a current over the measured window. The pfdcp bench's gain row takes its four codes from the same run. The curve's builder sorts its points, so the order of the sweep does not matter (`tests/test_model.py`).

Development runs at typical (`signoff sim`, the extracted block of revision d5a1dc0, the code of revision 7efb434 and later):

| Figure | Before | After |
|---|---|---|
| detector gain near zero phase, model bench (%) | 88.6 | 79.07 |
| detector gain near zero phase, pfdcp bench (%) | 79.1 | 79.07 |
| detector gain at lock, worst channel (%) | 119.8 | 92.6 |
| bandwidth, worst channel (kHz) | 113.9 | 84.0 |
| lock time (us) | 488.5 | 411.0 |
| jitter (ps rms), modulator's part | 1073, 1032 | 418, 232 |
| FSK deviation error, worst bit (%) | 13.4 | 2.25 |

The model's DAC charges at +16, -16, +31 and -32 (-101.40, 94.01, -183.12, 182.64 fC) are the pfdcp bench's, since both come from the same deck.

## What the drawing costs, detector against DAC
`make model-split` (bench `model_split`) runs the model with the detector and the DAC each from the extraction or from pfdcp's schematic with its wire estimates, the rest of the plant from the extraction. At typical (same development runs):

| Detector, DAC | jitter (ps), modulator's part | lock time (us) | FSK error (%) | bandwidth (kHz) |
|---|---|---|---|---|
| extracted, extracted | 418, 232 | 411.0 | 2.25 | 84.0 |
| extracted, schematic | 374, 137 | 257.5 | 1.81 | 84.0 |
| schematic, extracted | 423, 253 | 441.0 | 2.49 | 87.1 |
| schematic, schematic | 363, 130 | 257.5 | 1.55 | 87.0 |

At fast (the same bench after the fix of the sweep's held step past 10 us, the note on the step envelope):

| Detector, DAC | jitter (ps), modulator's part | lock time (us) | FSK error (%) | bandwidth (kHz) |
|---|---|---|---|---|
| extracted, extracted | 561, 364 | 488.5, two channels unlocked | 3.29 | 79.6 |
| extracted, schematic | 464, 146 | 248.5 | 1.75 | 80.0 |
| schematic, extracted | 605, 388 | 488.5 | 4.01 | 85.6 |
| schematic, schematic | 487, 149 | 250.5 | 1.51 | 89.0 |

The DAC carries the damage. On the schematic its window charge is 2 to 3% short of Icp Tvco / 16 a code (-216.9 fC at +31), on the extraction 12 to 21% (-183.1 fC), and the uncancelled part of the modulator's error is what holds two channels' lock detector past 400 us. The extracted detector only lowers the bandwidth by its lower gain near zero phase (79.1% against 88.3%).
