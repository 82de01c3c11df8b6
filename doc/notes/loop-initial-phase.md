# Initial phase error larger than the 20 ns step

The loop bench places the first reference edge 20 ns ahead of a line fitted through the feedback edges of an open-loop run (pump code 0, 2.75 us). In a short check at typical the closed-loop run's first error was 84 ns, not 20 ns. The feedback edges of the two runs already differ before the first reference edge (for example 797 and 813 ns), so the open-loop run does not predict the closed loop's edges: the runs differ in the pump and DAC code, though how that moves the early edges was not traced, and the fit over four edges carries the modulator's movement of up to 37 ns.

Open. A fix must predict the feedback edges of the run itself: fit more edges after the start-up, subtract the modulator's known phase error from each edge before the fit, and make the open-loop run with the same codes.
