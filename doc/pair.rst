Input pair cell
===============

The cell ``vga_pair`` holds the VGA's input devices MIN+ and MIN−. Both are
nfet_01v8 devices with their bodies on vss. The default record,
``designs/vga_pair.toml``, gives each device W/L = 200/2 µm in 40 fingers of
5 µm, so each has the 400 µm² of gate that the noise budget asks for.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - inp, inn
     - met3
     - gates of MIN+ and MIN−
   * - dp, dn
     - met3
     - drains
   * - sp, sn
     - met3
     - sources (the feedback nodes s of each half)
   * - vss
     - met1
     - guard ring, substrate tie and every dummy terminal

The netlist and the layout use this port order.

Placement
---------

The fingers of each device are split into slots of ``fingers / (2 × rows)``
fingers, and each slot is its own diffusion island with sources at both ends.
The rows are ABBA over BAAB, where A is MIN+ and B is MIN−, so both devices
have the same centroid in x and in y. Each row has a dummy island at both ends
whose gate, source and drain are tied to the guard ring. One p+ guard ring
surrounds the group. With four or more rows, a p+ tap strip is placed between
row pairs to keep every diffusion within 15 µm of a substrate tap.

Every odd row is the even row above it turned by 180° with A and B exchanged.
Each wire of one half therefore has a twin of the same shape in the other half.
The drains leave each row on one side to a band of two met2 tracks, and the
gates and sources leave on the other side to a band of four. Each half's tracks
join on met3 verticals at its own side of the cell (A on the left, B on the
right), and these verticals carry the pins.

Wiring symmetry check
---------------------

``make symmetry`` extracts the cell with ``signoff extract`` and runs
``davga-sizer symmetry`` on the result. The command compares every coupling
capacitance of half A's nets with its twin in half B (dp–vss against dn–vss,
dp–inn against dn–inp, and so on). A pair of couplings must agree within 2 %
of the larger one, or within 0.05 fF. The command fails on an unreadable
netlist, on a missing pair net and on a coupling that has no twin.

A run of ``make symmetry`` on the default record gave a worst mismatch of
0.58 % (dn–vss 11.10 fF against dp–vss 11.16 fF). The same run gave 1.34 % on
``designs/vga_pair_4row.toml`` (W/L = 96/1 µm in 48 fingers and four rows),
which is signed off beside the default to keep the builder honest at another
size. The same run on a copy with
the odd rows left unturned gave 70 % (dn–inp against dp–inn). That copy is the
planted fault ``pair_rows_not_turned``, which ``signoff run`` applies on every
run.

The centroid of each half was compared with a hand calculation for the default
record. The four slot centres lie at x = 19.50, 45.38, 71.26 and 97.14 µm, so
both halves have their centroid at x = 58.32 µm, the value that the layout
builder reports.

PMOS probe
----------

The PMOS groups of the VGA are not sized yet. Until they are, the cell
``vga_pfet_probe`` keeps the PMOS primitives under DRC and LVS. It holds four
pfet_01v8_lvt fingers of W/L = 2/0.5 µm in an n-well, inside an n+ tap ring
tied to vdd. It has no substrate tap of its own, so Magic reports its substrate
as untied.

Limits of the layout
--------------------

The layout builder refuses a gate length under 0.38 µm, because the gate
contacts sit between the source and drain strips. The guard ring is required.
Very wide fingers (over about 20 µm) can put the middle of a diffusion more
than 15 µm from a tap, and no tap is added inside a row for that case.
