# VCO back on the reset band between band search and trim

## Failure

In the first run of the logic bench the VCO code went from the searched band (coarse 1, band 20) back to 0x50 for one reference cycle before the trim started.

## Cause

The VCO code was taken from the sequencer's trial code only while a search state was active, and from the band register otherwise. The register took the result one cycle after the sequencer had left the search, so for that cycle the VCO saw the register's old value. A trim count that starts on such a cycle counts the wrong band for its first period.

## Fix

The VCO code follows the sequencer's own code unless the band is held, and the band register only holds the result for the host to read and to write back. The bench's cases check that every forced count runs with the precharge on, and the held-codes case checks that the VCO sees no code but the held one.
