* vga_pair wiring, lines run together

.subckt vga_pair inp inn dp dn sp sn vss
C0 dp vss 20.000fC1 dn vss 20.000f
C2 inp vss 8.000f C3 inn vss 8.000f
.ends
