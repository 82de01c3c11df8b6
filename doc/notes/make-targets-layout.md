# make loop on a fresh clone: no layout, and no plot after a missed row

## Failure
On a fresh clone with an empty build folder, `make loop` stopped after 19 s with "schematic of pfdcp: there is no file build/lvs/pfdcp.spice". Once the layout was there, a loop run whose rows missed stopped with make's error 1 before it copied its lock plot.

## Cause
`signoff/needlo.toml` gives pfdcp the layout `build/gds/pfdcp.gds` and the schematic `build/lvs/pfdcp.spice`, which only `make layout` writes, and the targets that run a bench holding pfdcp (loop, loop-whole, loop-quarter, settling-quarter, phase-noise and bench) did not depend on it. `make check` builds the layout itself, so CI never met this. `signoff sim` exits non-zero while a row misses, and the copy of the plot was a recipe line of its own after it.

## Fix
Those targets depend on `layout`. The loop and phase-noise targets copy their plot whatever the rows show, fail when the bench left no plot, and then return the status of `signoff sim`. `tests/test_makefile.py` checks both with `make -n` on an empty build folder and with a stub in place of `signoff`. `make crossings` runs its benches on the schematic netlists of `analog/` and needs no layout.
