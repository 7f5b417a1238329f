* Segment of 1 unit
.subckt seg1 in en out vddc vss
* The enable gates the unit, so an idle segment stays low.
Xu1 in en out vddc vss unit

Cw_out out vss {0.15f*cscale*wload}
.ends seg1
