# pfdcp: every sweep on the extracted block ran twice

## Failure
In the CI run of revision 1268e06 the pfdcp bench swept the detector twice at every corner ("zero charge lies within 200 ps of the sweep's end: sweep again, moved by +142 to +176 ps"), and the spur bench of the drawn block's configuration did the same, about 210 CPU s a sweep.

## Cause
The sweep's offsets ran from -100 to 500 ps past the point where up and dn rise together, and the small-phase fit needs 200 ps on either side of zero net charge, so zero had to lie within 300 ps of that point. On the extracted block, whose pump sinks more charge in the overlap of up and dn, zero lay 342 to 376 ps past it.

## Fix
The sweep reaches 700 ps (nine offsets, two reference cycles more), which holds zero with its 200 ps either side on the schematic and on the extracted block. A one-cycle prediction of zero from the timing run's charge was tried first and rejected: at the timing run's offset, a nanosecond from zero, it overshot the needed move by 130 to 160 ps, which would still have run a second sweep.
