Device characterisation
=======================

The sizer never simulates a device while it sizes. It reads every small-signal
figure from gm/ID tables of the kit's devices and every mismatch figure from a
Pelgrom fit, both made by ngspice from the kit's own models and committed under
``data/``. This page tells you what the tables and the fit hold, how to read
them, and how far they agree with independent runs.

gm/ID tables
------------

``davga-sizer tables`` sweeps nfet_01v8, pfet_01v8 and pfet_01v8_lvt at the
process corners tt, ss and ff and at −40 °C, 27 °C and 125 °C, using the
sections of ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``. Each
device, corner and temperature is one ngspice run with one thread in its own
folder under ``build/tables/``, and each finger width is a run of its own. Every
length and gate voltage of the run is its own instance of nf = 1 with its own
gate source, all sharing ideal drain and body sources, so one operating point gives every curve at one drain
and body voltage. Each operating point is followed by a 1 MHz AC analysis,
which gives Cgg from the gate current, and a .noise analysis at 100 kHz, which
gives the drain-current noise of every instance from ngspice's per-device noise
contributions.

.. list-table:: Axes
   :header-rows: 1

   * - Axis
     - Values
   * - W (µm), one finger
     - 0.5, 1, 2, 5, 7 for nfet_01v8, 1, 2, 5, 7 for both pfets
   * - L (µm)
     - 0.15, 0.25, 0.5, 1, 2, 4, 8 (pfet_01v8_lvt from its minimum of 0.35)
   * - VGS (V)
     - 0 to 1.8 in steps of 25 mV, trimmed as described below
   * - VDS (V)
     - 0.2, 0.5, 0.9, 1.4
   * - VSB (V)
     - 0, 0.3, 0.6 for nfet_01v8, 0 for both pfets

.. list-table:: Columns
   :header-rows: 1

   * - Column
     - Unit
     - Content
   * - l_um, vds, vsb, vgs
     - µm, V
     - the axes, as magnitudes for the pfets
   * - id_w
     - A/µm
     - drain current per µm of width
   * - gm_id, gmb_id, gds_id
     - 1/V
     - gm, gmb and gds, each divided by ID
   * - ft_hz
     - Hz
     - gm/(2π·Cgg)
   * - vdsat, vth
     - V
     - the model's VDSAT and VTH at that bias, as magnitudes
   * - cgg_w
     - F/µm
     - gate capacitance with the drain, source and body at AC ground, overlap included
   * - cgd_w, cgs_w
     - F/µm
     - the gate's share of Cgg towards the drain and towards the source, overlap included
   * - cdg_w, cds_w
     - F/µm
     - the drain's intrinsic transcapacitance to the gate and to the source, by which its current
       lags the voltage that drives it, read from the model's operating point
   * - css_w, csg_w
     - F/µm
     - the source's own intrinsic capacitance and its share of a gate swing, each with the source
       overlap, read from the model's operating point
   * - sid_w
     - A²/Hz/µm
     - drain-current noise density at 100 kHz per µm of width, flicker, thermal and
       the model's series resistances together

Note that the model's own ``cgg`` vector leaves out the gate overlap
capacitance, which is why Cgg comes from the gate current. At L = 0.15 µm the
overlap is 40 % of Cgg. Cgd and Cgb come from two more 1 MHz AC analyses at
each bias, in which the drain source and then the body source is driven along
with the gates, each being the fall of the gate current divided by 2πf. The
columns cgd_w and cgs_w hold Cgd and Cgg − Cgd − Cgb in F/µm, and cgd_w keeps
its sign, because the kit's pfet_01v8 at ff and L = 0.15 µm gives a slightly
negative Cgd in saturation. The model's intrinsic charges at the
operating point give the rest: cdg_w and cds_w are −cdg and cds, the drain
current's lag behind the gate and the source, and css_w and csg_w are css and
−csg, each with the source overlap Cgs − (−cgs) added. In saturation about
40 % of the channel charge follows the drain, which is why a long input pair
delays its own transconductance.

