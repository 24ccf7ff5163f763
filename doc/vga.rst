The VGA netlist and its benches
===============================

The whole VGA is written as SPICE from its design record, and every device in
it is a kit device under the kit's name. You write it with

.. code-block:: sh

   davga-sizer netlist designs/vga.toml -o build/netlist/vga.spice \
       --params build/netlist/vga_params.spice --limits signoff/vga.limits.toml

which ``make`` runs. The second file holds the parameters that the benches
take from the record, and ``signoff/vga.toml`` includes it in every
simulation. These are the input common mode (``vcm``) and the common-mode step
bench's run after its step (``cmstep_stop``), which the command works out from
the record's predicted step at the corners of the specification that
``--limits`` names (by default ``signoff/vga.limits.toml``). The rule is given
in *Sizing the VGA*, section The common-mode loop. For the committed record it
is 1200 ns.

The netlist holds no source, no plain R, C or L, and no m=. Repeated devices
are repeated instances, one per finger. ``davga-sizer netlist`` refuses to
write a netlist that breaks any of this.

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
     - differential input at the record's common mode (1.29 V). Every figure
       is taken at exactly 1.29 V, and no tolerance has been run. At ss,
       −40 °C and 1.62 V an input common mode 100 mV low takes the 24 dB gain
       under its row.
   * - outp, outn
     - output
     - differential output, at the source common mode
   * - ibias
     - input
     - 10 µA reference current into the block. Every figure is taken with
       exactly 10 µA, and no tolerance has been run. At ss, −40 °C and 1.62 V
       a current 20 % high takes the 24 dB gain under its row.
   * - g6, g12, g18, g24
     - input
     - one-hot gain select, high = vdd

Subcircuits
-----------

The block is built from subcircuits of its own, which the layout's sub-cells
will follow. Nets that the benches read are nets of the top cell (dp, dn, sp,
sn, c, pbias, the CMFB's mo, ms, xo, cmtail and cmfb, and the tap nets t6p to
t24n), so a bench reaches them as ``v(xdut.dp)``.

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
     - the bank enables from the gain pins, one for each run of units that
       switch together. For the bank at d, a static CMOS NOR (en1, en2, ...)
       is low, and its PMOS switches on, while any pin of its run is high.
       For the bank at the MSNK gates, the same NOR is followed by an
       inverter (ecm1, ecm2, ...), which is high, and its NMOS switches on,
       while any pin of its run is high
   * - vga_bias
     - xbias
     - the NMOS reference diode on ibias, MTAIL at the centre tap c, and the
       PMOS reference that sets pbias
   * - vga_cmfb
     - xcmfb
     - the sense resistors, each two res_high_po segments of 0.35/50 µm,
       from outp and outn to their midpoint mo and from sp and sn to their
       midpoint ms, with no capacitor across them. The error amplifier: the
       pfet_01v8_lvt pair MCO (gate mo, drain xo) and MCS (gate ms, drain
       cmfb) with their wells on their common source cmtail, the tail MCTAIL
       of two PMOS mirror units (10 µA) on pbias, and the NMOS mirror load
       MCDO (diode at xo) and MCDS (drain cmfb), each a single finger of
       MSNK's size. MSNK of both sides on cmfb, and the compensation bank at
       cmfb: MIM units from cmfb to their own far plates (xcm1, xcm2, ...),
       each far plate tied to vss by an nfet_01v8 switch whose gate is one of
       the enables ecm1, ecm2, ...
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

The CMFB holds the output common mode at the source common mode. The sense
resistors average each pair of nodes, so mo carries the output common mode and
ms the source common mode. The error amplifier drives the MSNK gates (cmfb)
directly. When the output common mode rises, MCO takes less of the tail and
MCS more, while the mirror makes MCDS sink only MCO's share. The difference
charges cmfb upward, and MSNK pulls both outputs back down. The amplifier's
gain (its output resistance at cmfb against its gm) gives the loop its gain at
low frequency, and the bank at cmfb sets the crossover at each setting.

The block holds two compensation banks, one at each d node and one at the
MSNK gates. Each setting turns on the first units of each bank, as many as
the record's block.comp.on (at d) and block.cm_comp.on (at the MSNK gates) hold
for its pin, so each bank is as large as its largest count. The record's rail
field names the rail that a bank's units are switched to, vdd through
pfet_01v8 switches at d and vss through nfet_01v8 switches at the MSNK gates.
The switches sit on the rail side of each unit. An off unit's far plate floats
and follows its node, so the unit keeps the charge it held while on, and
switching it back in does not pull the node away. The units on at each setting
are listed in *VGA sizing*, section Compensation.

