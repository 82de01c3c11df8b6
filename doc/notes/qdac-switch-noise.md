# qdac: the switch noise above 100 MHz does not follow the pump code

## Failure

`tests/test_noise.py::test_pump_noise_scales_with_the_code_as_its_current_does` failed once the DAC's switches moved behind a cascode per bit. It holds the noise density at pump code 16 between 0.9 times the square of the current ratio and 1.1 times the ratio of the density at code 32, at every frequency from 100 Hz to 1 GHz. For the DAC at word 16 the ratio was 0.25 to 0.28 up to 100 kHz, 0.21 at 400 kHz, and rose from 0.51 at 100 MHz to 0.77 at 1 GHz, against a window of 0.21 to 0.53.

## Cause

ngspice's integrated noise over 600 MHz to 1 GHz, device by device (typical, schematic, word 16), names bit 4's out switch `xs4o` and its cascode `xs4c` as the largest sources at both codes: 2.21e-8 and 1.24e-8 at code 16, and 2.28e-8 and 1.80e-8 at code 32. The switch's channel noise does not depend on the current, and at these frequencies both reach `out` through the capacitance of the switch node `zs4`, so the density stops scaling with the code.

## Fix

The test holds the scaling up to 100 kHz, where the cells and their mirrors set the noise, and above it only that the density at code 16 lies below that at code 32. The circuit is unchanged. The model takes the white floor of the pump's and the DAC's noise from the top of the band (`model/noise.py`, `split_flicker`), so the DAC's floor there is read about 23% above its level at 100 MHz, on the pessimistic side.
