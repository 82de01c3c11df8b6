# Model: the detector's curve held the drawn DAC's collapse

## Failure
On the extracted pfdcp the model read a detector gain of 120 to 129% at lock, a bandwidth of 106 to 121 kHz, 1073 ps of jitter at typical (1032 ps of it the modulator's), FSK errors of 10 to 16% and a lock time of 488.5 us, while the pfdcp bench read the same block's gain near zero phase as 79.1% and the model bench as 88.6% (CI run of revision d5a1dc0).

## Cause
The model measured its detector curve in one sweep from -30 to +30 ns with the DAC set in each cycle to the word that cancels the cycle's offset, and took the DAC out as its dc current times the window. In the CI run of revision d5a1dc0 at typical the net charge was -18 fC at -29.6 ns and +120 fC at +30.4 ns (words 9, 17 and 26 in a row), where full cancellation gives about zero. That is the DAC's window charge falling short after windows of one sign, which the probe of the extracted DAC shows as well (the note on the DAC's line probe). The curve held the shortfall as a static, order-dependent detector nonlinearity, which read as a high gain at lock and folded the modulator's noise into the loop's band. The model bench also fitted its small-phase slope around the point where up and dn rise together, 615 ps from the extraction's zero net charge, after the sweep's negative side.

## Fix
The detector's curve is swept with the DAC word zero in every cycle: the pfdcp bench's own sweep near zero phase (`centred_sweep` in `benches/pfdcp.py`), whose run the two benches share, and the longer offsets to +-30 ns in a run of their own after a settled cycle at the sweep's centre (`far_sweep` in `model/params.py`). Until revision c7f9a7d the longer offsets followed the near sweep's last cycle in the same run; at typical that moved the jitter from 425 to 417 ps and the FSK error from 2.12 to 2.13% (development runs of the model bench before and after). Its small-phase gain is the slope within 200 ps of zero net charge over the mean pump current, as the pfdcp bench takes it. The DAC's window charge is measured per word (+-1, +-4, +-8, +-16, +31 and -32) in a run of its own on the same extraction, each window after a settled cycle with the word zero (`dac_windows`), and the model turns each word's charge into a current over the measured window. The pfdcp bench's gain row takes its four codes from the same run. The curve's builder sorts its points, so the order of the sweep does not matter (`tests/test_model.py`).

Development runs at typical (`signoff sim`, the extracted block of revision d5a1dc0): "Before" with the code of d5a1dc0, "After" with the code of revision 7efb434, whose charges still ended with the window, and "Whole cycles" with each charge counted to the end of its cycle (the note on the pfdcp bench's charge span), as in the CI run of revision a815d25:

| Figure | Before | After | Whole cycles |
|---|---|---|---|
| detector gain near zero phase, model bench (%) | 88.6 | 79.07 | 85.17 |
| detector gain near zero phase, pfdcp bench (%) | 79.1 | 79.07 | 85.17 |
| detector gain at lock, worst channel (%) | 119.8 | 92.6 | 94.4 |
| bandwidth, worst channel (kHz) | 113.9 | 84.0 | 85.6 |
| lock time (us) | 488.5 | 411.0 | 411.0 |
| jitter (ps rms), modulator's part | 1073, 1032 | 418, 232 | 425, 235 |
| FSK deviation error, worst bit (%) | 13.4 | 2.25 | 2.12 |

The model's DAC charges at +16, -16, +31 and -32 (-106.75, 98.41, -191.46, 190.81 fC on whole cycles) are the pfdcp bench's, since both come from the same deck.

## What the drawing costs, detector against DAC
`make model-split` (bench `model_split`) runs the model with the detector and the DAC each from the extraction or from pfdcp's schematic with its wire estimates, the rest of the plant from the extraction. Development runs of revision 5b6a259 (`signoff sim signoff/needlo.toml model_split`, charges on whole cycles):

| Detector, DAC | Corner | jitter (ps), modulator's part | lock time (us) | FSK error (%) | bandwidth (kHz) |
|---|---|---|---|---|---|
| extracted, extracted | typical | 425, 235 | 411.0 | 2.12 | 85.6 |
| extracted, schematic | typical | 379, 135 | 257.5 | 1.75 | 85.5 |
| schematic, extracted | typical | 423, 240 | 391.5 | 2.28 | 87.6 |
| schematic, schematic | typical | 370, 125 | 257.5 | 1.48 | 87.5 |
| extracted, extracted | fast | 574, 370 | 488.5, two channels unlocked | 3.76 | 82.0 |
| extracted, schematic | fast | 470, 138 | 248.5 | 1.79 | 82.3 |
| schematic, extracted | fast | 596, 370 | 488.5 | 3.44 | 86.6 |
| schematic, schematic | fast | 489, 143 | 250.5 | 1.46 | 88.9 |

The same split before the charge-span fix, at typical, read 418, 374, 423 and 363 ps, lock times of 411.0, 257.5, 441.0 and 257.5 us and FSK errors of 2.25, 1.81, 2.49 and 1.55%, in the order above.

The DAC carries the damage. On the schematic its window charge is -220.7 fC at +31 and 227.7 at -32 at typical, on the extraction -191.5 and 190.8 (the pfdcp bench's gain error 17.0% at typical and 29.2% at fast), and the uncancelled part of the modulator's error is what holds two channels' lock detector past 400 us. The extracted detector only lowers the bandwidth by its lower gain near zero phase (85.2% against 90.3% at typical). At fast the schematic's detector reads 102.0% near its zero of net charge, because its slope steepens below that zero (14.3 fC a ns between 70 and 170 ps of lag against 5.6 above 370 ps, read from the run's saved sweep), where the extraction reads 83.9%.
