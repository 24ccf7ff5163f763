# gm/ID table second opinions

import math
from dataclasses import dataclass
from pathlib import Path

import pytest

from davga_sizer import spice, tables

# Tolerances
# The 20 um direct device lies in another W bin of the kit than the 5 um table device, and a factor of 2 is still 50 % away
FIGURE_TOLERANCE = 0.10
# Flicker noise is binned in W as well, so the noise density gets twice the room of the other figures
NOISE_TOLERANCE = 0.20
# A factor of 2 in ID/W moves VGS by ln 2 / (gm/ID), which is 58 mV at gm/ID = 12 1/V
VGS_TOLERANCE_V = 0.025
# gmb/ID off by 2x moves the follower gain by about 0.15 and a wrong sign by about 0.4
GAIN_TOLERANCE = 0.01

CORNER = "tt"
TEMPERATURE = 27
SUPPLY_V = 1.8
AC_HZ = 1e6
LOOP_GAIN = 1e5
# Feeds the drain at DC and is 630 Mohm at 100 kHz, far above the device output resistance
FEED_HENRY = 1e3

POINTS = {
    "nfet_01v8": dict(l_um=1.0, vds=0.5, vsb=0.3, gm_id=12.0),
    "pfet_01v8": dict(l_um=1.0, vds=0.5, vsb=0.0, gm_id=12.0),
    "pfet_01v8_lvt": dict(l_um=1.0, vds=0.5, vsb=0.0, gm_id=12.0),
}
SHORT_POINT = dict(l_um=0.15, vds=0.5, vsb=0.3, gm_id=12.0)

# Direct device sizes as (W um, nf): a 20 um finger that no table holds, read at the 5 um table, and fingers of
# 5, 7 and 2 um, each read at its own table width
SIZES = ((20.0, 1), (10.0, 2), (14.0, 2), (2.0, 1))

# Source follower
FOLLOWER_WIDTH_UM = 20.0
FOLLOWER_LENGTH_UM = 2.0
FOLLOWER_GATE_V = 1.4
FOLLOWER_CURRENT_A = 100e-6
FOLLOWER_CORNERS = (("tt", 27), ("ss", 125))

# Figures compared with the direct device, as (table column, label, unit, tolerance)
FIGURES = {
    "vgs": ("vgs", "VGS at the table ID/W", "V", VGS_TOLERANCE_V),
    "gm_id": ("gm_id", "gm/ID", "1/V", FIGURE_TOLERANCE),
    "gds_id": ("gds_id", "gds/ID", "1/V", FIGURE_TOLERANCE),
    "ft_hz": ("ft_hz", "fT, gm/(2 pi Cgg) with Cgg from the gate current", "Hz", FIGURE_TOLERANCE),
    "ft_ac": ("ft_hz", "fT, AC current gain", "Hz", FIGURE_TOLERANCE),
    "cgg_w": ("cgg_w", "Cgg/W from the gate current", "F/um", FIGURE_TOLERANCE),
    "vth": ("vth", "VTH", "V", FIGURE_TOLERANCE),
    "vdsat": ("vdsat", "VDSAT", "V", FIGURE_TOLERANCE),
    "sid_w": ("sid_w", "SID/W at 100 kHz", "A^2/Hz/um", NOISE_TOLERANCE),
}


def say(message: str) -> None:
    print(f"second opinion: {message}", flush=True)


def need(found: dict[str, float], name: str) -> float:
    if name.lower() not in found:
        raise AssertionError(f"ngspice printed no value for {name}")
    return found[name.lower()]


def describe(point: dict[str, float]) -> str:
    return (f"L {point['l_um']:g} um, VDS {point['vds']:g} V, VSB {point['vsb']:g} V, "
            f"gm/ID {point['gm_id']:g} 1/V")


