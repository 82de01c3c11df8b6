# vco: coarse range compressed by a lightly starved ring

## Failure
With 2/0.35 and 1/0.3 switching devices and a starve ratio of 6, the four coarse codes spanned only 1.9:1 in frequency at band 0, although they step the starving current by 3.4:1. With the bank's 2.1:1 the whole setting range was about 4:1 at typical, with little margin over the 3.9:1 that the crossings need.

## Cause
The switching devices limited the edge rate as much as the starve sources did, so the frequency rose only as about the 0.55th power of the starving current.

## Fix
The switching devices were widened to 4/0.35 (PMOS) and 2/0.3 (NMOS), so the starve sources set the edges, and the starve ratio settled at 5. The coarse span at band 0 is now 2.55:1 (about the 0.8th power of the current), and the whole range is 4.8:1 at typical (26.1 to 124.1 MHz). This starves the ring harder than the flicker guideline prefers. The wider devices add gate area, which lowers their own flicker noise.
