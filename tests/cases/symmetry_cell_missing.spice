* vga_pair_4row wiring only

.subckt vga_pair_4row inp inn dp dn sp sn vss
C0 dp vss 40.000f
C1 dn vss 42.000f
C2 inp vss 16.000f
C3 inn vss 16.000f
C4 sp vss 24.000f
C5 sn vss 24.000f
.ends vga_pair_4row
