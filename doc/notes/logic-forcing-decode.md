# Forcing outputs decoded from the state could glitch

## Failure

`frc_lo`, `frc_mid`, `frc_hi`, `pchg`, `pump_en` and `en` were decoded without a register from the sequencer's state and forcing level. At the change from low to high forcing after the low trim count, both level bits change on the same edge, and the decode could pulse a third output, or both forcing switches of the tune control at once, for a gate delay. The loop's closing could likewise leave a forcing output on for a gate delay after the pump was enabled (the design review, Review of the logic, model and corners).

## Fix

Every analog control, with `loop_closed`, is now a register loaded from the next state on the clock edge that changes the state, so the outputs change together on that edge and at the same time as before. No reference cycle of the sequence moved. The logic bench's cold starts at typical, run on the stated plant of the lost-lock fault test with the RTL before and after the change, both took 376 cycles from leaving OFF to calibration done with a neighbour count and 353 without it, with the same trim counts (828 and 897).