Each curve keeps only its strong-inversion side: from the highest gate voltage
down to the point where gm/ID stops rising, with gm/ID of at least 2 1/V and
ID/W of at least 1 nA/µm. One gm/ID then gives one bias. The kit's pfet models
put a dip or a plateau of gm/ID into weak inversion at several lengths, so
those curves end early. The table then refuses a higher gm/ID rather than
return a bias the model does not give uniquely.

.. list-table:: Highest gm/ID in the tables, least and greatest over the curves of one file (1/V)
   :header-rows: 1

   * - Device
     - −40 °C
     - 27 °C
     - 125 °C
   * - nfet_01v8 (tt)
     - 30.6 to 36.0
     - 23.8 to 28.3
     - 17.9 to 21.5
   * - pfet_01v8 (tt)
     - 19.5 to 22.3
     - 15.3 to 23.8
     - 11.7 to 20.4
   * - pfet_01v8_lvt (tt)
     - 21.4 to 32.6
     - 19.5 to 25.9
     - 16.1 to 19.0

The least values belong to the shortest pfet lengths. For example, pfet_01v8 at
L = 0.15 µm and 125 °C stops at 11.7 1/V, and pfet_01v8 at L = 2 µm to 8 µm
and 27 °C stops near 17.3 1/V.

Files
~~~~~

The tables are ``data/gmid/DEVICE_CORNER_TEMPERATURE.csv``, for example
``nfet_01v8_ss_125.csv`` or ``pfet_01v8_lvt_ff_m40.csv``. Each begins with
comment lines that name the generating command, the kit section, the finger
widths and the units, followed by a header line and one row per bias. Every
width of a device, corner and temperature shares one file, whose first column
is the finger width, so the 27 files range from 0.5 MB (pfet_01v8 at −40 °C)
to 2.8 MB (nfet_01v8 at 125 °C) and hold 36.7 MB in all.

A full build is 117 ngspice runs, one for each device, corner, temperature and
finger width. ``davga-sizer tables --width`` runs the widths given and merges
their rows into the files, keeping the rows of every other width. The 5 µm
rows were built first, in 27 runs that took 6.1 minutes of wall time with
``--jobs 6`` on this machine's 8 cores. The other 90 widths took 14.4 minutes
with ``--jobs 5``. Run ``make tables`` after the kit changes, and ``make
figures`` to redraw the figures below.

``make test`` regenerates one slice in a single ngspice run (nfet_01v8, tt,
27 °C, L = 2 µm) and compares every row and figure with the committed file
within 0.02 %. Both come from the same deck, so only the five significant
digits of the CSV separate them.

Lookup
~~~~~~

``tables.load(device, corner, temperature)`` gives a whole file as a pandas
DataFrame of every width, which you can query, for example
``load("nfet_01v8", "tt", 27).query("w_um == 7 and l_um == 1")``.
``tables.lookup(device, corner, temperature, l_um, vds, vsb, gm_id, w_um=...)`` returns
ID/W, gm/ID, gmb/ID, gds/ID, fT, VDSAT, VTH, the capacitances per µm and the
noise density, and the VGS that goes with them, at one finger width that the
tables hold. Along each curve it interpolates linearly in gm/ID with scipy. Between curves it interpolates linearly in
VDS, VSB and temperature, and in log L between lengths. ID/W, gds/ID, fT,
Cgg/W, Cgs/W and the noise density are interpolated on a log scale, the other
capacitances linearly, because Cgd can change sign. At a table length, drain or body voltage, the
lookup uses that curve alone.

