# tunectl: vtune and fin thrown toward vdd on wake

## Failure
When pchg and frc_mid rose together from lock, vtune went to vdd for about 0.7 us and fin rose to 1.22 V before settling to the 0.89 V middle voltage (fast corner, tunectl bench).

## Cause
Three effects added up. The ladder and the precharge output floated in lock and drifted to about 1.6 V on junction leakage. The copies of the ladder source shared their gates with ib, which bias holds at vss in lock, so they woke fully on. The NMOS reference (5 units of 200 nA into about 2.5 pF of gates) took over 1 us to bias the sinks and op-amp tails, so the ladder had a source and no sink.

## Fix
The ladder centre and the precharge output are grounded in lock. The ladder source has its own gate line, held at vdd in lock and joined to ib through a long PMOS when active. The NMOS reference now takes 20 units and stays on ib, so the sinks and tails are biased before the ladder source opens. vtune now settles within 0.4 to 1.1 us over the corners and crossings with at most 6 mV of overshoot, and fin rises without overshoot.