def report_row(device: str, corner: str, point: str, figure: str, table: float, direct: float,
               unit: str, tolerance: str, verdict: str) -> None:
    difference = f"{100 * (table / direct - 1):+.2f} %"
    if unit == "V" and tolerance.endswith("mV"):
        difference += f" ({(table - direct) * 1e3:+.1f} mV)"
    say(f"row | {device} | {corner} | {point} | {figure} | {table:.4g} {unit} | {direct:.4g} {unit} | "
        f"{difference} | {tolerance} | {verdict}")


# Direct device

@dataclass(frozen=True)
class Direct:
    vgs: float
    gm_id: float
    gds_id: float
    ft_hz: float
    ft_ac: float
    cgg_w: float
    vth: float
    vdsat: float
    sid_w: float


def terminals(device: str, point: dict[str, float]) -> tuple[float, float, float, float]:
    """Source, body and drain voltages and the sign of the gate drive."""
    if device.startswith("pfet"):
        return SUPPLY_V, SUPPLY_V, SUPPLY_V - point["vds"], -1.0
    return point["vsb"], 0.0, point["vsb"] + point["vds"], 1.0


def bias_deck(device: str, point: dict[str, float], width_um: float, fingers: int, current: float) -> str:
    source, body, drain, sign = terminals(device, point)
    feed = f"idrain 0 d {current:.6e}" if sign > 0 else f"idrain d 0 {current:.6e}"
    return "\n".join([
        f"* bias of {device} W {width_um:g} um nf {fingers} at {current:.4g} A",
        spice.library_line(CORNER),
        f".temp {TEMPERATURE}",
        ".option seed=1",
        f"vs s 0 {source:.4f}",
        f"vb b 0 {body:.4f}",
        f"vref ref 0 {drain:.4f}",
        feed,
        f"eloop g 0 d ref {LOOP_GAIN:g}",
        f"x1 d g s b {spice.MODEL_NAMES[device]} w={width_um:g} l={point['l_um']:g} nf={fingers}",
        ".control",
        "set num_threads=1",
        "op",
        f"print v(g) v(d) {spice.device_param('x1', device, 'id')}",
        ".endc",
        ".end",
        "",
    ])


def figures_deck(device: str, point: dict[str, float], width_um: float, fingers: int, vgs: float) -> str:
    """x1 has its drain fed through a large inductor for the noise, x2 its drain on a source for fT."""
    source, body, drain, sign = terminals(device, point)
    model = spice.MODEL_NAMES[device]
    size = f"w={width_um:g} l={point['l_um']:g} nf={fingers}"
    gate = source + sign * vgs
    names = " ".join(spice.device_param("x1", device, name)
                     for name in ("id", "gm", "gds", "vth", "vdsat"))
    return "\n".join([
        f"* figures of {device} W {width_um:g} um nf {fingers} at VGS {vgs:.4f} V",
        spice.library_line(CORNER),
        f".temp {TEMPERATURE}",
        ".option seed=1",
        f"vs s 0 {source:.4f}",
        f"vb b 0 {body:.4f}",
        f"vd feed 0 {drain:.4f}",
        f"lfeed feed d {FEED_HENRY:g}",
        f"vg g 0 dc {gate:.6f} ac 1",
        f"x1 d g s b {model} {size}",
        f"vdshort dshort 0 {drain:.4f}",
        f"vgshort gshort 0 dc {gate:.6f} ac 1",
        f"x2 dshort gshort s b {model} {size}",
        ".control",
        "set num_threads=1",
        "op",
        f"print v(d) {names}",
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        "print mag(i(vdshort)) mag(i(vgshort)) imag(i(vgshort))",
        f"noise v(d) vg dec 1 {tables.NOISE_HZ:g} {tables.NOISE_HZ:g}",
        "print inoise_spectrum onoise_spectrum",
        ".endc",
        ".end",
        "",
    ])


def table_width(device: str, width_um: float, fingers: int) -> float:
    """The table finger width that a direct device is read at: its own where a table holds it, else 5 um."""
    finger = width_um / fingers
    return finger if finger in tables.WIDTHS_UM[device] else tables.WIDTH_UM