A corner must be one of tt, ss and ff. A point outside any axis, or a gm/ID
outside a curve that the point needs, is refused with a ``TableError`` whose
message begins with the axis (``w_um``, ``temperature``, ``l_um``, ``vds``,
``vsb`` or ``gm_id``). A finger width is never interpolated, because the kit
bins its models by width, so a width even 5 nm off a table width is refused
with a message that names it. Nothing is extrapolated. A missing file, a wrong header, a row with
a wrong field count or a field that is not a number is refused as well.

Figures
~~~~~~~

The figures below were drawn by ``davga-sizer figures`` from the committed
tables. Each shows ID/W and fT against gm/ID at L = 1 µm and |VDS| = 0.5 V for
every corner and temperature.

.. figure:: figures/gmid_nfet_01v8.png

   nfet_01v8, from ``data/gmid/nfet_01v8_*.csv``.

.. figure:: figures/gmid_pfet_01v8.png

   pfet_01v8, from ``data/gmid/pfet_01v8_*.csv``. The 27 °C curves show the
   weak-inversion plateau near 17 1/V.

.. figure:: figures/gmid_pfet_01v8_lvt.png

   pfet_01v8_lvt, from ``data/gmid/pfet_01v8_lvt_*.csv``.

In the gm/ID plane the three process corners nearly coincide at each
temperature, while temperature moves the curves far apart. The corners differ
in threshold voltage (for nfet_01v8 at L = 1 µm and 27 °C, VTH is 0.574 V at
ff, 0.590 V at tt and 0.605 V at ss), which the gm/ID plane hides.

Pelgrom fit
-----------

``davga-sizer mismatch`` runs the kit's ``tt_mm`` section, in which every
instance of a kit device draws its own mismatch. Each deck holds 200 instances
of one size, and its ``.option seed`` is fixed (4101 to 4124, one seed a deck,
listed in ``data/pelgrom_samples.csv``). Two runs gave identical files.

* ΔVTH of each FET comes from the model's VTH at |VGS| = 0.9 V and
  |VDS| = 50 mV.
* β of each FET comes from the peak gm of a VGS sweep at |VDS| = 50 mV,
  β = gm,max/VDS, which a pure threshold shift does not move.
* ΔR/R of each res_high_po comes from the voltage at 100 µA.

Each FET is run at six sizes from 0.5 µm² to 100 µm² (W/L = 1/0.5, 2/0.75,
2.5/2, 5/3, 8/5 and 10/10 µm), and res_high_po at five sizes from 0.69 µm² to
46 µm² (W/L = 0.69/1, 0.69/4, 1.41/3, 2.85/4 and 5.73/8 µm) plus the ladder
unit. The fit is σ = A/√(W·L) by least squares on the
relative deviations, and the residual is the rms relative deviation of the
sizes from the fitted line.

.. list-table:: Fitted coefficients (``data/pelgrom.csv``)
   :header-rows: 1

   * - Device
     - A of one device
     - Pair, √2·A
     - Residual
     - Kit constant
   * - nfet_01v8, VTH
     - 3.53 mV·µm
     - 4.99 mV·µm
     - 19.6 %
     - 3.356 mV·µm
   * - pfet_01v8, VTH
     - 5.73 mV·µm
     - 8.10 mV·µm
     - 6.1 %
     - 5.856 mV·µm
   * - pfet_01v8_lvt, VTH
     - 10.74 mV·µm
     - 15.18 mV·µm
     - 2.4 %
     - 10.89 mV·µm
   * - res_high_po, R
     - 2.82 %·µm
     - 3.99 %·µm
     - 3.7 %
     - 2.06 %·µm (body only)

The coefficients are those of one device against its nominal value. The
mismatch of two matched devices is √2 times larger, and ``data/pelgrom.csv``
holds both. The kit scales the nfet's threshold mismatch with an extra length
and width factor, which is 1.51 at 1/0.5 µm, so small nfets lie above the line
and the nfet residual is large. Large nfets lie below it, and at 100 µm² the
measured σ is 14 % under the line, so the fit errs on the safe side for the
input pair. The kit applies no such factor to the pfets' mismatch.

