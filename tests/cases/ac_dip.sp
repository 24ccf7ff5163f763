* Notched VGA stand-in, gain 4, notch at 5 MHz, pole at 200 MHz

.subckt vga vdd vss inp inn outp outn ibias g6 g12 g18 g24
* Differential gain into a series LC notch
egain drive vss inp inn 4
rnotch drive x 100
lnotch x y 10.13212e-6
cnotch y vss 100e-12

* Buffer the notch into the RC pole
ebuffer buffered vss x vss 1
rpole buffered z 1e3
cpole z vss 7.957747e-13

* Split the pole node about mid-supply, buffered from the bench load
ecm cm vss vdd vss 0.5
eoutp outp cm z vss 0.5
eoutn outn cm z vss -0.5

* Sink the bench reference current
rbias ibias vss 10e3
.ends