The ladder is counted in quarter units from the output. Each tap-to-tap section
is whole units in series, followed by a half unit (two units in parallel) and a
quarter unit (four in parallel) where the section needs them, so every ratio is
a ratio of identical res_high_po segments. The only capacitors are the bank
units, ``sky130_fd_pr__cap_mim_m3_1`` with the top plate on the sensitive
node (d or cmfb) and the bottom plate on the unit's own far plate, which its
switch ties to the rail.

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

The op, ac, noise and cmstep benches are plain ngspice decks with a title
line. They feed the block from ``{vdd}``, draw the 10 µA ibias from the same
rail, and set exactly one gain pin high from ``{gset}``. A gset that selects
no pin, or several, makes the deck print no figure, so the run gives no value
and the row fails. The loop and cmloop benches are a command of davga-sizer, described
below, because they must cut the block open.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Figures
   * - op
     - ``benches/op.sp``, post ``benches/op_margins.py``
     - idd_ma (every current drawn from vdd, ibias included), headroom_min_mv,
       headroom_mld_mv, headroom_tail_mv, headroom_snk_mv, headroom_cmfb_mv
   * - ac
     - ``benches/ac.sp``
     - gain_db (differential gain at 100 kHz), bw_mhz (the first frequency
       above 100 kHz where the gain falls 3 dB under gain_db), peak_db (the
       largest gain above 100 kHz less gain_db)
   * - noise
     - ``benches/noise.sp``
     - vn_100k_nv (noise at the differential output, referred to the
       differential input, at 100 kHz, in nV/√Hz)
   * - cmstep
     - ``benches/cmstep.sp``, post ``benches/cmstep_settle.py``
     - cm_settle_ns (settling of the output common mode to 1 %),
       cm_overshoot_pct, cm_peak_mv (the kick), cm_final_mv (the final
       common mode)
   * - loop
     - ``davga-sizer loop``
     - pm_main_deg and gm_main_db (main loop), pm_boost_deg and gm_boost_db
       (boosting loop), t_boost_100k (boosting-loop gain at 100 kHz),
       pm_whole_deg and gm_whole_db (the loop at MIN's drain)
   * - cmloop
     - ``davga-sizer cmloop``
     - pm_cm_deg and gm_cm_db (common-mode loop), t_cm_dc (its gain at 1 kHz)

The ac bench drives each input from an ideal voltage source, differentially at
the record's common mode, and loads the outputs with 1 pF between outp and
outn. The noise bench drives the inputs from one source through an ideal balun
at the common mode, so ngspice refers the output noise to the differential
input, and reads the density on the sweep's point at exactly 100 kHz.

The cmstep bench steps 10 µA into each output at once, with a 1 ns rise 20 ns
into the run, and watches the output common mode, (outp + outn)/2. The deck
first runs an operating point with the step's current applied, which gives the
final value, and writes the settled outputs to ``cmstep_op.txt``. The
transient then starts from the step's zero value and runs for cmstep_stop
after the step. It is sampled every 0.2 ns into ``cmstep_tran.txt``, together
with a marker source that carries the step's timing. The post script measures
from these two files only.

.. list-table:: Measurements of the cmstep post script
   :header-rows: 1

   * - Figure
     - Measured as
   * - step start
     - the marker's 50 % crossing less half the time from its 25 % to its
       75 % crossing, each interpolated between samples
   * - cm_peak_mv
     - the largest excursion from the final value after the step, with the
       sign of the kick
   * - cm_settle_ns
     - the time from the step start to the last entry into a band of 1 % of
       the peak excursion around the final value, interpolated between
       samples
   * - cm_overshoot_pct
     - the largest swing past the final value on the far side from the kick,
       after the peak, in percent of the peak excursion
   * - cm_final_mv
     - the common mode of the operating point with the step applied

The final value never comes from the run's last sample, because every
waveform lies inside a band around its own last sample, and a run cut short
of a slow tail would then pass. A run whose last sample still lies outside
the band fails without a figure instead, and cmstep_stop is long enough that
a run that settles as predicted ends well inside the band. The script also fails on a missing, empty or garbled
file (wrong columns, a word or a short row, a value that is not finite, an
operating point of more than one row, a time that does not rise) and on a
marker without a ramp. Otherwise it only measures, and the cm_settle (at most
500 ns) and cm_overshoot (at most 20 %) rows judge the figures.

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
   * - headroom_cmfb_mv
     - MCO and MCS (body on cmtail, pfet_01v8_lvt tables)
     - xo, cmfb
     - mo, ms
     - cmtail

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
−20 log \|T\| over every crossing of −180° (and −540° and so on). The phase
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

The figures below come from the sign-off run of 2026-12-22 on the schematic
(``signoff run signoff/vga.toml``, signoff 1.6c, on ``designs/vga.toml`` with
its banks at d and at the MSNK gates), as recorded in
``data/schematic_vga.csv``. ``make schematic-figures`` copies a new run's figures
there, together with every loop and cmloop figure from the runs'
``command.log`` files and a SHA-256 fingerprint of the netlist, its bench
parameters, the four decks, the cmstep post script and the probe command's
source. ``make predict`` sets them beside the prediction in *VGA sizing*. The
prediction refuses figures whose fingerprint differs from the current one, so
after a change to the record, the netlist writer, a deck, the post script or
the probe command you run ``signoff run signoff/vga.toml``, ``make
schematic-figures`` and ``make predict`` again.

The run's verdict is OPEN. Every row fails only on the block itself, because
its layout is not drawn yet (and mc_yield because its Monte Carlo bench is not
built either), and each failure is listed in ``signoff/pending``.
Every schematic item passes. The planted-fault check passes, because ``make
symmetry`` catches the fault pair_rows_not_turned.

.. list-table:: Gain (dB) and bandwidth (MHz)
   :header-rows: 1

   * - Corner
     - 6 dB
     - 12 dB
     - 18 dB
     - 24 dB
     - Bandwidth at 6, 12, 18, 24 dB
   * - tt
     - 6.026
     - 12.034
     - 18.080
     - 24.108
     - 38.0, 28.5, 23.4, 39.7
   * - ss_hot
     - 6.038
     - 12.006
     - 18.021
     - 24.009
     - 28.5, 21.7, 18.3, 33.3
   * - ff_cold
     - 6.030
     - 12.062
     - 18.137
     - 24.217
     - 48.3, 36.0, 29.2, 46.6

.. list-table:: Supply current at 1.8 V, headroom at the corner's supply (mV), and noise at 24 dB
   :header-rows: 1

   * - Corner
     - Supply (mA)
     - MIN
     - MLD
     - MTAIL
     - MSNK
     - CMFB pair
     - Noise (nV/√Hz)
   * - tt
     - 1.519
     - 515.3
     - 460.5
     - 335.7
     - 427.0
     - 309.6
     - 17.03
   * - ss_hot
     - 1.521
     - 332.1
     - 373.1
     - 318.9
     - 424.8
     - 264.0
     - 19.47
   * - ff_cold
     - 1.514
     - 724.6
     - 497.0
     - 352.8
     - 430.8
     - 317.2
     - 15.33

.. list-table:: Loop margins and peaking at 6, 12, 18 and 24 dB (phase margins in degrees, gain margins and peaking in dB)
   :header-rows: 1

   * - Corner
     - Main loop
     - Main gain margin
     - Boosting loop
     - Boosting gain margin
     - Loop at MIN's drain
     - Peaking
   * - tt
     - 86.6, 84.4, 84.2, 102.0
     - 22.5, 23.5, 23.0, 15.9
     - 89.5, 89.6, 89.6, 83.7
     - 35.4, 36.6, 35.4, 20.4
     - 69.0, 64.8, 59.3, 53.2
     - 0.00, 0.01, 0.40, 0.50
   * - ss_hot
     - 88.5, 86.7, 86.5, 102.5
     - 23.8, 24.6, 23.8, 15.7
     - 89.8, 90.0, 89.9, 84.1
     - 35.5, 36.7, 35.5, 20.6
     - 70.9, 66.9, 61.2, 53.1
     - 0.00, 0.00, 0.25, 0.57
   * - ff_cold
     - 85.0, 82.6, 82.1, 100.2
     - 21.4, 22.4, 22.3, 16.1
     - 89.2, 89.5, 89.4, 83.7
     - 34.9, 36.1, 34.9, 20.3
     - 67.5, 63.2, 57.9, 53.0
     - 0.00, 0.06, 0.53, 0.50

.. list-table:: Boosting-loop gain at 100 kHz at 6, 12, 18 and 24 dB
   :header-rows: 1

   * - Corner
     - Gain
   * - tt
     - 47.6, 43.0, 47.3, 82.6
   * - ss_hot
     - 36.9, 33.4, 36.8, 60.8
   * - ff_cold
     - 55.6, 50.9, 55.3, 85.4

The common-mode loop is measured twice, by its probe (cmloop) and by the step
bench (cmstep). The crossover is the probe's unity crossing, and the kick is
cmstep's cm_peak_mv.

.. list-table:: Common-mode loop and step
   :header-rows: 1

   * - Corner
     - Setting
     - Loop gain at 1 kHz
     - Margin (deg)
     - Crossover (MHz)
     - Gain margin (dB)
     - Kick (mV)
     - Settling (ns)
     - Overshoot (%)
   * - tt
     - 6 dB
     - 31.51
     - 97.7
     - 2.19
     - 28.6
     - 6.43
     - 206.48
     - 0.00
   * - tt
     - 12 dB
     - 86.56
     - 105.8
     - 6.21
     - 21.3
     - 10.52
     - 99.49
     - 0.00
   * - tt
     - 18 dB
     - 198.2
     - 102.2
     - 5.82
     - 20.7
     - 18.69
     - 115.88
     - 0.00
   * - tt
     - 24 dB
     - 424.9
     - 86.9
     - 8.65
     - 15.2
     - 22.08
     - 72.82
     - 0.00
   * - ss_hot
     - 6 dB
     - 27.86
     - 98.7
     - 1.95
     - 27.7
     - 7.60
     - 229.31
     - 0.00
   * - ss_hot
     - 12 dB
     - 75.83
     - 107.7
     - 5.67
     - 20.5
     - 12.03
     - 112.43
     - 0.00
   * - ss_hot
     - 18 dB
     - 173.6
     - 103.1
     - 4.73
     - 21.3
     - 21.34
     - 144.95
     - 0.00
   * - ss_hot
     - 24 dB
     - 371.0
     - 87.4
     - 6.96
     - 15.3
     - 25.83
     - 89.21
     - 0.00
   * - ff_cold
     - 6 dB
     - 31.28
     - 96.8
     - 2.36
     - 29.4
     - 5.53
     - 191.87
     - 0.00
   * - ff_cold
     - 12 dB
     - 86.36
     - 103.7
     - 6.51
     - 22.1
     - 9.05
     - 92.00
     - 0.00
   * - ff_cold
     - 18 dB
     - 198.6
     - 101.1
     - 6.79
     - 20.5
     - 15.70
     - 98.07
     - 0.00
   * - ff_cold
     - 24 dB
     - 428.3
     - 86.8
     - 10.31
     - 15.0
     - 19.38
     - 61.08
     - 0.00

Every row is met on the schematic at tt, ss_hot and ff_cold. The largest gain
error is +0.217 dB (ff_cold, 24 dB), the least bandwidth 18.3 MHz (ss_hot,
18 dB), the most noise 19.5 nV/√Hz (ss_hot), the least main-loop margin 82.1°
(ff_cold, 18 dB) and the largest supply current 1.521 mA (ss_hot). Of the
common-mode rows, headroom_cmfb is at least 264.0 mV (ss_hot), pm_cm at least
86.77° (ff_cold, 24 dB), cm_gain at least 27.86 (ss_hot, 6 dB) and cm_settle
at most 229.31 ns (ss_hot, 6 dB). The step bench finds no overshoot at any
corner or setting, so cm_overshoot is 0 % everywhere. The crossings are not
run on the schematic.

The response peaks by 0.567 dB at most (ss_hot, 24 dB), under the 1 dB bar of
the peaking row, and by 0.532 dB or less at every other corner and setting. No
corner peaks at 6 dB. These figures hold for an ideal source. A resistance in
series with each input raises the peaking, and 1 kΩ per side takes the 24 dB
setting past the 1 dB bar at tt, ss_hot and ff_cold.

The loop at MIN's drain carries both loops at once, and its margin (53.0° to
70.9°) sets how far the closed loop peaks. Read as a two-pole loop it gives the
peaking of every corner and setting of the first record within 0.11 dB
(*Sizing the VGA*, section Why the response peaks). It is printed, not held by
a row.