def measure(folder: Path, device: str, point: dict[str, float], width_um: float, fingers: int) -> Direct:
    table = tables.lookup(device, CORNER, TEMPERATURE, **point, w_um=table_width(device, width_um, fingers))
    current = table.id_w * width_um
    label = f"{device}_w{width_um:g}_nf{fingers}_l{point['l_um']:g}"
    source, _, drain, sign = terminals(device, point)

    # Find the gate voltage that carries the table ID/W
    say(f"{device} W {width_um:g} um nf {fingers}: forcing {current:.4g} A at {describe(point)}")
    found = spice.values(spice.run(spice.Job(f"bias_{label}", folder / f"bias_{label}",
                                             bias_deck(device, point, width_um, fingers, current))))
    vgs = sign * (need(found, "v(g)") - source)
    assert abs(need(found, "v(d)") - drain) < 1e-3, "the bias loop did not hold VDS"
    assert abs(need(found, spice.device_param("x1", device, "id"))) == pytest.approx(current, rel=1e-3)
    say(f"{device} W {width_um:g} um nf {fingers}: VGS {vgs:.4f} V, table {table.vgs:.4f} V")

    # Read the operating point, the current gain and the noise at that gate voltage
    found = spice.values(spice.run(spice.Job(f"figures_{label}", folder / f"figures_{label}",
                                             figures_deck(device, point, width_um, fingers, vgs))))

    def get(name: str) -> float:
        return need(found, spice.device_param("x1", device, name))

    assert abs(need(found, "v(d)") - drain) < 1e-6, "the feed inductor did not hold VDS"
    drain_current = abs(get("id"))
    assert drain_current == pytest.approx(current, rel=2e-3), "the figures run left the forced current"
    gm = get("gm")
    cgg = abs(need(found, "imag(i(vgshort))")) / (2 * math.pi * AC_HZ)
    short_gain = need(found, "mag(i(vdshort))") / need(found, "mag(i(vgshort))")

    # Refer the gate-referred noise to the drain and take it per um
    gate_noise = need(found, "inoise_spectrum")
    assert need(found, "onoise_spectrum") > 0
    return Direct(
        vgs=vgs,
        gm_id=gm / drain_current,
        gds_id=get("gds") / drain_current,
        ft_hz=gm / (2 * math.pi * cgg),
        ft_ac=AC_HZ * short_gain,
        cgg_w=cgg / width_um,
        vth=abs(get("vth")),
        vdsat=abs(get("vdsat")),
        sid_w=(gate_noise * gm) ** 2 / width_um,
    )


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    found: dict[tuple, Direct] = {}

    def get(device: str, point: dict[str, float], width_um: float, fingers: int) -> Direct:
        key = (device, tuple(point.items()), width_um, fingers)
        if key not in found:
            folder = tmp_path_factory.mktemp("second_opinion")
            found[key] = measure(folder, device, point, width_um, fingers)
        return found[key]

    return get


def compare(device: str, point: dict[str, float], width_um: float, fingers: int, figure: str,
            measured: Direct) -> None:
    table_w_um = table_width(device, width_um, fingers)
    table = tables.lookup(device, CORNER, TEMPERATURE, **point, w_um=table_w_um)
    column, label, unit, tolerance = FIGURES[figure]
    expected = getattr(table, column)
    got = getattr(measured, figure)
    if figure == "vgs":
        def within(value: float) -> bool:
            return abs(value - got) <= tolerance

        step = math.log(2) / point["gm_id"]
        wrong = (expected + step, expected - step)
        allowed = f"{tolerance * 1e3:g} mV"
    else:
        def within(value: float) -> bool:
            return abs(value / got - 1) <= tolerance

        wrong = (2 * expected, expected / 2, -expected)
        allowed = f"{tolerance * 100:g} %"
    inside = within(expected)
    where = f"{describe(point)}, W {width_um:g} um nf {fingers}, table W {table_w_um:g} um"
    report_row(device, f"{CORNER} {TEMPERATURE} C", where, label, expected, got, unit, allowed,
               "pass" if inside else "miss")
    assert inside, f"{label}: table {expected:.4g}, direct {got:.4g} {unit}, tolerance {allowed}"

    # Check that a factor of 2 or a swapped sign would have missed
    assert not any(within(value) for value in wrong), f"{label}: the tolerance {allowed} is too wide"


