# VGA design record for a kit that does not exist
name = "vga_pair"
kit = "nokit"
ports = ["inp", "inn", "dp", "dn", "sp", "sn", "vss"]

[pair]
w_um = 200.0
l_um = 2.0
fingers = 40
rows = 2
dummies = 1
guard_ring = true
device = "nfet_01v8"
