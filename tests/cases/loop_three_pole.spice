* Three-pole loop of ideal stages with equal poles at 1 MHz and A0 = 2 * 2 * 1 = 4, for the probe's
* gain margin against a hand calculation. The loop is closed at net n; the break moves g3's output side.
.subckt three_pole n
g1 a 0 n 0 1m
r1 a 0 2k
c1 a 0 79.57747p
g2 0 b a 0 1m
r2 b 0 2k
c2 b 0 79.57747p
g3 0 n b 0 1m
r3 n 0 2k
c3 n 0 159.1549p
rx n 0 2k
.ends three_pole