The gain-change runs on the schematic of the present record (``signoff sim``
of the gainstep bench, 2026-12-22, ``make gainstep``, figures in *VGA sizing*,
section Gain change while running) show how far a change of setting moves the
output common mode. When the gain changes from 24 dB to 6 dB, the output
common mode departs by 78.2 mV at tt, 69.7 mV at ss_hot, 74.7 mV at ff_cold
and 94.0 mV at ss, 1.62 V and −40 °C. The change from 6 dB to 24 dB departs
by 44.9 mV to 66.1 mV. Both are larger than in the record of commit 935c201,
whose changes departed by 36.0 mV to 61.5 mV. The switches of the bank at the
MSNK gates inject their charge onto the gates when the setting changes, and
MSNK's gm turns it into a common-mode current at the outputs. This is why each
switch is a single 0.5 µm finger (*Sizing the VGA*, section The common-mode
loop). With 2 µm switches, before commit 935c201, the change to 6 dB departed
by 93.0 mV to 136.6 mV. The differential output settles within 14 ns to 22 ns
of the change to 6 dB and within 4 ns to 22 ns of the change to 24 dB, where
the record of commit 935c201 took 18 ns to 66 ns. No row holds these figures.

*VGA sizing*, section Prediction against the schematic, compares these figures
with the sizer's prediction. Of its 201 comparisons, 169 lie within their
tolerances. Gain (within 0.077 dB), bandwidth, supply, the five headrooms
(within 7 mV), noise, peaking, the boosting loop's phase margin and its gain
at 100 kHz, the phase margin at MIN's drain, the common-mode loop gain at
1 kHz (within 8.7 %) and the common-mode settling and overshoot agree at every
sign-off corner and setting. The main-loop phase and gain margins agree at
6 dB to 18 dB. The misses are listed below, each in ``signoff/pending`` under
``brief:miss``.

