# A VCO that stops inside a count hung the sequencer with a forced voltage on

## Failure

The LO counter left its drain phase only when the synchronised busy flag of the `lo_dig` side fell, which takes three `lo_dig` edges after the gate closes. A VCO that stopped while the gate was open left the flag high for good, so the sequencer waited in SEARCH, EDGE or TRIM with the precharge and a forced voltage held on (the design review, R24). The same stop also left the `lo_dig` side's running flag and count set, so a later count, once `lo_dig` resumed inside its gate, went on from the stale count instead of from zero.

## Fix

The drain gives up after 16 reference cycles, answers a count of zero and clears the `lo_dig` side's flops through their asynchronous reset for one reference cycle. A normal drain takes three cycles at any band, and any LO above 0.4 MHz drains within 16. The clear is a register, and the gate is low while it lasts, so every flop it holds would load its reset value anyway and its release needs no synchroniser.

A count of zero fails calibration in every state but held codes: in the search every trial reads as slow, so the search ends at band 31, whose count at the high voltage is below the target. A zero in the neighbour count keeps the lower band, and a zero in either trim count gives a trim step of zero or below, or a pump code below 8. With both codes held no count runs, and only the lock time-out ends a sequence whose VCO has stopped.

In the bench run of revision 49ab616 (the model's plant at typical, measured from the schematic), the case `lo_stops_in_search` stopped `lo_dig` halfway through the first count's gate. Every count answered zero, calibration failed 180 reference cycles later (bound 200), and the analog blocks, the pump, the precharge and every forced voltage were off. In `count_restarts_from_zero` `lo_dig` came back halfway through the second count's gate, and that count was 153 against 164 edges in the open gate, within the allowed period's edges and three for the synchroniser.
