* vga_pair wiring flattened to the top level, with lines after .end

C0 dp vss 20.000f
C1 dn vss 20.000f
C2 inp vss 8.000f
C3 inn vss 8.000f
C4 sp vss 12.000f
C5 sn vss 12.000f
.end
C6 dp vss 5.000f