.. list-table:: Prediction misses against the schematic
   :header-rows: 1

   * - Entry
     - Where
     - Prediction against the schematic
     - Tolerance
   * - schematic_pm_main
     - 24 dB at every sign-off corner
     - 2.12° to 2.43° over (ss_hot: 104.97° against 102.54°)
     - 2°
   * - schematic_gm_main
     - 24 dB at every sign-off corner
     - 1.41 dB to 1.52 dB over (ff_cold: 17.66 dB against 16.14 dB)
     - 1 dB
   * - schematic_gm_boost
     - 6 dB to 18 dB at tt and ss_hot
     - 1.14 dB to 1.78 dB over (ss_hot, 12 dB: 38.48 dB against 36.70 dB)
     - 1 dB
   * - schematic_gm_whole
     - ss_hot, 12 dB
     - 1.08 dB over (38.14 dB against 37.06 dB)
     - 1 dB
   * - schematic_pm_cm
     - 12 dB and 18 dB at every sign-off corner, and ff_cold, 24 dB
     - 3.2° to 8.0° over (ss_hot, 12 dB: 115.67° against 107.65°)
     - 2°
   * - schematic_gm_cm
     - every corner and setting
     - none predicted, against 15.0 dB to 29.4 dB
     - 1 dB

The gain at 24 dB and the common-mode loop gain no longer miss, because the
tables now hold the fingers' own widths and the model reads each device at the
table of its finger. The record of commit 935c201 read MSNK's 7.875 µm
fingers, which the CMFB mirror shares, and MOUT's 7.395 µm fingers from the
5 µm tables. Its output conductance came out high, its gain at 24 dB 0.166 dB
to 0.183 dB low and its common-mode loop gain up to 16.2 % low. The gain at
24 dB now lies 0.065 dB to 0.077 dB under the schematic's, and the common-mode
loop gain 1.5 % to 8.7 % under. The model gives no common-mode gain margin
because its phase stays above −180° up to 10 GHz, while the schematic's loop
crosses −180° 15.0 dB to 29.4 dB under unity, least at 24 dB. The model takes
Bode's return ratio of MSNK's gm with MSNK's gate-drain capacitance left in
place, and above some 30 MHz that capacitance carries the output back to the
gates, so on the record of commit 935c201 the ratio levelled off at 0.06 to
0.3. The probe breaks the gate net itself, and on that record its double
injection fell to about 2·10⁻⁴ at 1 GHz. The probe's injection was also
reproduced on the model of that record once. It gave gain margins of 15.2 dB
to 29.4 dB, within 1 dB only at 12 dB, and phase margins 1.3° to 7.3° under
the schematic's, so it was not kept. Note that the common-mode margin is
predicted high by up to 8.0°, while the schematic's least margin is 86.8°
(ff_cold, 24 dB), far above the 55° of the pm_cm row. The predicted settling,
which sets the step bench's run, lies 2.2 % to 16.6 % under the bench's, and
the run of 1200 ns after the step is more than five times the longest settling
on the schematic.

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
   * - MLD, pfet_01v8 7/4 µm
     - tt, 27 °C
     - 0.1735 V
     - 0.1734 V
     - +0.0 %
   * - MSNK, nfet_01v8 7/1 µm
     - ss, 125 °C
     - 0.1479 V
     - 0.1478 V
     - +0.1 %
   * - MCO, pfet_01v8_lvt 5/1 µm
     - ss, 125 °C
     - 0.2120 V
     - 0.2120 V
     - +0.0 %

