* run at ss, 0.3 V, 0 C
.temp 0
.include cells.spice