The kit's models hold no β mismatch, because their mobility and oxide mismatch
lines are commented out. The fitted Aβ (0.07, 0.12 and 0.51 %·µm for one
device) is the threshold draw acting through the mobility term, and it does not
follow 1/√(W·L) (residuals of 11 % to 36 %). Treat the independent β mismatch
as zero.

The res_high_po coefficient is larger than the kit's body constant because
every size carries a share of the head resistance, whose mismatch scales with
1/√W alone. The R2 ladder unit candidate is W/L = 5.73/0.5 µm, 101.08 Ω
nominal at tt and 27 °C, with σ(ΔR/R) = 1.67 % for one unit (2.36 % for a pair).
The unit is one of the six sizes of the res_high_po fit, and the fitted line gives the same 1.67 % at its size. Magic's device generator for the kit sets
a least res_high_po length of 0.5 µm, so 100 Ω exactly (L = 0.48 µm) is not
used.

.. figure:: figures/pelgrom.png

   σ against 1/√(W·L) with the fitted lines, drawn by
   ``davga-sizer mismatch --plot doc/figures/pelgrom.png`` from the run that
   wrote ``data/pelgrom.csv``.

The full fit is 25 ngspice runs (one nominal run that picks the unit length and
24 mismatch decks). With ``--jobs 8`` on this machine it took 20 s.

Second opinions
---------------

Every kind of figure that the tables and the fit report was compared once with
an independent ngspice run, tightly enough to catch a factor of 2 or a wrong
sign. The comparisons are tests, ``tests/test_tables_second_opinion.py`` and
the pair test in ``tests/test_mismatch.py``, and they run in CI. The figures
below are from one run of ``python3 -m pytest -s`` on those files on this
machine.

Table points
~~~~~~~~~~~~

Each device was compared at tt, 27 °C, L = 1 µm, VDS = 0.5 V and
gm/ID = 12 1/V (nfet_01v8 at VSB = 0.3 V) with one device of another width
carrying the table's ID/W. The bias of that device is found without the
tables: an ideal current source forces the current and a high-gain loop sets
the gate so that the drain sits at VDS. Its noise is read with the drain fed
through a large inductor, as gate-referred noise times gm². Its fT is read
both from gm and the gate current and from the AC short-circuit current gain
at 1 MHz. The tolerances are 10 % for every figure but the noise (20 %) and
VGS (25 mV).

.. list-table:: Table against a direct device of W = 20 µm, nf = 1, difference in % of the direct value
   :header-rows: 1

   * - Figure
     - nfet_01v8
     - pfet_01v8
     - pfet_01v8_lvt
   * - VGS at the table ID/W
     - +5.8 mV
     - −13.8 mV
     - −11.4 mV
   * - gm/ID
     - −2.8
     - +0.1
     - −3.3
   * - gds/ID
     - +4.0
     - −2.4
     - +12.9 (miss)
   * - fT, gm/(2π·Cgg)
     - −4.0
     - +1.9
     - −9.3
   * - fT, current gain
     - −3.7
     - +2.1
     - −9.2
   * - Cgg/W
     - +1.2
     - −1.8
     - +6.6
   * - VTH
     - +0.4
     - −1.1
     - −5.8
   * - VDSAT
     - −2.1
     - +1.9
     - 0.0
   * - noise density
     - −4.0
     - +6.3
     - −13.1

A 20 µm finger, which no table holds, falls into another width bin of the
kit's models, and the test reads it at the 5 µm table to show what a width off
the tables costs. The pfet_01v8_lvt bin at 20 µm has a VTH 27 mV above that of
the 5 µm bin, and its gds/ID misses the 10 % tolerance (0.2340 against
0.2074 1/V, +12.8 %), a listed miss. Read at its own table width, each device
agrees closely: at W = 10 µm in two fingers of 5 µm every figure of every
device lies within 0.7 % and VGS within 0.2 mV, and at W = 14 µm in two fingers
of 7 µm and at one 2 µm finger, each read at its own table, every figure lies
within 0.7 % and VGS within 0.3 mV (run of ``tests/test_tables_second_opinion.py``,
2026-12-22). A further nfet_01v8 point at L = 0.15 µm, W = 20 µm gives an fT
of 27.1 GHz from the table against 25.0 GHz from the current gain (+8.3 %).

