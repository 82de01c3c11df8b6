# Settling run: the stand-in vco started 690 ppm fast

## Failure

The first settling decks precharged the tune nodes to the calibration's lock voltage, 0.9097 V at typical. The stand-in vco's table, measured on the transistor vco with 8 counted cycles a point, gives 54.277 MHz there, 690 ppm above the channel's 54.240 MHz. Each run would have begun with a frequency error of 37 kHz at the vco, larger than the 20 kHz FSK step that the second run is meant to show.

## Cause

`sim/calibrate.py` finds the lock voltage from `vco_sweep.frequencies` with 2 counted cycles after the vco's enable, and its secant puts that count on the channel's frequency. The count is not settled to that accuracy. At 0.9097 V on the same band, with one guess of 54.2 MHz, counts of 2, 8 and 32 cycles read +1196, −126 and +619 ppm from the channel's frequency.

## Fix

The settling deck precharges the tune nodes and the filter's zero node to the voltage at which its own table gives the channel's frequency, interpolated in the table, and prints it. The stand-in then starts on frequency, and the phase-step and FSK-step runs hold only their own steps. The calibration itself is unchanged, so its lock voltage, band and gain keep the spread of a 2-cycle count.
