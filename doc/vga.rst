The VGA netlist and its benches
==============================

The whole VGA is written as SPICE from its design record, and every device in
it is a kit device under the kit's name. You write it with

.. code-block:: sh

   davga-sizer netlist designs/vga.toml -o build/netlist/vga.spice \
       --params build/netlist/vga_params.spice

which ``make`` runs. The second file holds the parameters that the benches
take from the record (today the input common mode, ``vcm``), and
``signoff/vga.toml`` includes it in every simulation. The netlist holds no
source, no plain R, C or L, and no m=. Repeated devices are repeated
instances, one per finger. ``davga-sizer netlist`` refuses to write a netlist
that breaks any of this.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V
   * - inp, inn
     - input
     - differential input at the record's common mode (1.30 V)
   * - outp, outn
     - output
     - differential output, at the source common mode
   * - ibias
     - input
     - 10 µA reference current into the block
   * - g6, g12, g18, g24
     - input
     - one-hot gain select, high = vdd

Subcircuits
-----------

The block is built from subcircuits of its own, which the layout's sub-cells
will follow. Nets that the benches read are nets of the top cell (dp, dn, sp,
sn, c, pbias, cmfb and the tap nets t6p to t24n), so a bench reaches them as
``v(xdut.dp)``.

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Instances
     - Contents
   * - vga_pair
     - xpair
     - MIN of both halves, common-centroid, with dummies on vss
   * - vga_half
     - xhalfp, xhalfn
     - MLD (gate pbias), MBST (drain s), MOUT (drain out), and the
       compensation bank at d: MIM units from d to their own far plates
       (x1, x2, ...), each far plate tied to vdd by a pfet_01v8 switch whose
       gate is one of the enables en1, en2, ...
   * - vga_enable
     - xenable
     - one static CMOS NOR of the gain pins for each run of bank units that
       switch together, low (switches on) while any pin of its run is high
   * - vga_bias
     - xbias
     - the NMOS reference diode on ibias, MTAIL at the centre tap c, and the
       PMOS reference that sets pbias
   * - vga_cmfb
     - xcmfb
     - the sense resistors from each output and each source node to their
       midpoints, each bridged by its MIM, the lvt PMOS pair with its wells on
       the tail, the diode loads with current sources beside them, MSNK of
       both sides, and the common-mode MIMs at the MSNK gates (net cmfb)
   * - vga_r1
     - xr1
     - R1 as two halves of whole units with the centre tap c, a dummy unit at
       each end
   * - vga_ladder
     - xladp, xladn
     - one side's R2 ladder from the output to the four taps, a dummy unit at
       each end
   * - vga_taps
     - xtapp, xtapn
     - one side's four nfet_01v8 tap switches, tap to source node, gates on
       g6 to g24

The MSNK gates sit on the diode of the source-sensing side of the CMFB pair.
When the output common mode rises, that side takes more of the tail, the
diode voltage rises, and MSNK pulls the outputs back down.

Each setting turns on the first units of the bank, as many as the record's
block.comp.on holds for its pin, so the bank is as large as the largest count.
The switches sit on the rail side of each unit. An off unit's far plate
floats and follows d, so it keeps the charge it held while on, and switching it
back in does not pull d away. The table of units on at each setting is in
``doc/sizing.rst``.

The ladder is counted in quarter units from the output. Each tap-to-tap section
is whole units in series, followed by a half unit (two units in parallel) and a
quarter unit (four in parallel) where the section needs them, so every ratio is
a ratio of identical res_high_po segments. The capacitors are
sky130_fd_pr__cap_mim_m3_1 with the top plate on the sensitive node (d, cmfb
or the sense midpoint) and the bottom plate on a rail or a low-impedance node.

Every transistor finger carries the drain and source areas and perimeters
(AD, AS, PD, PS) that the layout primitive draws, because the kit's
subcircuits default them to zero and a schematic without them has no junction
capacitance. A device is taken as one row of fingers on one diffusion island.
Each source or drain column is 0.48 µm wide, its perimeter is its whole
outline, and a column between two fingers is split half and half between
them. The input pair follows its own layout, slot by slot, with its dummies.
``tests/test_junctions.py`` draws the rows and the pair and reads the figures
back from the netlist lines.

Benches
-------

