* The cells of bench detect_low
* core, extracted by Magic
.subckt core VSTART PASS VSS
.ends
