# VGA design record, cut off while it was written
name = "vga_pair"
kit = "sky130A
ports = ["inp", "inn", "dp", "dn"
[pair
w_um = 200.0 l_um = 2.0
