* symmetry_two_cells.spice with vga_pair_4row first

.subckt vga_pair_4row inp inn dp dn sp sn vss
X0 inp inn dp dn sp sn vss vga_pair
C0 dp vss 40.000f
C1 dn vss 42.000f
C2 inp vss 16.000f
C3 inn vss 16.000f
C4 sp vss 24.000f
C5 sn vss 24.000f
.ends vga_pair_4row

.subckt vga_pair inp inn dp dn sp sn vss
C0 dp vss 20.000f
C1 dn vss 20.000f
C2 inp vss 8.000f
C3 inn vss 8.000f
C4 sp vss 12.000f
C5 sn vss 12.000f
.ends vga_pair

X1 inp inn dp dn sp sn vss vga_pair
C9 dn vss 7.000f
.end
