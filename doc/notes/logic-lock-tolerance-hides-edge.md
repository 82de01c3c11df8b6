# A rising-edge latch in the lock detector never shows as loss of lock

## Failure

With the feedback count latched on the rising edge of ref (the planted fault `logic_lock_edge`), a first run of the bench's cases, on a first-order loop written for the bench before the model existed, failed only 3 of 31 cases, all by a late lock.

## Cause

On the rising edge the latched count is one high or low at random, because the modulator moves the feedback edges by up to 38 ns around that edge. The window steps then differ by one, but their sum since lock is the error at the latest window minus the error at the lock window, which never exceeds one. Loss of lock at a sum of two therefore never asserts. Lock comes only after four windows in a row happen to agree, which with the bench's first time-out of 800 us was usually in time.

## Fix

The design keeps the falling-edge latch, which leaves 210 ns of margin on either side of the edges' spread. The bench's time-out for lock is the specification's lock time of 400 us plus the detector's four windows and one partial window (1120 reference periods), so a detector that needs luck to lock fails its cases. With the fault applied to a copy of the tree, 19 of 31 cases failed against the model, run on the plants that the bench had measured at the three corners, and every case passed without it.
