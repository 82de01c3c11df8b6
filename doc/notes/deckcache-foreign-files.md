# A stored run that held the bench's own log

## What failed

In a development run of the pfdcp bench at typical with the store of finished runs (`sim/deckcache.py`, before revision c7f9a7d), every deck came from the store, and the bench then printed none of its figures: signoff reported no line for every row. The bench's `command.log` held the ngspice lines of the run before it, with that run's folder in every path.

## Cause

A run's outputs were taken as every file of its folder that changed while ngspice ran. The DAC's power deck ran in the bench's own folder, where signoff writes `command.log`, and the bench's output went on into that file during the run. The stored entry of the power deck held `command.log` among its files (listed in the entry's folder), and the later bench copied it over its own log, so signoff's further writes went to a file that was no longer there.

## Fix

A run keeps only the files that changed during it and that its deck names (`Entry.store`), and the DAC's power deck runs in a folder of its own (`qdac_power_run`). The entry with the foreign log was deleted, and `tests/test_deckcache.py` keeps a file that another writer changes during a run out of the store. The next run of the pfdcp bench printed every figure as before, in 27 s.

The store was later removed whole, with its tests, because benches share no results: every bench now simulates every figure that it prints (design review R33).