Body effect
~~~~~~~~~~~

gmb/ID was compared with an nfet_01v8 source follower (W/L = 20/2 µm, gate at
1.4 V DC, drain at 1.8 V, body on ground, an ideal 100 µA sink at the source).
The tables are read at the follower's own VSB and VDS, and
gm/(gm + gmb + gds) is compared with the AC gain at 100 kHz within 1 %.

.. list-table:: Source follower gain
   :header-rows: 1

   * - Corner
     - VSB, VDS (V)
     - From the tables
     - AC run
     - Difference
   * - tt, 27 °C
     - 0.473, 1.327
     - 0.8351
     - 0.8360
     - −0.11 %
   * - ss, 125 °C
     - 0.468, 1.332
     - 0.8300
     - 0.8301
     - −0.01 %

A gate at 1.2 V, as in the VGA, would put VDS at 1.49 V, outside the tables'
VDS axis, so the follower runs at 1.4 V.

Matched pairs
~~~~~~~~~~~~~

The fitted threshold coefficient was compared with a Monte Carlo of 1000
diode-connected pairs at 5 µA each, at sizes outside the fit. The standard
deviation of VGS1 − VGS2 must be √2·A/√(W·L) within 9.1 %, three standard
errors of this deck and of the fit together.

.. list-table:: Pair offset
   :header-rows: 1

   * - Pair
     - Seed
     - Measured σ
     - From the fit
     - Ratio
   * - nfet_01v8, 6/1.5 µm
     - 5101
     - 1.663 mV
     - 1.662 mV
     - 1.00
   * - pfet_01v8_lvt, 4/2.5 µm
     - 5102
     - 3.515 mV
     - 4.803 mV
     - 0.73 (miss)

The pfet_01v8_lvt pair misses. Its threshold draws are as fitted (4.79 mV for
the difference), but in the kit's lvt models a higher threshold also raises
the mobility, so VGS at a fixed current moves by only 0.74 to 0.90 of the
threshold shift, depending on the current. The fitted pfet_01v8_lvt
coefficient therefore overstates the offset of an lvt pair by up to 1.37
times. A yield estimate built on it errs on the safe side. This miss is listed
in ``signoff/pending``, and its test is kept as an expected failure that turns
into a failure if the kit changes.

Passives and the tap switch
---------------------------

The sizer reads the R2 ladder unit, the sense resistor, the MIM capacitors, the
on-resistance of the tap switch and the drain junctions of the FETs from
``data/passives.csv``, made by ``davga-sizer passives`` (``make passives``).
Every library section of ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``
that the file needs runs at −40 °C, 27 °C and 125 °C, each in one ngspice run
with one thread and its own folder under ``build/passives/``, 15 runs in all.
The decks hold no random draws, and two runs gave identical files.

The kit's passive corners are the sections tt (nominal), hh (resistors and
capacitors high) and ll (both low), which carry typical transistors. The
transistor corners are the sections tt, ss and ff, which carry nominal
passives.

