# tunectl: lock supply current through the op-amp load

## Failure
With only the output-stage gate of each buffer pulled to vdd in lock, the lock supply current at the fast corner rose from 0.24 nA to about 2 uA (3.8 uW in the lock run of the tunectl bench).

## Cause
The pulled-up gate node is also the drain of the PMOS mirror load. With rail switched off, that drain sits above rail and the load conducts backwards, so rail is charged from vdd through the pull-up and every branch on rail is biased again.

## Fix
Both gates of the load mirror are held at vdd in lock (xa10 with xa11, xb10 with xb11). Every load device then has its gate at the potential of its higher terminal and stays off. Lock power at fast is back to 0.46 nW.
