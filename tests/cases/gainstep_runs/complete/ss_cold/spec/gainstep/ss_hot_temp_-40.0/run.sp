* run at ss, 1.62 V, -40 C, res high, cap high
.include cells.spice
.end
