* vga_pair wiring with a capacitor parameter the check does not read
.subckt vga_pair inp inn dp dn sp sn vss
C0 dp vss 20f tc1=0.001
C1 dn vss 20f
C2 inp vss 8f
C3 inn vss 8f
.ends