The op, ac and noise benches are plain ngspice decks with a title line. They
feed the block from ``{vdd}``, draw the 10 µA ibias from the same rail, and set
exactly one gain pin high from ``{gset}``. A gset that selects no pin, or
several, makes the deck print no figure, so the run gives no value and the row
fails. The loop and cmloop benches are a command of davga-sizer, described
below, because they must cut the block open.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Figures
   * - op
     - ``benches/op.sp``, post ``benches/op_margins.py``
     - idd_ma (every current drawn from vdd, ibias included), headroom_min_mv,
       headroom_mld_mv, headroom_tail_mv, headroom_snk_mv
   * - ac
     - ``benches/ac.sp``
     - gain_db (differential gain at 100 kHz), bw_mhz (the first frequency
       above 100 kHz where the gain falls 3 dB under gain_db), peak_db (the
       largest gain above 100 kHz less gain_db)
   * - noise
     - ``benches/noise.sp``
     - vn_100k_nv (noise at the differential output, referred to the
       differential input, at 100 kHz, in nV/√Hz)
   * - loop
     - ``davga-sizer loop``
     - pm_main_deg and gm_main_db (main loop), pm_boost_deg and gm_boost_db
       (boosting loop), t_boost_100k (boosting-loop gain at 100 kHz),
       pm_whole_deg and gm_whole_db (the loop at MIN's drain)
   * - cmloop
     - ``davga-sizer cmloop``
     - pm_cm_deg and gm_cm_db (common-mode loop), t_cm_dc (its gain at 1 kHz)

The ac bench drives the input differentially at the record's common mode and
loads the outputs with 1 pF between outp and outn. The noise bench drives the
inputs from one source through an ideal balun at the common mode, so ngspice
refers the output noise to the differential input, and reads the density on
the sweep's point at exactly 100 kHz.

The op bench names no device, because ``signoff`` renumbers devices in an
extracted netlist. It writes the node voltages to ``op.txt`` in its run folder,
and the post script (``davga-sizer margins``) works out each margin from them.
It looks up VDSAT in the gm/ID tables at the device's own VGS, VDS and VSB,
for the process in SIGNOFF_PROCESS and the temperature in SIGNOFF_TEMP, so the
crossings are served as well. A VDS or VSB past a table axis is read at the
axis's edge and the script prints a note. Each figure is the least over the
device's instances. The script only measures. It prints every margin, also
a negative one, and fails only when the operating point, a net, the process or
the temperature is missing or cannot be read, or when a device's VGS lies
outside its table. The rows in
``signoff/vga.toml`` judge the 100 mV bar at each corner's own supply.

.. list-table:: Terminals that the margin script reads
   :header-rows: 1

   * - Figure
     - Device
     - Drain
     - Gate
     - Source
   * - headroom_min_mv
     - MIN p and n (body on vss)
     - dp, dn
     - inp, inn
     - sp, sn
   * - headroom_mld_mv
     - MLD p and n
     - dp, dn
     - pbias
     - vdd
   * - headroom_tail_mv
     - MTAIL
     - c
     - ibias
     - vss
   * - headroom_snk_mv
     - MSNK p and n
     - outp, outn
     - cmfb
     - vss

To run one bench while you design, use ``signoff sim signoff/vga.toml ac
--schematic --corner ss_hot --at gset=24``.

Loop probes
-----------

``signoff`` renumbers devices and splits an extracted net into pieces, so the
probe command finds every break by connectivity. It reads the cells that
``signoff`` hands it in SIGNOFF_NETLIST, flattens the block, joins the pieces
of each net through the parasitic resistors, and finds the nets from the
block's pins.

.. list-table:: Breaks
   :header-rows: 1

   * - Loop
     - Where it is found
     - Run
   * - main
     - every terminal on s (MIN's source net, any piece) of a device whose
       channel leads through resistors and switches to its own output, which
       is every tap switch
     - both halves, driven differentially, everything closed
   * - boosting
     - every pfet terminal on s whose gate is on d (MIN's drain net, the one
       with PMOS gates on it)
     - both halves, with the main-loop break's R2 end held at its DC level
       through 1 mΩ
   * - whole
     - every MIN drain terminal on d
     - both halves, everything closed
   * - common mode
     - the gate of every nfet whose drain is on an output
     - one break, in common mode, in bench cmloop

Each break moves the terminals onto a probe node, one probe for each piece of
the net, with a zero-volt source in series and a current source beside it.
The command runs an operating point and then, for each loop, one ac run with
the voltage injection and one with the current injection, from 1 kHz to
10 GHz at 40 points a decade. The return ratio follows from Middlebrook's
double injection, 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti). Each phase margin is
the least over every unity crossing, and each gain margin the least of
−20 log |T| over every crossing of −180° (and −540° and so on). The phase
starts within 90° of zero, or the command fails. A loop with no unity
crossing, a break that is not found, a missing input or an ngspice error
makes the command exit non-zero without a figure. A loop whose phase never
reaches −180° in the sweep has no gain margin, and the command says so in a
comment line instead of printing one. The setting comes from SIGNOFF_GSET and
the models from SIGNOFF_HEADER, and each run works in SIGNOFF_DIR.

To probe a run folder by hand, or with one sub-cell swapped for its
extraction, use

.. code-block:: sh

   davga-sizer loop --netlist cells.spice --header header.spice --dir /tmp/probe \
       --gset 12 --replace build/extracted/vga_pair.spice

The schematic at the sign-off corners
-------------------------------------

The figures below come from the sign-off run recorded in
``data/schematic_vga.csv`` (``signoff run signoff/vga.toml``, signoff 1.6c,
2026-12-22, verdict OPEN, on the schematic of ``designs/vga.toml`` with its
compensation banks). ``make schematic-figures`` copies a new run's figures there,
together with every loop and cmloop figure from the runs' ``command.log``
files and a SHA-256 fingerprint of the netlist, its bench parameters, the
three decks and the probe command's source. ``make predict`` sets them beside
the prediction in ``doc/sizing.rst``. The prediction refuses figures whose
fingerprint differs from the current one, so after a change to the record,
the netlist writer, a deck or the probe command you run ``signoff run
signoff/vga.toml``, ``make schematic-figures`` and ``make predict`` again.

.. list-table:: Gain (dB) and bandwidth (MHz)
   :header-rows: 1

   * - Corner
     - 6 dB
     - 12 dB
     - 18 dB
     - 24 dB
     - Bandwidth at 6, 12, 18, 24 dB
   * - tt
     - 6.011
     - 12.023
     - 18.075
     - 24.114
     - 29.1, 22.3, 14.5, 13.7
   * - ss_hot
     - 6.008
     - 11.984
     - 17.998
     - 23.970
     - 21.4, 16.8, 11.1, 10.7
   * - ff_cold
     - 6.022
     - 12.056
     - 18.143
     - 24.247
     - 37.7, 28.4, 18.4, 17.1

.. list-table:: Supply current at 1.8 V, headroom at the corner's supply, and noise at 24 dB
   :header-rows: 1

   * - Corner
     - Supply (mA)
     - MIN (mV)
     - MLD (mV)
     - MTAIL (mV)
     - MSNK (mV)
     - Noise (nV/√Hz)
   * - tt
     - 1.215
     - 521
     - 450
     - 333
     - 317
     - 15.92
   * - ss_hot
     - 1.241
     - 345
     - 357
     - 312
     - 281
     - 18.67
   * - ff_cold
     - 1.192
     - 726
     - 489
     - 353
     - 349
     - 13.99

.. list-table:: Loop margins and peaking at 6, 12, 18 and 24 dB (phase margins in degrees, gain margins and peaking in dB)
   :header-rows: 1

   * - Corner
     - Main loop
     - Main gain margin
     - Boosting loop
     - Boosting gain margin
     - Loop at MIN's drain
     - Common-mode loop
     - Peaking
   * - tt
     - 77.9, 71.1, 72.3, 74.8
     - 23.2, 22.8, 23.8, 20.3
     - 90.0, 90.1, 90.2, 90.1
     - 42.5, 42.9, 44.1, 39.3
     - 66.6, 58.9, 57.2, 52.3
     - none, 146.6, 91.3, 71.4
     - 0.00, 0.44, 0.63, 1.28
   * - ss_hot
     - 80.1, 73.8, 75.2, 77.9
     - 24.7, 24.0, 24.7, 20.7
     - 90.3, 90.4, 90.5, 90.4
     - 42.9, 43.4, 44.6, 39.8
     - 68.7, 61.3, 59.5, 54.0
     - none, none, 116.0, 95.0
     - 0.00, 0.23, 0.41, 1.08
   * - ff_cold
     - 76.1, 69.1, 69.9, 72.1
     - 22.0, 21.7, 23.1, 20.1
     - 89.9, 90.0, 90.1, 90.0
     - 41.7, 42.2, 43.4, 38.6
     - 64.9, 57.2, 55.4, 50.9
     - 167.9, 134.1, 85.0, 65.1
     - 0.01, 0.60, 0.83, 1.45

.. list-table:: Loop gains at 6, 12, 18 and 24 dB
   :header-rows: 1

   * - Corner
     - Boosting loop at 100 kHz
     - Common-mode loop at 1 kHz
   * - tt
     - 27.6, 26.5, 23.6, 35.8
     - none, 2.40, 5.49, 11.69
   * - ss_hot
     - 21.3, 20.5, 18.2, 27.5
     - none, none, 2.15, 4.76
   * - ff_cold
     - 33.3, 32.1, 28.8, 42.0
     - 1.152, 3.15, 7.22, 15.46

The common-mode loop gain at tt and ss_hot, 6 dB and at ss_hot, 12 dB is
shown as none because the return ratio never reaches 1 there (at most 0.875,
0.377 and 0.877), so cmloop gives no figure.

Every gain, bandwidth, supply, headroom, noise, main-loop and boosting-loop
row is met on the schematic. The largest gain error is +0.247 dB (ff_cold,
24 dB), the least bandwidth 10.7 MHz (ss_hot, 24 dB), the least headroom
281 mV (MSNK, ss_hot), the most noise 18.7 nV/√Hz (ss_hot) and the least
main-loop margin 69.1° (ff_cold, 12 dB). The compensation bank moved the
main-loop margins up by 7° to 15° against the first record's single 10.5 pF
capacitor and the 24 dB bandwidth at ss_hot from 12.2 MHz to 10.7 MHz, which
the first record's 10.5 pF also gave at 18 dB.

Two rows are missed, and each is listed in ``signoff/pending``. The response
peaks at 24 dB by 1.28 dB (tt), 1.08 dB (ss_hot) and 1.45 dB (ff_cold), over
the 1 dB of the peaking row, and by 0.83 dB or less at every other setting.
The 24 dB window is empty: its peaking needs more units than its bandwidth
allows, and the bank keeps the bandwidth. The common-mode loop gain at 1 kHz
is under the 2 of the cm_gain row at 6 dB at every corner and at 12 dB at
ss_hot. An operating point of the probe's deck put the CMFB pair's VSD at
55 mV (ss_hot), 111 mV (tt) and 149 mV (ff_cold) at 24 dB, and at 64 mV at
ss_hot, 6 dB, so the pair works in or near triode. The CMFB is redesigned in
its own step.

The loop at MIN's drain carries both loops at once, and its margin (50.9° to
68.7°) sets how far the closed loop peaks. Read as a two-pole loop it gives the
peaking of every corner and setting of the first record within 0.11 dB
(``doc/sizer.rst``). It is printed, not held by a row.

