* One-pole VGA stand-in, gain 4, pole at 23.4 MHz

.subckt vga vdd vss inp inn outp outn ibias g6 g12 g18 g24
* Differential gain into the RC pole
egain drive vss inp inn 4
rpole drive x 1e3
cpole x vss 6.8e-12

* Split the pole node about mid-supply, buffered from the bench load
ecm cm vss vdd vss 0.5
eoutp outp cm x vss 0.5
eoutn outn cm x vss -0.5

* Sink the bench reference current
rbias ibias vss 10e3
.ends
