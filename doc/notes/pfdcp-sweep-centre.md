# pfdcp: zero of net charge outside the sweep at three crossings

## What failed

At three of the four crossings the pfdcp bench stopped before it printed a figure, with "zero charge at N ps leaves no 200 ps either side inside the sweep": the zero lay at 569 ps (slow_cold_high_rc), 200 ps (fast_cold_high_rc) and 280 ps (slow_hot_low_rc), while the sweep's measured offsets ran from about 90 to 690 ps (`make crossings`, schematic).

## Cause

The sweep's seven offsets run from 100 ps before to 500 ps after the point where up and dn rise together, which the short timing run finds. The zero of net charge lies 140 to 200 ps after that point at the CI corners, but the pump's charge sharing at the reset moves it by a few hundred ps at the crossings, and the fit needs 200 ps of sweep on each side of it.

## Fix

After the sweep, a straight line through its charges gives the zero. Where that zero lies less than 200 ps inside either end, the sweep runs again, moved by the distance from the zero to the sweep's middle, and the quarter-step run follows the moved sweep. At the CI corners the zero lies inside (306, 370 and 419 ps in the CI run of revision c53f271), so the bench runs as before.
