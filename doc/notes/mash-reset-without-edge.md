# Modulator outputs unknown in reset in Icarus

## Failure

The first Icarus testbench of the modulator printed `xxxx xxxxxx` for p and q while rst_n was low, before the first fb edge.

## Cause

The testbench gave rst_n the value 0 in its declaration. A declaration assignment creates no event, so the `negedge rst_n` of the asynchronous reset never fired and every register stayed unknown until the first fb edge. A netlist flop with its reset pin held low would be cleared, so the simulation was wrong, not the design.

## Fix

rst_n is declared without a value and driven to 0 by the first statement of the initial block, which is an x-to-0 edge. The test `test_rtl_outputs_known_in_reset` now reads p = 11 and q = 0 one nanosecond into reset. A reset test of the whole logic must drive its reset the same way.