.. list-table:: Measurements
   :header-rows: 1

   * - Kind
     - Device and size
     - Sections
     - Temperatures
     - Method
   * - resistance
     - res_high_po, the ladder unit W/L = 5.73/0.5 µm and the sense segment
       W/L = 0.35/50 µm
     - tt, hh, ll
     - −40, 27, 125 °C
     - voltage at 100 µA in an operating point
   * - capacitance
     - cap_mim_m3_1, 10 × 10 µm and 20 × 20 µm
     - tt, hh, ll
     - 27 °C
     - imaginary part of the current of a 1 V AC source at 1 MHz, C = Im(I)/(2πf)
   * - ron_w
     - nfet_01v8, W/L = 5/0.15 µm, nf = 1, VDS = 0
     - tt, ss, ff
     - −40, 27, 125 °C
     - W over the real part of the drain admittance at 1 kHz
   * - drain_cap_w
     - nfet_01v8, pfet_01v8 and pfet_01v8_lvt, W/L = 5/0.5 µm, off
     - tt, ss, ff
     - 27 °C
     - imaginary part of the drain current at 1 MHz, divided by W
   * - junction_w
     - the same devices and bias
     - tt, ss, ff
     - 27 °C
     - as drain_cap_w, less the current into the gate's own 0 V source
   * - ron_w (compensation switch)
     - pfet_01v8, W/L = 5/0.15 µm, nf = 1, VDS = 0
     - tt, ss, ff
     - −40, 27, 125 °C
     - as the tap switch, with source and bulk at the supply and the gate at 0 V
   * - body_cap
     - res_high_po, the ladder unit and the sense segment
     - tt, hh, ll
     - 27 °C
     - imaginary part of the current of a 1 V AC source at 1 MHz on both terminals, body on ground

The switch runs with its drain and source both at VSB above the bulk and its
gate at VSB + VGS, over VGS = 0.8 V to 1.8 V in steps of 0.1 V and
VSB = 0.3, 0.45, 0.6 and 0.75 V. The off devices have their gate, source and
bulk tied together, ad = as = W·0.29 µm and pd = ps = 2·(W + 0.29) µm, and
their drain reverse biased from the bulk by 0.5 V and 1.0 V.

The compensation switch's rows use kind ron_w with vgs holding VSG, from 1.5 V
to 2.0 V in steps of 0.1 V, and vsb = 0. junction_w leaves out the gate
overlap that drain_cap_w holds, which is 5 % of it for pfet_01v8_lvt and 36 %
for nfet_01v8. The body capacitance of res_high_po comes from the kit's
poly-to-substrate element, an area term over the resistor's width and its
length plus 2.08 µm of heads, so it is 1.57 fF for a ladder unit at tt.

The MIM and body runs also take place at −40 °C and 125 °C, and the command
refuses to write the file if either differs from 27 °C by more than 1 ppm.
Neither model has a temperature term, so only the 27 °C rows are kept.

File
~~~~

``data/passives.csv`` begins with comment lines that name the generating
command, the kit library and its sections, and the method and unit of each
kind. One header line and 516 rows follow, one row per value.

.. list-table:: Columns
   :header-rows: 1

   * - Column
     - Content
   * - kind
     - resistance (ohm), capacitance (F), ron_w (ohm·µm), drain_cap_w or junction_w (F/µm), or
       body_cap (F)
   * - device
     - res_high_po, cap_mim_m3_1, nfet_01v8, pfet_01v8 or pfet_01v8_lvt
   * - section
     - library section, tt, ss, ff, hh or ll
   * - temp_c
     - temperature in °C
   * - w_um, l_um
     - drawn width and length in µm
   * - vgs, vsb
     - gate-to-source and source-to-bulk voltage of the switch, empty for other kinds
   * - vdb
     - reverse drain-to-bulk voltage of an off device as a magnitude, empty for other kinds
   * - value
     - the measured value, six significant digits
   * - unit
     - the unit of value, fixed by the kind

Results
~~~~~~~

The figures below are from ``davga-sizer passives --jobs 4`` on this machine,
which wrote the committed file in 21 s of wall time.

