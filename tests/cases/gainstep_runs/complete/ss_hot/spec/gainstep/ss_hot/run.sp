* run at ss, 1.62 V, 125 C, res high, cap high
.include cells.spice
.end
