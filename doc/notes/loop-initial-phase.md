# Initial phase error is not the 20 ns step

The loop bench places the first reference edge 20 ns ahead of a line fitted through the feedback edges of an open-loop run (pump code 0, 2.75 us). The first errors that CI's ten-cycle runs measured were -36 ns at typical and +16 ns at slow. Each single error also carries the modulator's movement of the feedback edge, up to 37 ns, and the fit over four edges carries it too. The two runs also differ in the pump and DAC code, and how that moves the early edges was not traced.

Open. A fix must predict the feedback edges of the run itself: fit more edges after the start-up, subtract the modulator's known phase error from each edge before the fit (the slow run shows the divider's counts follow the model's words exactly), and make the open-loop run with the same codes.
