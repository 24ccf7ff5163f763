* run at tt, 1.8 V, 27 C
.include cells.spice
.end
