# Cancellation word one cycle early

The modulator first put on `q` the error that includes the output `y` it had just sent to the divider. The divider takes a word that arrives within 72 ns of its output edge for the period that edge opens (mmd bench), so the error carried by feedback edge k holds `y` only up to k-1. The DAC window opens one VCO period after edge k and uses the word set just after that same edge (pfdcp bench). The word therefore described the next edge, not the one whose charge it meets.

This was found from the two benches' timing before the transistor loop ran, and no transistor loop run was made with the early word. The modulator's `CANCEL_DELAY` parameter is 1 in the loop (`sim/cosim.py`), which delays `q` alone by one feedback cycle.