# Table points against a direct device of another width

# The 20 um pfet_01v8_lvt sits in a W bin whose VTH is 27 mV above that of the 5 um bin
KNOWN_MISSES = {
    ("pfet_01v8_lvt", 20.0, "gds_id"): "miss: gds/ID 0.2340 in the table against 0.2074 1/V at W 20 um (+12.8 %)",
}


def direct_cases():
    for device in POINTS:
        for width_um, fingers in SIZES:
            for figure in FIGURES:
                reason = KNOWN_MISSES.get((device, width_um, figure))
                marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
                yield pytest.param(device, width_um, fingers, figure, marks=marks,
                                   id=f"{device}-w{width_um:g}nf{fingers}-{figure}")


@pytest.mark.parametrize("device, width_um, fingers, figure", list(direct_cases()))
def test_table_figure_against_a_direct_device(direct, device, width_um, fingers, figure):
    point = POINTS[device]
    compare(device, point, width_um, fingers, figure, direct(device, point, width_um, fingers))


def test_short_device_ft_against_the_current_gain(direct):
    compare("nfet_01v8", SHORT_POINT, 20.0, 1, "ft_ac", direct("nfet_01v8", SHORT_POINT, 20.0, 1))


# gmb/ID against a source follower

def follower_deck(corner: str, temperature: int) -> str:
    model = spice.MODEL_NAMES["nfet_01v8"]
    names = " ".join(spice.device_param("x1", "nfet_01v8", name) for name in ("id", "gm", "gmbs", "gds"))
    return "\n".join([
        f"* nfet_01v8 source follower {corner} {temperature} C",
        spice.library_line(corner),
        f".temp {temperature}",
        ".option seed=1",
        f"vg g 0 dc {FOLLOWER_GATE_V:g} ac 1",
        f"vd d 0 {SUPPLY_V:g}",
        f"isink s 0 {FOLLOWER_CURRENT_A:g}",
        f"x1 d g s 0 {model} w={FOLLOWER_WIDTH_UM:g} l={FOLLOWER_LENGTH_UM:g} nf=1",
        ".control",
        "set num_threads=1",
        "op",
        f"print v(s) {names}",
        f"ac lin 1 {tables.NOISE_HZ:g} {tables.NOISE_HZ:g}",
        "print real(v(s)) imag(v(s))",
        ".endc",
        ".end",
        "",
    ])


def point_at_current(device: str, corner: str, temperature: int, l_um: float, vds: float, vsb: float,
                     id_w: float) -> tables.Point:
    """The table point at a current density, by bisection on gm/ID."""
    table = tables.table(device, corner, temperature, tables.WIDTH_UM)
    curves = [curve for key, curve in table.curves.items() if key[0] == l_um]
    assert curves, f"no table curve at L = {l_um} um"
    low = max(curve[0]["gm_id"] for curve in curves)
    high = min(curve[-1]["gm_id"] for curve in curves)

    def density(gm_id: float) -> float:
        return tables.lookup(device, corner, temperature, l_um, vds, vsb, gm_id, w_um=tables.WIDTH_UM).id_w

    assert density(high) <= id_w <= density(low), f"ID/W {id_w:.4g} A/um is outside the table at L = {l_um} um"
    for _ in range(60):
        middle = 0.5 * (low + high)
        if density(middle) > id_w:
            low = middle
        else:
            high = middle
    found = tables.lookup(device, corner, temperature, l_um, vds, vsb, 0.5 * (low + high), w_um=tables.WIDTH_UM)
    assert found.id_w == pytest.approx(id_w, rel=1e-6)
    return found