Each single-device run is made at the VGS, VDS and VSB written into
``tests/test_margins.py``, and the tolerance is 10 %. Each device is drawn at a
finger width that the tables hold and read at that width's table. MIN's and
MLD's biases lie close to the operating point at tt. MSNK and the CMFB pair's
MCO are taken at their bias in the op bench's ss, 125 °C operating point of
the record of commit 935c201 (MCO with VSG from cmtail to mo and VSD from
cmtail to xo). Before the tables held a width axis, the 7.945 µm and 7.875 µm
fingers read at the 5 µm table gave +4.0 % and −4.8 % (run of commit
935c201).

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
a block whose p-side source net is split into sp and three ``NET__`` pieces, with
a switch, an MBST finger and an MIN drain each on its own piece; the same
block with devices renamed, which gives the same breaks; and blocks whose
break is missing, which fail.

The command was also run once at tt, 24 dB on the block with the input pair
swapped for its RC extraction (``signoff extract`` of ``vga_pair`` with
``parasitics = "rc"``, a scratch configuration, ``--replace``). The MIN drain
break was found on all 80 pieces of dp and dn. Against the schematic of an
earlier record (the cells of that sign-off run's loop folder at tt, 24 dB) it
gave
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
     - 3.77
     - 1.32
     - 6.43
     - 15.46
     - 17.27
     - +11.7 %
   * - ss_hot
     - 12.50
     - 5.56
     - 8.33
     - 4.57
     - 1.60
     - 6.74
     - 18.04
     - 20.04
     - +11.1 %

The figures come from a run of the test on the committed record. The
tolerance is 20 %, so a single-ended reference (40.2 nV/√Hz in a scratch
run) or a density read as its square root would fail.

The cmstep post script's figures are not re-simulated by ``signoff`` either,
so the deck and the script were run on two stand-ins of the block whose step
is known by hand (``tests/test_cmstep.py``). Each stand-in ties each output
to a fixed common mode of 0.9 V, and its step rises over 1 ns.

.. list-table:: cmstep bench on stand-ins against hand calculations
   :header-rows: 1

   * - Stand-in
     - Post script
     - By hand
   * - one pole, 10 kΩ and 2 pF from each output (τ = 20 ns)
     - 92.55 ns, no overshoot
     - 92.61 ns (τ·ln 97.541 plus the 1 ns ramp)
   * - 9.5 kΩ ∥ 2 pF in series with 500 Ω ∥ 1.4 nF, a tail of 5 % of the
       kick with τ = 0.7 µs
     - 1127.10 ns, no overshoot
     - 1127.11 ns
   * - the same tail, run only to 600 ns
     - refused, 2.18 % of the peak excursion left at the last sample
     - a band around the last sample would call it settled at 321.0 ns

The tolerance on settling is 3 %. The same file holds the script's refusals
of missing, empty and garbled files and of a marker without a ramp, and the
deck's refusal of a gset that selects no pin.

The model's step prediction, which sets cmstep_stop, is checked in
``tests/test_model.py``, and the figures below come from a run of those tests.
A step of 10 µA into one node of 10 kΩ and 2 pF gives
a final value of 100.0000 mV, a time constant of 20.0000 ns and 63.2121 mV
after one time constant, as by hand. Two such nodes joined by a third 10 kΩ
give a final value of 66.6667 mV and a slowest time constant of 20 ns, and the whole
waveform lies within 1 µV of the closed form. The network drawn for the step
gives the same common-mode output impedance as the common-mode admittance
matrix at 1 kHz, 100 kHz, 3 MHz, 30 MHz and 300 MHz, to one part in 10⁹.

CI time
-------

A whole CI run (``.ci/run``) of the commit that added the cmstep bench, on a
clean clone limited to two cores with ``taskset -c 0,1`` on 2026-12-22, took
17.3 minutes and ended with SIGNOFF OPEN. The tests took 8.0 minutes, the
specification check of ``signoff run`` (op, ac, noise, loop, cmloop and cmstep
at three corners) 304 s, and the planted-fault check 116 s. The plan's budget
for the whole run is 50 minutes.
