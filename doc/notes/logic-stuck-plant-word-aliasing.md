# Steady-error case showed lock through the bench's own sampling

## Failure

The case that holds the LO 0.5% below its word showed lock after about 190 us with the loop closed, although the lock detector, driven alone with feedback 0.5% slow, never locks.

## Cause

The bench read the divider word once a reference period and gave it to the plant for the next feedback edge. With feedback slower than the reference, one word in about 200 was read twice, and which word was repeated depended on the edge times that the words themselves had set. The repeated words biased the plant's mean ratio from 27.11 to about 26.97, until its feedback edges ran at the reference rate.

## Fix

The testbench shifts the divider word into a history at every fb edge, and the stuck plant takes each word exactly once, one feedback edge a word. The model's interface passes one word a reference period and has the same limit while the loop is far from lock, which the lock detector's cases do not rely on.
