* run at tt, 0.3 V, 70 C
.temp 70
.include cells.spice