@pytest.mark.parametrize("corner, temperature", FOLLOWER_CORNERS)
def test_gmb_against_a_source_follower(tmp_path, corner, temperature):
    say(f"source follower {corner} {temperature} C, W {FOLLOWER_WIDTH_UM:g} um L {FOLLOWER_LENGTH_UM:g} um, "
        f"gate {FOLLOWER_GATE_V:g} V, {FOLLOWER_CURRENT_A * 1e6:g} uA")
    output = spice.run(spice.Job(f"follower_{corner}_{temperature}", tmp_path / "follower",
                                 follower_deck(corner, temperature)))
    found = spice.values(output)
    vsb = need(found, "v(s)")
    vds = SUPPLY_V - vsb
    current = abs(need(found, spice.device_param("x1", "nfet_01v8", "id")))
    assert current == pytest.approx(FOLLOWER_CURRENT_A, rel=1e-3)
    gain = need(found, "real(v(s))")
    assert abs(need(found, "imag(v(s))")) < 1e-3 * gain
    say(f"VSB {vsb:.4f} V, VDS {vds:.4f} V, gain {gain:.5f} at {tables.NOISE_HZ / 1e3:g} kHz")

    # Look the device up at the follower's own bias
    table = point_at_current("nfet_01v8", corner, temperature, FOLLOWER_LENGTH_UM, vds, vsb,
                             FOLLOWER_CURRENT_A / FOLLOWER_WIDTH_UM)
    expected = table.gm_id / (table.gm_id + table.gmb_id + table.gds_id)
    for name, value in (("gm_id", table.gm_id), ("gmb_id", table.gmb_id), ("gds_id", table.gds_id)):
        op_name = "gmbs" if name == "gmb_id" else name.removesuffix("_id")
        op_value = need(found, spice.device_param("x1", "nfet_01v8", op_name)) / current
        say(f"{name}: table {value:.4g}, follower op {op_value:.4g} 1/V")

    inside = abs(expected / gain - 1) <= GAIN_TOLERANCE
    wrong = [table.gm_id / (table.gm_id + scale * table.gmb_id + table.gds_id) for scale in (2, 0.5, -1)]
    where = (f"L {FOLLOWER_LENGTH_UM:g} um, VDS {vds:.3f} V, VSB {vsb:.3f} V, "
             f"ID/W {FOLLOWER_CURRENT_A / FOLLOWER_WIDTH_UM * 1e6:g} uA/um, W {FOLLOWER_WIDTH_UM:g} um nf 1")
    report_row("nfet_01v8", f"{corner} {temperature} C", where, "follower gain gm/(gm+gmb+gds)",
               expected, gain, "V/V", f"{GAIN_TOLERANCE * 100:g} %", "pass" if inside else "miss")
    assert inside, f"follower gain: table {expected:.5f}, AC {gain:.5f}"

    # Check that gmb/ID off by 2x or with a swapped sign would have missed
    say("gain with gmb/ID doubled, halved, negated: " + ", ".join(f"{value:.4f}" for value in wrong))
    assert all(abs(value / gain - 1) > GAIN_TOLERANCE for value in wrong)


# Cgd against a Miller measurement

# The drain follows the gate at -MILLER_GAIN, so the gate sees Cgg + MILLER_GAIN * Cgd. This reads
# Cgd, the gate charge moved by the drain, as the table does. Cdg, the drain charge moved by the gate,
# is not compared, because in saturation it carries the channel's drain share on top of the overlap.
MILLER_DEVICE = "nfet_01v8"
MILLER_POINT = dict(l_um=2.0, vds=0.9, vsb=0.0)
MILLER_GM_ID = 10.0
MILLER_WIDTH_UM = 5.0
MILLER_GAIN = 10.0
GATE_FEED_OHM = 10e6


