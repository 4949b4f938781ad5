* The cells of bench coldstart
* core, extracted by Magic
.subckt core VSTART PASS VSS
.ends
* ring
.subckt ring VIN OSC VSS
.ends
