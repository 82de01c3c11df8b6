# pfdcp: the extracted spur row judged on the schematic

## Failure
In the CI run of revision 1268e06 signoff marked the row `reference_spur_extracted` of `signoff/pfdcp.toml` "bias, lf, vco, tunectl has no layout yet; met on the schematic", and the row stood in `signoff/pending` as a fault of signoff.

## Cause
signoff judges a row on the extraction only when every cell that its bench names is drawn, and then gives the bench a netlist that holds only those cells. The spur bench named pfdcp with the bias, loop filter, VCO and tune control, none of which is drawn. The same four stood in the configuration's library list, and signoff drops a deck's own copy of a listed cell, so the bench could not simply bring its own.

## Fix
The spur bench names pfdcp alone, and the four blocks left the library list. `spice.corner(around=...)` appends the schematic of each named block that signoff's netlist does not define, in a file of the run's own that is replaced whole, and the calibration's VCO sweeps and tune-control deck take that corner. Under `signoff/needlo.toml`, where every block is listed, nothing is appended. The bias stays the bias block. `signoff run signoff/pfdcp.toml` at revision b7b703b judged the row on the extraction at every corner: -60.9, -66.1 and -61.2 dBc at typical, slow and fast, SIGNOFF PASS, with the planted missing via still caught by LVS.