.. list-table:: res_high_po (Ω)
   :header-rows: 1

   * - Resistor
     - Section
     - −40 °C
     - 27 °C
     - 125 °C
   * - unit, 5.73/0.5 µm
     - tt
     - 99.87
     - 101.08
     - 103.68
   * - unit, 5.73/0.5 µm
     - hh
     - 112.91
     - 114.28
     - 117.24
   * - unit, 5.73/0.5 µm
     - ll
     - 86.46
     - 87.48
     - 89.70
   * - sense segment, 0.35/50 µm
     - tt
     - 49 285
     - 50 710
     - 53 783
   * - sense segment, 0.35/50 µm
     - hh
     - 56 099
     - 57 722
     - 61 220
   * - sense segment, 0.35/50 µm
     - ll
     - 42 022
     - 43 237
     - 45 856

In the kit's res_high_po model the body has a temperature coefficient and the
contact heads have none. The head term is one resistance of 345.8 Ω·µm over
the effective width plus 0.156 µm, which covers both ends. Widths under
0.69 µm are narrowed by a further 0.0672·(0.69 − W) µm, so the 0.35 µm segment
is 0.326 µm wide in the model.

.. list-table:: cap_mim_m3_1 at 27 °C
   :header-rows: 1

   * - Section
     - Area part (fF/µm²)
     - Perimeter part (fF/µm)
   * - tt
     - 1.9998
     - 0.1517
   * - hh
     - 2.2293
     - 0.2782
   * - ll
     - 1.7800
     - 0.0491

The two parts are solved from the two squares, C = area·W·L +
perimeter·2·(W + L). The kit's formula is C = ca·(W + dw)·(L + dw), and its
small constant term ca·dw² is shared between the two parts. The two-part form
therefore reproduces both measured sizes exactly, stays within 0.1 % of the
kit's formula for sides of 5 µm and more, and falls 0.9 % under it at 2 × 2 µm
in section hh.

.. list-table:: Ron·W of the tap switch at VSB = 0.45 V (Ω·µm)
   :header-rows: 1

   * - Section
     - Temperature
     - VGS = 0.8 V
     - 1.1 V
     - 1.4 V
     - 1.8 V
   * - tt
     - −40 °C
     - 28 159
     - 1591
     - 843
     - 628
   * - tt
     - 27 °C
     - 16 494
     - 1929
     - 1095
     - 808
   * - tt
     - 125 °C
     - 11 167
     - 2259
     - 1382
     - 1032
   * - ss
     - −40 °C
     - 63 792
     - 2080
     - 1040
     - 724
   * - ss
     - 27 °C
     - 27 825
     - 2298
     - 1248
     - 883
   * - ss
     - 125 °C
     - 15 747
     - 2607
     - 1536
     - 1117
   * - ff
     - −40 °C
     - 14 454
     - 1403
     - 774
     - 545
   * - ff
     - 27 °C
     - 10 578
     - 1563
     - 907
     - 732
   * - ff
     - 125 °C
     - 10 082
     - 2413
     - 1510
     - 1154

At −40 °C and 27 °C the sections order as expected at every point, ss above
tt above ff. At 125 °C they do not. Ron·W of section ff lies above that of tt
from VGS = 1.0 V up and above that of ss from VGS = 1.7 V up, at every VSB
(1154 against 1117 Ω·µm at 1.8 V and VSB = 0.45 V). You must therefore take
the worst case of the switch over all three sections rather than assume ss.

Near the threshold the grid is coarse. From VGS = 0.8 V to 0.9 V, Ron·W falls
by up to 10.7 times (ss, −40 °C, VSB = 0.75 V), and a linear value between
those two points overstates it.

The model's own gds leaves out the kit's diffusion sheet resistance, which the
kit places outside the channel as rsh·nrd and rsh·nrs with nrd = nrs = 0.14/W.
At tt, 27 °C, VGS = 1.1 V and VSB = 0.45 V, W/gds alone is 1806.7 Ω·µm,
6.3 % under the tabulated 1928.7 Ω·µm, which is why the table reads the drain
admittance instead.

