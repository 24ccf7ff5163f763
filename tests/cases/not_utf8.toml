# VGA design record with bytes that are not UTF-8
name = "vga_pair"
kit = "skyÿþ130A"
