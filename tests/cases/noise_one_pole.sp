* Noise VGA stand-in, gain 10 with a noiseless pole at 100 kHz, then 10 kOhm in each output

.subckt vga vdd vss inp inn outp outn ibias g6 g12 g18 g24
* Differential transconductance into a noiseless 1 kOhm, a source controlled by its own node
gdrive vss x inp inn 10e-3
gload x vss x vss 1e-3
cpole x vss 1.591549e-9

* Split the pole node about mid-supply, through the only noisy elements
ecm cm vss vdd vss 0.5
eoutp xp cm x vss 0.5
eoutn xn cm x vss -0.5
rnoisep xp outp 10e3
rnoisen xn outn 10e3

* Sink the bench reference current
rbias ibias vss 10e3
.ends
