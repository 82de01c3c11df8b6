# bias: trapezoidal ringing on the sunk currents

## Failure
At the fast corner the bias bench stopped with "waveform has not settled by its last sample". The sunk current of `ib_cp` alternated between 2.012 and 2.105 uA from one time point to the next after the enable was raised again.

## Cause
The trapezoidal method rings on the small currents that charge the client diodes' gate capacitance. The circuit itself had settled.

## Fix
The bench judges settling on the mean over a trailing 0.2 us window (`running_mean` in `sim/vco_measure.py`), and the settled currents are means over 5 us.
