# VGA specification with an impossible noise limit of 1 nV/rtHz, for the sizer's shortfall test
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "gain_6db"
about = "closed-loop gain, 6 dB setting"
figure = "ac.gain_db"
at = {gset = 6}
min = 5.5
max = 6.5
unit = "dB"

[[spec]]
name = "gain_12db"
about = "closed-loop gain, 12 dB setting"
figure = "ac.gain_db"
at = {gset = 12}
min = 11.5
max = 12.5
unit = "dB"

[[spec]]
name = "gain_18db"
about = "closed-loop gain, 18 dB setting"
figure = "ac.gain_db"
at = {gset = 18}
min = 17.5
max = 18.5
unit = "dB"

[[spec]]
name = "gain_24db"
about = "closed-loop gain, 24 dB setting"
figure = "ac.gain_db"
at = {gset = 24}
min = 23.5
max = 24.5
unit = "dB"

[[spec]]
name = "bandwidth"
about = "-3 dB bandwidth, 1 pF differential load, every gain setting"
figure = "ac.bw_mhz"
at = {gset = [6, 12, 18, 24]}
min = 10
unit = "MHz"

[[spec]]
name = "noise_24db"
about = "input-referred noise at 100 kHz, 24 dB setting"
figure = "noise.vn_100k_nv"
at = {gset = 24}
max = 1
unit = "nV/rtHz"

[[spec]]
name = "pm_main"
about = "phase margin of the main feedback loop, every gain setting"
figure = "loop.pm_main_deg"
at = {gset = [6, 12, 18, 24]}
min = 55
unit = "deg"

[[spec]]
name = "pm_boost"
about = "phase margin of the gm-boosting loop, every gain setting"
figure = "loop.pm_boost_deg"
at = {gset = [6, 12, 18, 24]}
min = 55
unit = "deg"

[[spec]]
name = "supply_current"
about = "supply current at 1.8 V"
figure = "op.idd_ma"
at = {vdd = 1.8}
max = 2
unit = "mA"

[[spec]]
name = "mc_yield"
about = "share of 40 mismatch samples meeting every gain and bandwidth row at 1.62 V, ss, 125 C"
figure = "mc.pass"
corners = ["ss_hot"]
samples = 40
statistic = "mean"
min = 0.9

[[spec]]
name = "hd3"
about = "third harmonic at 1 MHz, 1 Vpp differential output"
figure = "hd3.hd3_dbc"
at = {gset = [6, 12, 18, 24]}
max = -55
unit = "dBc"
stretch = true

[[spec]]
name = "psrr"
about = "supply rejection at 1 MHz"
figure = "psrr.psrr_1m_db"
at = {gset = [6, 12, 18, 24]}
min = 40
unit = "dB"
stretch = true

[[spec]]
name = "area"
about = "layout bounding box"
figure = "vga.area_um2"
max = 40000
unit = "um2"
stretch = true
