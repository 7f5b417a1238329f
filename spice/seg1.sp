* Segment of 1 unit
.subckt seg1 in en out vddc vss
* The enable gates the unit, so an idle segment stays low.
Xu1 in en out vddc vss unit
.ends seg1
