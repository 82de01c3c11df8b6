# tunectl: forced step too large by up to 2%

## Failure
V_hi - V_lo exceeded 32 x (ib / 5) x R_force by 1.4% at typical, 0.9% at slow and 1.9% at fast.

## Cause
The PMOS that feeds the NMOS reference diode ran at about 1.2 V source-drain, while the ib diode that sets its current runs at about 0.6 V. Channel-length modulation made the NMOS reference, and with it the ladder sink, too large.

## Fix
A diode-connected lvt NMOS (xnstk) is stacked on the reference diode, so the feeding PMOS sees about the same drain voltage as the ib diode. The step error is now within -0.3% to +0.6% at the CI corners and within -1.4% to +1.3% at the crossings.
