# pfdcp layout: channel vias with no cut

## Failure
The first assembly of the detector and the retiming flop (layout/pfdcp.tcl, checked with signoff's DRC and LVS in a scratch configuration) passed DRC but failed LVS: fbb and fbd were open between the two parts, and their stubs and tracks stood apart in the GDS.

## Cause
The channel's metal2-to-metal3 contacts were painted as 0.2 um squares, the size of the via2 cut. Magic's contact types stand for the cut with its enclosures, and a region too small to hold a cut with them is written to GDS with no cut at all, which DRC does not flag.

## Fix
Each contact is painted 0.3 um square on a metal2 pad of 0.4 um and a metal3 pad of 0.5 um, so that Magic writes one cut with the enclosures that both decks ask for. With the tracks at least 1 um long (metal3 area), the two parts passed DRC, LVS and extraction together.
