* High-pass VGA stand-in, gain 4, corners at 10 kHz and 23.4 MHz

.subckt vga vdd vss inp inn outp outn ibias g6 g12 g18 g24
* Differential gain into the CR high-pass
egain drive vss inp inn 4
chigh drive h 15.91549e-9
rhigh h vss 1e3

* Buffer the high-pass into the RC pole
ebuffer buffered vss h vss 1
rpole buffered x 1e3
cpole x vss 6.8e-12

* Split the pole node about mid-supply, buffered from the bench load
ecm cm vss vdd vss 0.5
eoutp outp cm x vss 0.5
eoutn outn cm x vss -0.5

* Sink the bench reference current
rbias ibias vss 10e3
.ends