def miller_deck(vgs: float) -> str:
    model = spice.MODEL_NAMES[MILLER_DEVICE]
    size = f"w={MILLER_WIDTH_UM:g} l={MILLER_POINT['l_um']:g} nf=1"
    vds = MILLER_POINT["vds"]
    return "\n".join([
        f"* Miller measurement of Cgd, {MILLER_DEVICE} at VGS {vgs:.4f} V, VDS {vds:g} V",
        spice.library_line(CORNER),
        f".temp {TEMPERATURE}",
        ".option seed=1",
        f"vin in 0 dc {vgs:.4f} ac 1",
        f"vgref gref 0 {vgs:.4f}",
        f"vdbias dbias 0 {vds:.4f}",
        f"rplain in gplain {GATE_FEED_OHM:g}",
        f"xplain dbias gplain 0 0 {model} {size}",
        f"rmiller in gmiller {GATE_FEED_OHM:g}",
        f"emiller dmiller dbias gmiller gref {-MILLER_GAIN:g}",
        f"xmiller dmiller gmiller 0 0 {model} {size}",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "op",
        "print v(gplain) v(gmiller) v(dmiller)",
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        "print real(v(gplain)) imag(v(gplain)) real(v(gmiller)) imag(v(gmiller)) real(v(dmiller)) imag(v(dmiller))",
        ".endc",
        ".end",
        "",
    ])


def gate_capacitance(found: dict[str, float], node: str) -> float:
    """Capacitance at a gate fed from the 1 V AC input through the feed resistor."""
    gate = complex(need(found, f"real(v({node}))"), need(found, f"imag(v({node}))"))
    admittance = (1 - gate) / (GATE_FEED_OHM * gate)
    return admittance.imag / (2 * math.pi * AC_HZ)


def test_cgd_against_a_miller_measurement(tmp_path):
    curve = tables.table(MILLER_DEVICE, CORNER, TEMPERATURE, tables.WIDTH_UM).curves[
        (MILLER_POINT["l_um"], MILLER_POINT["vds"], MILLER_POINT["vsb"])]
    row = min(curve, key=lambda item: abs(item["gm_id"] - MILLER_GM_ID))
    point = dict(MILLER_POINT, gm_id=row["gm_id"])
    table = tables.lookup(MILLER_DEVICE, CORNER, TEMPERATURE, **point, w_um=tables.WIDTH_UM)
    assert table.vdsat < MILLER_POINT["vds"], "the Miller point is not in saturation"
    say(f"Miller measurement of {MILLER_DEVICE} W {MILLER_WIDTH_UM:g} um at {describe(point)}, "
        f"VGS {table.vgs:g} V, VDSAT {table.vdsat:.3f} V, drain gain -{MILLER_GAIN:g}")

    # Check the bias, then read both gates
    found = spice.values(spice.run(spice.Job("miller", tmp_path / "miller", miller_deck(table.vgs))))
    for node, expected in (("gplain", table.vgs), ("gmiller", table.vgs), ("dmiller", MILLER_POINT["vds"])):
        assert abs(need(found, f"v({node})") - expected) < 1e-6, f"v({node}) left its bias"
    drain = complex(need(found, "real(v(dmiller))"), need(found, "imag(v(dmiller))"))
    gate = complex(need(found, "real(v(gmiller))"), need(found, "imag(v(gmiller))"))
    assert abs(drain / gate + MILLER_GAIN) < 1e-6 * MILLER_GAIN, "the drain does not follow the gate at -gain"
    plain = gate_capacitance(found, "gplain")
    boosted = gate_capacitance(found, "gmiller")
    cgd_w = (boosted - plain) / MILLER_GAIN / MILLER_WIDTH_UM
    say(f"Cgg {plain * 1e15:.4g} fF plain, {boosted * 1e15:.4g} fF with the drain driven; "
        f"table Cgg/W {table.cgg_w * 1e15:.4g} fF/um")

    inside = abs(table.cgd_w / cgd_w - 1) <= FIGURE_TOLERANCE
    where = f"{describe(point)}, W {MILLER_WIDTH_UM:g} um nf 1"
    report_row(MILLER_DEVICE, f"{CORNER} {TEMPERATURE} C", where, "Cgd/W, Miller step at the gate",
               table.cgd_w, cgd_w, "F/um", f"{FIGURE_TOLERANCE * 100:g} %", "pass" if inside else "miss")
    assert inside, f"Cgd/W: table {table.cgd_w:.4g}, Miller {cgd_w:.4g} F/um"

    # Check that a factor of 2 or a swapped sign would have missed
    wrong = (2 * table.cgd_w, table.cgd_w / 2, -table.cgd_w)
    assert all(abs(value / cgd_w - 1) > FIGURE_TOLERANCE for value in wrong)


