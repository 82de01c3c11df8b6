# The sequencer could wait in CLOSED with neither lock nor failure

## Failure

Once calibration was done the sequencer waited in CLOSED for the lock detector with no time-out. A loop that never locked, for example on a band whose lock voltage lies outside the tune range or with a steady frequency error, stayed there for ever with the pump running and neither a retry nor a failed status (the design review, R24).

## Cause

The only ways out of CLOSED were a loss of lock, which needs a lock first, a write of start and a fall of enable.

## Fix

The sequencer now counts reference cycles from the loop's closing while `locked` is low. After eight detector windows (512 cycles) it recalibrates once, and after a second time-out it sets calibration failed. The detector needs five windows to lock (one to prime its count, four without change), so three windows are left at slow, and with about 190 us of calibration before it the time-out never falls inside the 400 us lock time. A lock clears the retry, so a later loss of lock again gets a recalibration and one retry. The sequencer has a new input, `locked`, for this.

After a failure the sequencer also switches the analog blocks off (`en` low), besides releasing the forced voltage and the precharge and keeping the pump off.

The logic bench's case `never_locks` holds the closed loop's LO 0.5% below the channel on the model's plant at typical. In the bench run of revision 49ab616 (plant measured from the schematic), calibration was done twice and failed 1730 reference cycles after enable, which is two calibrations of 353 cycles and two time-outs of 512, against the case's bound of 1824.
