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
     - MLD (gate pbias), MBST (drain s), MOUT (drain out), and the compensation
       MIMs between d and vdd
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

The ladder is counted in quarter units from the output. Each tap-to-tap section
is whole units in series, followed by a half unit (two units in parallel) and a
quarter unit (four in parallel) where the section needs them, so every ratio is
a ratio of identical res_high_po segments. The capacitors are
sky130_fd_pr__cap_mim_m3_1 with the top plate on the sensitive node (d, cmfb
or the sense midpoint) and the bottom plate on a rail or a low-impedance node.

Note that the transistor lines carry no drain and source areas yet, so the
schematic has no junction capacitance. The loop benches need them and will add
them.

Benches
-------

Both benches are plain ngspice decks with a title line. They feed the block
from ``{vdd}``, draw the 10 µA ibias from the same rail, and set exactly one
gain pin high from ``{gset}``. A gset that selects no pin, or several, makes
the deck print no figure, so the run gives no value and the row fails.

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

The ac bench drives the input differentially at the record's common mode and
loads the outputs with 1 pF between outp and outn.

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

The schematic at the sign-off corners
-------------------------------------

The figures below come from the sign-off run recorded in
``data/schematic_vga.csv`` (``signoff run signoff/vga.toml``, signoff 1.6c,
2026-12-22, on the schematic of ``designs/vga.toml``). ``make
schematic-figures`` copies a new run's figures there, with a SHA-256
fingerprint of the netlist, its bench parameters and the two decks, and
``make predict`` sets them beside the prediction in ``doc/sizing.rst``. The
prediction refuses figures whose fingerprint differs from the current
netlist's, so after a change to the record, the netlist writer or a deck you
run ``signoff run signoff/vga.toml``, ``make schematic-figures`` and ``make
predict`` again.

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
     - 48.3, 35.2, 24.1, 15.9
   * - ss_hot
     - 6.008
     - 11.984
     - 17.998
     - 23.973
     - 36.8, 27.3, 18.9, 12.5
   * - ff_cold
     - 6.022
     - 12.056
     - 18.142
     - 24.247
     - 60.9, 43.9, 29.9, 19.6

.. list-table:: Supply current at 1.8 V and headroom at the corner's supply
   :header-rows: 1

   * - Corner
     - Supply (mA)
     - MIN (mV)
     - MLD (mV)
     - MTAIL (mV)
     - MSNK (mV)
   * - tt
     - 1.215
     - 521
     - 450
     - 333
     - 317
   * - ss_hot
     - 1.241
     - 345
     - 357
     - 312
     - 281
   * - ff_cold
     - 1.192
     - 726
     - 489
     - 353
     - 349

Every gain, bandwidth, supply and headroom row is met on the schematic. The
largest gain error is +0.247 dB (ff_cold, 24 dB), the least bandwidth
12.5 MHz (ss_hot, 24 dB) and the least headroom 281 mV (MSNK, ss_hot). The
response peaks by 0.75 dB to 2.39 dB, and 11 of the 12 corner-settings peak
by more than the 1 dB of the peaking row (most at ff_cold, 18 dB). That miss is listed in
``signoff/pending``, and the compensation that causes it is repaired in the
main-loop step.

``doc/sizing.rst`` compares these figures with the sizer's prediction. Every
figure lies within its tolerance but one. At ss_hot, 24 dB the prediction is
23.838 dB against 23.973 dB (−0.135 dB, tolerance 0.1 dB), because the model's
output conductance is 8.5 % high. An operating point of the block at ss_hot
gave MOUT 418 µA and 45.9 µS and MSNK 33.6 µS, where the model takes 435 µA,
51.4 µS and 35.5 µS. MOUT's gds/ID from the 5 µm table lies 7 % over the
kit's 7.395 µm width bin, and the block's mirrors carry 4 % less than their
ideal ratios. The miss is listed in ``signoff/pending``.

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
