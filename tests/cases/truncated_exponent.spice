* vga_pair wiring, last capacitor value cut inside its exponent

.subckt vga_pair inp inn dp dn sp sn vss
C0 dp vss 20.000f
C1 dn vss 20.000f
C2 inp vss 8.000f
C3 inn vss 8.000f
C4 sp vss 1.2e-14
C5 sn vss 1.2e
