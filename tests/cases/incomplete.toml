# VGA design record without a channel length
name = "vga_pair"
kit = "sky130A"
ports = ["inp", "inn", "dp", "dn", "sp", "sn", "vss"]

[pair]
w_um = 200.0
fingers = 40
rows = 2
dummies = 1
guard_ring = true
device = "nfet_01v8"
