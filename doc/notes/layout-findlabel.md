# pfdcp layout: a pin taken from the previous label

## Failure
In the same first assembly, LVS reported ref, div and clk shorted together.

## Cause
The assembly finds each part's pins with Magic's `findlabel`. For a label that the part does not have, `findlabel` leaves the box where it was and raises no error, so ref, which only the detector has, was given the retimer's last pin and its stub was drawn onto that pin.

## Fix
The box is cleared before each search and a box left at the origin counts as no pin.
