# lf: the zero capacitor cannot be precharged in 5 us

## Failure
The tunectl bench brings fin and fout to the middle voltage within 0.75 to 2.1 us, but the node between R2 and C1 needs 36 to 63 us to come within 10 mV over the corners and crossings.

## Cause
C1 can only be charged through R2. R2 x C1 is 10.6 us at typical and 13.4 us at the slow corner, and 10 mV out of 0.85 V takes 4.4 time constants. No driver on fin can shorten this. By calculation, if pchg were released after 5 us, C1 would hold about 0.32 V and the filter would settle near 0.35 V after charge sharing, far below the tune window.

## Fix
pchg must be held for at least 65 us. tunectl keeps the ladder and the precharge path on separate buffers, so pchg can stay high through band search and trim, which take 144 us, and be released when the loop is closed. The sequencer has to assert pchg this way.
