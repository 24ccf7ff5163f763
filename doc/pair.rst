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
row pairs.

Every odd row is the even row above it turned by 180° with A and B exchanged.
Each wire of one half therefore has a twin of the same shape in the other half.
The drains leave each row on one side to a band of two met2 tracks, and the
gates and sources leave on the other side to a band of four. Each half's tracks
join on met3 verticals at its own side of the cell (A on the left, B on the
right), and these verticals carry the pins. The whole cell, turned by 180°
about its centre, covers itself on every drawn layer. Where a centred contact
row or an odd gate length falls between grid points, the turned rows round
the other way, and a slot with an odd finger count starts with a drain in the
turned rows.

Gate contacts
-------------

Each island's gates are joined by a poly bar outside the diffusion, on the side
of the gate and source tracks. From L = 0.38 µm up, a gate contact sits on the
bar below each gate, between the met1 strips of the sources that run past it.
A shorter gate leaves no room there, so its contacts move to the bar below the
drain columns, whose strips leave the island on the other side. Every length
from the kit's minimum (0.15 µm for nfet_01v8 and pfet_01v8, 0.35 µm for
pfet_01v8_lvt) to 20 µm is drawn, and the record refuses a length outside that
range, naming ``l_um``.

Tap reach
---------

The kit's latch-up rule (LU.2 in Magic's rules) asks that every n-diffusion
lie within 15 µm, in x and in y, of the centre of a p+ tap contact. In the pair
cell the far edge of an outer row's diffusion is the farthest point, at the
finger width plus 2.755 µm from the ring's contacts across the drain band. The
record therefore refuses a finger wider than 12.245 µm, naming ``w_um``, and
the design can use more fingers instead.

``vga_pair_wide`` (W/L = 979.6/0.15 µm in 80 fingers of 12.245 µm) is signed
off at that limit beside the default. Its slots are wide enough that the side
taps do not reach the middle of the rows. A layout test measured the farthest
diffusion point at 15.000 µm from a tap contact's centre. A copy of the cell
drawn one grid step wider (12.25 µm fingers), run through ``signoff run --only
drc`` in a scratch folder, failed LU.2 in 112 places, and the cell at
12.245 µm passed.

Wiring symmetry check
---------------------

``make symmetry`` extracts each pair cell with ``signoff extract`` and runs
``davga-sizer symmetry NETLIST --cell NAME`` on the result. The command
compares every coupling capacitance of half A's nets with its twin in half B
(dp–vss against dn–vss, dp–inn against dn–inp, and so on). A pair of couplings
must agree within 2 % of the larger one, or within 0.05 fF. The command reads
the subcircuit named by ``--cell`` (or the only one in the file), skips the
title line, joins continuation lines, honours ``m=`` and reads every SPICE
scale suffix, including ``mil``. It fails on an unreadable netlist, a line it
cannot parse, a missing pair net and a coupling that has no twin.

The first version of the cell left 1.0 µm between half A's verticals and the
left dummy, but only 0.6 µm between the right dummy and half B's verticals.
Half A's met2 tracks were therefore 0.4 µm longer, and ``make symmetry`` gave a
worst mismatch of 0.58 % (dp–vss 11.16 fF against dn–vss 11.10 fF) on the
default record and 1.34 % on ``vga_pair_4row``. Both gaps are now 1.0 µm, and
the same run gives 0.000 % on every pair cell (dp–vss and dn–vss both
11.163 fF on the default record, 9.918 fF on ``vga_pair_4row``). A copy with
the odd rows left unturned gave 70 % (dn–inp against dp–inn). That copy is the
planted fault ``pair_rows_not_turned``, which ``signoff run`` applies on every
run.

The centroid of each half was compared with a hand calculation for the default
record. The four slot centres lie at x = 19.50, 45.38, 71.26 and 97.14 µm, so
both halves have their centroid at x = 58.32 µm, the value that the layout
builder reports.

Records
-------

Each pair record in ``designs/`` is written by ``davga-sizer record`` with the
sizes that the Makefile gives it:

.. list-table::
   :header-rows: 1

   * - Record
     - W/L per device (µm)
     - Fingers
     - Rows
   * - vga_pair
     - 200/2
     - 40
     - 2
   * - vga_pair_4row
     - 96/1
     - 48
     - 4
   * - vga_pair_wide
     - 979.6/0.15
     - 80
     - 2

Change a size in the Makefile and run ``make records``. ``make`` writes every
record again under ``build/records/`` and stops if a committed file differs.

Probe cells
-----------

The PMOS groups of the VGA are not sized yet. Until they are, four probe cells
keep the kit's devices under DRC, LVS and extraction at the sizes below. Each
NMOS group sits in a p+ ring tied to vss. Each PMOS group sits in an n-well
inside an n+ ring tied to vdd, with a p+ ring tied to vss around the well, so
its substrate is tied as well.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Fingers × W/L (µm)
     - Ports
   * - vga_pfet_probe
     - pfet_01v8_lvt
     - 4 × 2/0.5
     - d g s vdd vss
   * - vga_nfet_lmin
     - nfet_01v8
     - 3 × 0.42/0.15
     - d g s vss
   * - vga_pfet_lmin
     - pfet_01v8
     - 3 × 0.42/0.15
     - d g s vdd vss
   * - vga_pfet_lvt_lmin
     - pfet_01v8_lvt
     - 3 × 0.42/0.35
     - d g s vdd vss

The three ``_lmin`` cells hold each device at the kit's shortest length and
narrowest finger. With three fingers, their gate contacts sit both between two
gates and past the last one.