``doc/sizing.rst`` compares these figures with the sizer's prediction. Gain,
bandwidth, supply, headroom, noise, the peaking, the main loop's gain margin,
the boosting loop's margin and gain, and the loop at MIN's drain lie within
their tolerances, except the gain at ss_hot, 24 dB. Eleven of the twelve
main-loop margins lie within 1.7°, and ss_hot, 24 dB lies 3.1° over. The
boosting loop's gain margins lie 1.0 dB over at tt, 12 dB and 18 dB and 1.3 dB
to 1.4 dB over at ss_hot, against a tolerance of 1 dB. The common-mode loop
gain comes out 1.2 to 3.7 times under the prediction, because the model reads
the CMFB pair at the tables' lowest VDS of 0.2 V, and its margin misses by up
to 76°. Each miss is listed in ``signoff/pending`` under ``brief:miss``.

At ss_hot, 24 dB the predicted gain is 23.838 dB against 23.970 dB
(−0.132 dB, tolerance 0.1 dB), because the model's output conductance is
8.5 % high. An operating point of the block at ss_hot gave MOUT 418 µA and
45.9 µS and MSNK 33.6 µS, where the model takes 435 µA, 51.4 µS and 35.5 µS.
MOUT's gds/ID from the 5 µm table lies 7 % over the kit's 7.395 µm width bin,
and the block's mirrors carry 4 % less than their ideal ratios.