# Transcapacitance: the drain current's lag behind a gate swing, read at the drain's own 0 V source

def drain_lag_deck(vgs: float) -> str:
    model = spice.MODEL_NAMES[MILLER_DEVICE]
    size = f"w={MILLER_WIDTH_UM:g} l={MILLER_POINT['l_um']:g} nf=1"
    return "\n".join([
        f"* drain current of {MILLER_DEVICE} under a gate swing",
        spice.library_line(CORNER),
        f".temp {TEMPERATURE}",
        f"vgate gate 0 dc {vgs:.4f} ac 1",
        f"vdrain drain 0 {MILLER_POINT['vds']:.4f}",
        f"xdevice drain gate 0 0 {model} {size}",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        "print real(i(vdrain)) imag(i(vdrain))",
        ".endc",
        ".end",
        "",
    ])


def test_drain_lag_against_an_ac_run(tmp_path):
    # The drain current is (gm - jw (Cdg + Cgd)) vg: the model's intrinsic Cdg plus the overlap that Cgd holds
    curve = tables.table(MILLER_DEVICE, CORNER, TEMPERATURE, tables.WIDTH_UM).curves[
        (MILLER_POINT["l_um"], MILLER_POINT["vds"], MILLER_POINT["vsb"])]
    row = min(curve, key=lambda item: abs(item["gm_id"] - MILLER_GM_ID))
    point = dict(MILLER_POINT, gm_id=row["gm_id"])
    table = tables.lookup(MILLER_DEVICE, CORNER, TEMPERATURE, **point, w_um=tables.WIDTH_UM)
    found = spice.values(spice.run(spice.Job("lag", tmp_path / "lag", drain_lag_deck(table.vgs))))
    current = complex(need(found, "real(i(vdrain))"), need(found, "imag(i(vdrain))"))
    lag_w = abs(current.imag) / (2 * math.pi * AC_HZ) / MILLER_WIDTH_UM
    gm_w = abs(current.real) / MILLER_WIDTH_UM
    expected = table.cdg_w + table.cgd_w
    say(f"{MILLER_DEVICE} at {describe(point)}: drain lag {lag_w * 1e15:.4g} fF/um in ngspice, "
        f"cdg_w + cgd_w {expected * 1e15:.4g} fF/um in the table; gm/W {gm_w * 1e6:.4g} uS/um, "
        f"table {table.gm_id * table.id_w * 1e6:.4g} uS/um")
    inside = abs(expected / lag_w - 1) <= FIGURE_TOLERANCE
    report_row(MILLER_DEVICE, f"{CORNER} {TEMPERATURE} C", f"{describe(point)}, W {MILLER_WIDTH_UM:g} um nf 1",
               "Cdg/W + Cgd/W, drain current at 1 MHz", expected, lag_w, "F/um", f"{FIGURE_TOLERANCE * 100:g} %",
               "pass" if inside else "miss")
    assert inside
    assert all(abs(value / lag_w - 1) > FIGURE_TOLERANCE for value in (2 * expected, expected / 2, table.cgd_w))
