# pfdcp: the bench's calibration found no tune control

## Failure
In the CI run of revision 31098e2 the pfdcp bench failed at every corner with "unknown subckt: ... tunectl" in `cal/tunectl/sequence.sp`, so none of its rows (detector gain, DAC gain, DAC power, reference spur) printed a value.

## Cause
The bench takes the VCO's gain and the pump code from the shared calibration (`sim/calibrate.py`), which now reads the tune control's forced voltages from its own transistors, as the sequencer sees them. The bench's entry in `signoff/needlo.toml` listed the cells that the bench had simulated before (bias, pfd, cp, qdac, lf, vco), so the netlist that signoff gave it held no `tunectl`. The development runs that passed used a netlist with every cell.

## Fix
The pfdcp bench and its quarter-step variant list `tunectl`. Run at typical (`signoff sim signoff/needlo.toml pfdcp --corner typical`, schematic) it printed every row: pd_gain 91.7%, qdac_gain_error 3.18%, qdac_power 16.8 uW, reference spur -59.1 dBc, pump mismatch 1.28% (worst at code 63), 444 CPU s.
