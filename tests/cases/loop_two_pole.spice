* Two-pole loop of ideal stages, for the probe's margins against a hand calculation.
* T = gm1 R1 / (1 + s R1 C1) * gm2 (R2 || RX) / (1 + s (R2 || RX) C2), A0 = 100 * 10 = 1000,
* poles at 10 kHz and 10 MHz. The loop is closed at net n; the break moves g2's output side.
.subckt two_pole n
g1 a 0 n 0 1m
r1 a 0 100k
c1 a 0 159.1549p
g2 0 n a 0 1m
r2 n 0 20k
c2 n 0 1.591549p
rx n 0 20k
.ends two_pole
