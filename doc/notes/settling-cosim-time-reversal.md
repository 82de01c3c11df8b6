# Settling run: d_cosim falls behind a shortened step

## Failure

The settling deck clocks the modulator and the stand-ins for the divider, retimer and window in Icarus through d_cosim, from the event-driven vco. In a 10 us run at typical ngspice 45 printed `Error: time reversal (3.013715e-06->3.01223145e-06) in Icarus Shim VPI!` twice, each with d_cosim's `XSPICE time is behind vtime`, and the deck runner failed the run on the word "Error".

## Cause

Every reversal comes at one of d_cosim's own output edges (fb or win). d_cosim stops Icarus at the output and asks ngspice to end the step just after it, and ngspice then takes the analog time back to as much as 1.9 ns before the output. Icarus cannot go back, so it stays ahead until the analog time passes it again. An input edge that is sent again inside that span arrives at the level that Icarus already holds and does nothing, so no clock edge is counted twice as long as the span is shorter than half a vco period (9.2 ns).

## Fix

The settling runner (`sim/settling.py`) counts these two messages instead of failing on them, fails any other error as before, and fails a run whose largest reversal exceeds half a vco period. Every run is then checked edge by edge against the bit-exact model of the modulator: the count of vco edges in each feedback period against 16 + p, each window against the clock edges, each dac word against the model's q, and each detector feedback edge against its event-driven edge plus the measured retimer delay. A run with any difference fails.

Every settling deck run so far, at typical, slow and fast and in the quarter-step run, reported between 4 and 63 reversals, the largest 1.92 ns, and no check showed a difference.
