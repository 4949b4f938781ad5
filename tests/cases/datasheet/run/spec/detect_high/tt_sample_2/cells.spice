* The cells of bench detect_high
* core, extracted by Magic
.subckt core VSTART PASS VSS
.ends
