* run at ff, 1.98 V, -40 C, res low, cap low
.include cells.spice
.end