.. list-table:: Drain capacitance of an off device per µm of width at 27 °C (fF/µm)
   :header-rows: 1

   * - Device
     - Section
     - VDB = 0.5 V
     - VDB = 1.0 V
   * - nfet_01v8
     - tt
     - 0.768
     - 0.689
   * - nfet_01v8
     - ss
     - 0.837
     - 0.746
   * - nfet_01v8
     - ff
     - 0.692
     - 0.626
   * - pfet_01v8
     - tt
     - 0.522
     - 0.457
   * - pfet_01v8
     - ss
     - 0.549
     - 0.479
   * - pfet_01v8
     - ff
     - 0.493
     - 0.431
   * - pfet_01v8_lvt
     - tt
     - 0.476
     - 0.412
   * - pfet_01v8_lvt
     - ss
     - 0.504
     - 0.436
   * - pfet_01v8_lvt
     - ff
     - 0.445
     - 0.386

This is the junction and overlap capacitance of an off device with the
diffusion given above, to be used as an estimate for a drain node.

Lookup
~~~~~~

``passives.load()`` reads ``data/passives.csv`` once and returns an object
with the methods below. Every value is interpolated linearly between table
points.

.. list-table:: Reader
   :header-rows: 1

   * - Method
     - Returns
   * - ``unit_ohm(res_corner, temp_c)``
     - ladder unit in Ω
   * - ``sense_segment_ohm(res_corner, temp_c)``
     - sense segment in Ω
   * - ``mim_parts(cap_corner)``
     - area part in F/µm² and perimeter part in F/µm
   * - ``mim_f(cap_corner, w_um, l_um)``
     - capacitance of a W × L MIM in F
   * - ``switch_ron_ohm_um(process, temp_c, vgs, vsb)``
     - Ron·W of the tap switch in Ω·µm
   * - ``drain_cap_f_per_um(device, process, vdb)``
     - drain capacitance per µm of width in F/µm, at 27 °C

``res_corner`` and ``cap_corner`` are typ, high or low, which stand for the
sections tt, hh and ll. ``process`` is tt, ss or ff. A name outside these, a
point outside the table on any axis (−40 °C to 125 °C, VGS 0.8 V to 1.8 V,
VSB 0.3 V to 0.75 V, VDB 0.5 V to 1.0 V) or a MIM side that is not positive is
refused with a ``PassivesError`` whose message begins with the argument name,
for example ``temp_c:``. Nothing is extrapolated. A missing file, a wrong
header, a row with a wrong field count or a field that is not a number is
refused with the file and line, and so is a file that lacks any of the rows
listed above.

Checks
~~~~~~

``tests/test_passives.py`` runs in CI. It regenerates the run of section tt at
27 °C and compares its 54 values with the committed file within 0.05 %. It
also checks the committed file against figures from elsewhere, listed below
from one run of ``python3 -m pytest -s tests/test_passives.py``.

.. list-table:: Committed values against independent figures
   :header-rows: 1

   * - Value
     - File
     - Reference
     - Tolerance
   * - ladder unit, tt, 27 °C
     - 101.078 Ω
     - 101.08 Ω from the Pelgrom run (``data/pelgrom.csv``)
     - 0.2 %
   * - sense segment, tt, 27 °C
     - 50 710.4 Ω
     - 50 710.4 Ω by hand from the kit's res_high_po formula
     - 5 %
   * - MIM area part, tt
     - 1.9998 fF/µm²
     - 2 fF/µm², the kit's nominal sw_cap_mim_ca
     - 10 %
   * - Ron·W, tt, 27 °C, VGS = 1.1 V, VSB = 0.45 V
     - 1928.7 Ω·µm
     - 1932.4 Ω·µm from a 1 mV DC step across the switch
     - 1 %

The test further checks that the unit resistor orders high above typ above low
at every temperature and that Ron·W falls as VGS rises at every section,
temperature and VSB.