Second opinions
---------------

The margin script's figures and the ac bench's measurements are not
re-simulated by ``signoff``, so each was compared once with an independent
figure.

.. list-table:: VDSAT from the tables against a single-device operating point
   :header-rows: 1

   * - Device
     - Corner
     - Tables
     - ngspice
     - Difference
   * - MIN, nfet_01v8 5/2 µm
     - tt, 27 °C
     - 0.0983 V
     - 0.0978 V
     - +0.5 %
   * - MLD, pfet_01v8 7.945/4 µm
     - tt, 27 °C
     - 0.1796 V
     - 0.1727 V
     - +4.0 %
   * - MSNK, nfet_01v8 0.59/2 µm
     - ss, 125 °C
     - 0.3102 V
     - 0.3143 V
     - −1.3 %

Each single-device run uses the same VGS, VDS and VSB as the block's operating
point, and the tolerance is 10 % (``tests/test_margins.py``).

The ac bench's measurement lines were run on ideal stand-ins of the block
(``tests/test_ac_bench.py``). On a one-pole stand-in of gain 4 with its pole at
23.405 MHz the bench printed 12.041 dB and 23.350 MHz (−0.24 %, because the
bench's floor is exactly 3 dB and not 3.01 dB). On a second-order stand-in
with Q = 1 and f0 = 20 MHz it printed a peaking of 1.246 dB against 1.249 dB
and a bandwidth of 25.42 MHz against 25.44 MHz. The tolerances are 2 % on
bandwidth and 0.05 dB on peaking.

The probe command's figures are not re-simulated by ``signoff``, so the command
was run on circuits with a known answer (``tests/test_loop.py``).

.. list-table:: Probe command against hand calculations
   :header-rows: 1

   * - Case
     - Probe
     - By hand
   * - two poles at 10 kHz and 10 MHz, A0 = 1000
     - 51.90° at 7.861 MHz, no gain margin
     - 51.90° at 7.862 MHz, the phase never reaches −180°
   * - three equal poles at 1 MHz, A0 = 4
     - 27.17°, gain margin 6.029 dB at 1.732 MHz
     - 27.14°, 6.021 dB at 1.732 MHz
   * - the two-pole case with both injections reversed
     - 51.9008°
     - the same as without

The tolerances are 1° and 0.5 dB. The same file holds the break finder's cases:
a block whose p-side source net is split into sp and three NET__ pieces, with
a switch, an MBST finger and an MIN drain each on its own piece; the same
block with devices renamed, which gives the same breaks; and blocks whose
break is missing, which fail.

The command was also run once at tt, 24 dB on the block with the input pair
swapped for its RC extraction (``signoff extract`` of ``vga_pair`` with
``parasitics = "rc"``, a scratch configuration, ``--replace``). The MIN drain
break was found on all 80 pieces of dp and dn. Against the schematic of the
same sign-off run (the cells of its loop run folder at tt, 24 dB) it gave
72.17° against 72.14° for the main loop, 89.40° against 89.44° for the
boosting loop, 49.53° against 49.55° at MIN's drain, and 40.35 against 40.83
for the boosting-loop gain at 100 kHz.

The noise bench was compared with a hand sum at 24 dB
(``tests/test_noise_bench.py``). Each device's drain-current density comes
from the tables at its simulated operating point and is referred to the
differential input with the weights of the design review's finding 4 (MIN
through 1/gm, a current at d through R1h + 1/gm, at s through R1h and at the
output through R1h/(1 + k)), and R1 adds 4kT·2R1h.

.. list-table:: Noise at 24 dB against a hand sum (nV/√Hz)
   :header-rows: 1

   * - Corner
     - MIN
     - R1
     - MLD
     - MBST
     - MOUT
     - MSNK
     - Hand sum
     - Bench
     - Difference
   * - tt
     - 10.87
     - 4.48
     - 6.61
     - 3.76
     - 1.32
     - 4.22
     - 14.68
     - 15.92
     - +8.4 %
   * - ss_hot
     - 12.51
     - 5.56
     - 8.33
     - 4.52
     - 1.58
     - 4.23
     - 17.25
     - 18.67
     - +8.2 %

The tolerance is 20 %, so a single-ended reference (40.2 nV/√Hz in a scratch
run) or a density read as its square root would fail.
