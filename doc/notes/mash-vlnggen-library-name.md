# vlnggen writes a library named ".so"

## Failure

`ngspice vlnggen` built the wrapper and the modulator without error but left no `mash_cosim.so`. The only library in the folder was a hidden file named `.so`.

## Cause

vlnggen takes the library name from the first source whose name ends in `.v`. The sources end in `.sv`, so the name came out empty.

## Fix

benches/cosim/build.sh runs vlnggen in a folder of its own, checks that `.so` was written, and renames it to `mash_cosim.so`.
