* run at tt, 0.3 V, 27 C
.temp 27
.include cells.spice
