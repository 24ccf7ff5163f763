"""VGA sizing at the worst corner"""

from __future__ import annotations

import functools
import math
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from davga_sizer import cmstep, mismatch, model, passives, record, tables
from davga_sizer.record import BlockDesign, CompBank, Fet, Mim, PairDesign, Resistor, VgaDesign

SETTINGS = record.SETTINGS_DB
SIZING_CORNER = "ss_hot"
PELGROM_FILE = Path(__file__).resolve().parents[2] / "data" / "pelgrom.csv"

# Plan budgets at ss, 1.62 V, 125 C; the limits come from the specification
PLANNED = {
    "gain_error_db": 0.35,
    "bandwidth_mhz": 15.0,
    "noise_nv": 20.0,
    "pm_deg": 60.0,
    "supply_ma": 0.9,
    "rounding_db": 0.05,
    "floor_ratio": 1.5,
}
HEADROOM_MV = 100.0

# Project rows of the common-mode loop, with the planned figure that the sizer aims at first
PM_CM_DEG = 55.0
SETTLE_NS = 500.0
OVERSHOOT_PCT = 20.0
CM_GAIN = 2.0
PLANNED_CM = {"settle_ns": 400.0, "overshoot_pct": 15.0}

# Crossings of the ranges, checked beside the three corners
CROSSINGS = (
    ("ss_cold", "ss", 1.62, -40, "typ"),
    ("ff_hot", "ff", 1.62, 125, "typ"),
    ("ss_low", "ss", 1.62, 125, "low"),
    ("ff_high", "ff", 1.98, -40, "high"),
)

# Fixed parts of the topology
IBIAS_UA = 10.0
UNIT_UA = 5.0
LOAD_UA = 100.0
CM_TAIL_UA = 10.0
LOAD_PF_DIFFERENTIAL = 1.0
WIRE_F = 50e-15
SWING_V = 0.125
MAX_FINGER_UM = 8.0
FINGER_TOLERANCE = 0.10
UNIT_RESISTOR = Resistor(5.73, 0.5)
SENSE_RESISTOR = Resistor(0.35, 50.0)
MIRROR_SIGMAS = 3.0

# Table axes; a bias beyond them is read at the edge and counted
VDS_RANGE = (tables.VDS_VALUES[0], tables.VDS_VALUES[-1])
VSB_RANGE = (0.0, tables.VSB_VALUES["nfet_01v8"][-1])


class SizingError(ValueError):
    """The specification or the data cannot be sized."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str


@dataclass(frozen=True)
class Row:
    name: str
    low: float | None
    high: float | None
    unit: str


@dataclass(frozen=True)
class Spec:
    corners: tuple[Corner, ...]
    rows: dict[str, Row]

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SizingError(f"corner: no corner named {name}")


# Specification

REQUIRED_ROWS = ("gain_6db", "gain_12db", "gain_18db", "gain_24db", "bandwidth", "noise_24db", "pm_main",
                 "pm_boost", "supply_current", "mc_yield")


def read_spec(path: str | Path) -> Spec:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except OSError as error:
        raise SizingError(f"{path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not a readable TOML file: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            res = entry.get("res", "typ")
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), res))
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"{path}: corner {entry.get('name', '?')}: {error}") from None
    names = {corner.name for corner in corners}
    for needed in ("tt", SIZING_CORNER, "ff_cold"):
        if needed not in names:
            raise SizingError(f"{path}: corner {needed} is missing")
    corners += [Corner(*crossing) for crossing in CROSSINGS]
    rows = {}
    for entry in data.get("spec", []):
        if "name" not in entry:
            raise SizingError(f"{path}: a spec row has no name")
        low, high = entry.get("min"), entry.get("max")
        for value in (low, high):
            if value is not None and not isinstance(value, (int, float)):
                raise SizingError(f"{path}: spec {entry['name']}: a bound is not a number")
        rows[entry["name"]] = Row(entry["name"], low, high, entry.get("unit", ""))
    missing = [name for name in REQUIRED_ROWS if name not in rows]
    if missing:
        raise SizingError(f"{path}: spec row {missing[0]} is missing")
    return Spec(tuple(corners), rows)


# Operating point

@dataclass(frozen=True)
class DeviceOp:
    device: str
    w_um: float
    l_um: float
    current: float
    point: tables.Point

    @property
    def gm(self) -> float:
        return self.point.gm_id * self.current

    @property
    def gmb(self) -> float:
        return self.point.gmb_id * self.current

    @property
    def gds(self) -> float:
        return self.point.gds_id * self.current

    @property
    def cgg(self) -> float:
        return self.point.cgg_w * self.w_um

    @property
    def noise(self) -> float:
        return self.point.sid_w * self.w_um


@dataclass
class Op:
    corner: Corner
    scale: float
    vs: float
    vd: float
    vc: float
    devices: dict[str, DeviceOp]
    unit_ohm: float
    r1h: float
    sense_ohm: float
    ron: float
    headroom_mv: dict[str, float]
    clamped: list[str] = field(default_factory=list)


def _fet(fet: Fet, current_a: float, corner: Corner, vds: float, vsb: float, label: str,
         clamped: list[str]) -> DeviceOp:
    vds = tables.clamp(vds, VDS_RANGE, f"{label} VDS", clamped)
    vsb = tables.clamp(vsb, VSB_RANGE if fet.device == "nfet_01v8" else (0.0, 0.0), f"{label} VSB", clamped)
    point = _at_current(fet.device, corner.process, corner.temp, fet.w_um, fet.l_um, round(vds, 3), round(vsb, 3),
                        float(f"{current_a / fet.total_w_um:.6g}"))
    return DeviceOp(fet.device, fet.total_w_um, fet.l_um, current_a, point)


@functools.lru_cache(maxsize=None)
def _at_current(device: str, process: str, temp: float, w_um: float, l_um: float, vds: float, vsb: float,
                id_w: float) -> tables.Point:
    """Table figures at a current density, with the bias rounded to 1 mV so that repeated points are read once."""
    return tables.at_current(device, process, temp, l_um, vds, vsb, id_w, w_um=w_um)


def _mirror(unit: Fet, units: int) -> Fet:
    return Fet(unit.device, unit.w_um, unit.l_um, unit.fingers * units)


def constant_gm_scale(design: VgaDesign, corner: Corner, reference: Corner, data: passives.Passives) -> float:
    """Current scale at a corner that holds gm(MIN) against the reference corner, as a beta-multiplier does.

    Such a reference sets gm in proportion to 1/R, so gm follows the unit resistor across corners.
    """
    block, pair = design.block, design.pair
    fet = Fet(pair.device, pair.finger_w_um, pair.l_um, pair.fingers)
    current = block.load_ua * 1e-6

    def gm_at(where: Corner, scale: float) -> float:
        found = _fet(fet, current * scale, where, 0.5, 0.45, "MIN", [])
        return found.gm

    target = gm_at(reference, 1.0) * data.unit_ohm(reference.res, reference.temp) / data.unit_ohm(corner.res, corner.temp)
    low, high = 0.3, 3.0
    for _ in range(40):
        middle = math.sqrt(low * high)
        if gm_at(corner, middle) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def operating_point(design: VgaDesign, corner: Corner, data: passives.Passives, scale: float = 1.0,
                    vdd: float | None = None, core_only: bool = False) -> Op:
    block, pair = design.block, design.pair
    supply = corner.vdd if vdd is None else vdd
    clamped: list[str] = []
    micro = 1e-6 * scale
    load, boost, tail = block.load_ua * micro, block.boost_ua * micro, block.tail_ua * micro
    out = boost * block.k
    unit = data.unit_ohm(corner.res, corner.temp)
    r1h = block.r1h_units * unit
    min_fet = Fet(pair.device, pair.finger_w_um, pair.l_um, pair.fingers)
    load_fet = _mirror(block.pmirror, block.pmirror_load)
    tail_fet = _mirror(block.nmirror, block.nmirror_tail)
    sink_fet = block.sink

    # Settle the source and drain nodes, since MIN's VGS and body effect depend on both
    vs, vd = block.vcm_v - 0.7, supply - 0.7
    for _ in range(4):
        scratch: list[str] = []
        min_op = _fet(min_fet, load, corner, vd - vs, vs, "MIN", scratch)
        vs = block.vcm_v - min_op.point.vgs
        boost_op = _fet(block.boost, boost, corner, supply - vs, 0.0, "MBST", scratch)
        vd = supply - boost_op.point.vgs
    min_op = _fet(min_fet, load, corner, vd - vs, vs, "MIN", clamped)
    boost_op = _fet(block.boost, boost, corner, supply - vs, 0.0, "MBST", clamped)
    out_op = DeviceOp(boost_op.device, block.out_fet.total_w_um, boost_op.l_um, out, boost_op.point)
    load_op = _fet(load_fet, load, corner, supply - vd, 0.0, "MLD", clamped)
    vc = vs - (load + boost) * r1h
    tail_op = _fet(tail_fet, tail, corner, vc, 0.0, "MTAIL", clamped)
    sink_op = _fet(sink_fet, out, corner, vs, 0.0, "MSNK", clamped)
    headroom = {
        "min": 1000 * (vd - vs - min_op.point.vdsat),
        "mld": 1000 * (supply - vd - load_op.point.vdsat),
        "tail": 1000 * (vc - tail_op.point.vdsat),
        "snk": 1000 * (vs - sink_op.point.vdsat),
    }
    devices = {"MIN": min_op, "MBST": boost_op, "MOUT": out_op, "MLD": load_op, "MTAIL": tail_op, "MSNK": sink_op}
    if core_only:
        return Op(corner, scale, vs, vd, vc, devices, unit, r1h, 0.0, 0.0, headroom, clamped)

    # CMFB: the pair's sources sit a VSG above the sense midpoints, which carry the source common mode, its
    # drains at the mirror diode's VGS (xo) and at MSNK's VGS (cmfb), and its wells on its sources
    pair_ua = block.cm_tail_ua / 2 * micro
    diode_fet = Fet(block.sink.device, block.sink.w_um, block.sink.l_um, block.cm_diode_fingers)
    diode_vgs = sink_op.point.vgs
    for _ in range(3):
        diode_vgs = _fet(diode_fet, pair_ua, corner, diode_vgs, 0.0, "CM diode", []).point.vgs
    diode_op = _fet(diode_fet, pair_ua, corner, diode_vgs, 0.0, "CM diode", clamped)
    mirror_op = _fet(diode_fet, pair_ua, corner, sink_op.point.vgs, 0.0, "CM mirror", clamped)
    pair_vsg = 0.6
    for _ in range(4):
        pair_vsg = _fet(block.cm_pair, pair_ua, corner, vs + pair_vsg - sink_op.point.vgs, 0.0, "CM pair", []).point.vgs
    tail_v = vs + pair_vsg
    pair_op = _fet(block.cm_pair, pair_ua, corner, tail_v - sink_op.point.vgs, 0.0, "CM pair", clamped)
    pair_diode_op = _fet(block.cm_pair, pair_ua, corner, tail_v - diode_vgs, 0.0, "CM pair", clamped)
    headroom["cmfb"] = 1000 * min(tail_v - sink_op.point.vgs - pair_op.point.vdsat,
                                  tail_v - diode_vgs - pair_diode_op.point.vdsat)
    cm_tail_fet = _mirror(block.pmirror, block.pmirror_cm_tail)
    cm_tail_op = _fet(cm_tail_fet, 2 * pair_ua, corner, supply - tail_v, 0.0, "CM tail", clamped)

    # Mirror references, diode connected at one unit current
    nref_op = _fet(_mirror(block.nmirror, block.nmirror_ref), block.ibias_ua * micro, corner, 0.6, 0.0, "n ref", [])
    pref_op = _fet(_mirror(block.pmirror, block.pmirror_ref), block.ibias_ua * micro, corner, 0.8, 0.0, "p ref", [])

    # Tap switch, on with its gate at vdd and no DC current
    gate_drive = supply - vs
    ron_w = data.switch_ron_ohm_um(corner.process, corner.temp,
                                   tables.clamp(gate_drive, (0.8, 1.8), "switch VGS", clamped),
                                   tables.clamp(vs, (0.3, 0.75), "switch VSB", clamped))
    ron = ron_w / block.switch.total_w_um

    devices.update({"CM diode": diode_op, "CM mirror": mirror_op, "CM pair": pair_op, "CM pair diode": pair_diode_op,
                    "CM tail": cm_tail_op, "n ref": nref_op, "p ref": pref_op})
    sense = block.sense_segments * data.sense_segment_ohm(corner.res, corner.temp)
    return Op(corner, scale, vs, vd, vc, devices, unit, r1h, sense, ron, headroom, clamped)


def mim_f(data: passives.Passives, cap: Mim, corner: Corner) -> float:
    return cap.count * data.mim_f(corner.res, cap.side_um, cap.side_um)


def r2_ohm(op: Op, quarters: int) -> float:
    return quarters / 4 * op.unit_ohm + op.ron


def units_at(bank: CompBank, taps: tuple[int, ...], quarters: int) -> int:
    """Bank units on at the setting whose tap this is; none for a tap that no setting uses."""
    if quarters not in taps:
        return 0
    return bank.units_on(SETTINGS[taps.index(quarters)])


def switch_channel_f(fet: Fet, corner: Corner, gate_drive: float, vsb: float) -> float:
    """Gate capacitance of an on tap switch, read at the tables' least VDS and the nearest gate voltage."""
    table = tables.table(fet.device, corner.process, corner.temp, fet.w_um)
    body = min(table.vsb, key=lambda value: abs(value - vsb))
    curve = table.curves[(fet.l_um, table.vds[0], body)]
    row = min(curve, key=lambda item: abs(item["vgs"] - gate_drive))
    return row["cgg_w"] * fet.total_w_um


# The NMOS switches of the bank at the MSNK gates have their sources on vss, below the tap switch table's least
# VSB of 0.3 V; the table's edge is read, which gives a slightly higher on-resistance
CM_SWITCH_VSB = 0.3


def bank_switch_ron_ohm_um(rail: str, corner: Corner, data: passives.Passives) -> float:
    """On-resistance of a bank switch per um of width: a PMOS to vdd at d, an NMOS to vss at the MSNK gates."""
    if rail == "vdd":
        vsg = tables.clamp(corner.vdd, (1.5, 2.0), "bank switch VSG", [])
        return data.comp_switch_ron_ohm_um(corner.process, corner.temp, vsg)
    vgs = tables.clamp(corner.vdd, (0.8, 1.8), "CM bank switch VGS", [])
    return data.switch_ron_ohm_um(corner.process, corner.temp, vgs, CM_SWITCH_VSB)


def bank_parts(bank: CompBank, corner: Corner, data: passives.Passives) -> tuple[float, float, float]:
    """One bank unit, its switch's on-resistance, and one off unit in series with its open switch."""
    unit = mim_f(data, Mim(bank.side_um, 1), corner)
    ron = bank_switch_ron_ohm_um(bank.rail, corner, data) / bank.switch.total_w_um
    plate = bank.switch.total_w_um * data.drain_cap_f_per_um(bank.switch.device, corner.process, 0.5)
    return unit, ron, unit * plate / (unit + plate)


def half_circuit(design: VgaDesign, op: Op, quarters: int, data: passives.Passives,
                 units_on: int | None = None, cm_units_on: int | None = None) -> model.Half:
    block = design.block
    devices = op.devices
    corner = op.corner
    supply = corner.vdd

    def junction(device: str, width: float, vdb: float) -> float:
        return width * data.drain_cap_f_per_um(device, corner.process, min(max(vdb, 0.5), 1.0))

    def bare(device: str, width: float, vdb: float) -> float:
        return width * data.junction_f_per_um(device, corner.process, min(max(vdb, 0.5), 1.0))

    min_op, boost_op, out_op = devices["MIN"], devices["MBST"], devices["MOUT"]
    sink_op, load_op = devices["MSNK"], devices["MLD"]

    # Tap switches: one side of each on s, the other on its tap, and the on switch's channel shared by both
    switch_w = block.switch.total_w_um
    side = junction("nfet_01v8", switch_w, op.vs)
    channel = switch_channel_f(block.switch, corner, supply - op.vs, op.vs)
    ladder, spur = ladder_pieces(block, op, quarters, data.unit_body_f(corner.res), side, channel)

    c_s = (bare("nfet_01v8", min_op.w_um, op.vs) + bare("pfet_01v8_lvt", boost_op.w_um, supply - op.vs)
           + 4 * side + channel / 2 + WIRE_F)
    c_d = (boost_op.w_um * (boost_op.point.cgg_w - boost_op.point.cgd_w)
           + out_op.w_um * (out_op.point.cgg_w - out_op.point.cgd_w)
           + junction("pfet_01v8", load_op.w_um, supply - op.vd) + bare("nfet_01v8", min_op.w_um, op.vd) + WIRE_F)
    c_out = bare("pfet_01v8_lvt", out_op.w_um, supply - op.vs) + junction("nfet_01v8", sink_op.w_um, op.vs) + WIRE_F
    unit, ron, off = bank_parts(block.comp, corner, data)
    on = units_at(block.comp, block.taps_quarters, quarters) if units_on is None else units_on
    diode_op, mirror_op, pair_op = devices["CM diode"], devices["CM mirror"], devices["CM pair"]
    sink_w = 2 * sink_op.w_um
    cm_unit, cm_ron, cm_off = bank_parts(block.cm_comp, corner, data)
    cm_on = units_at(block.cm_comp, block.taps_quarters, quarters) if cm_units_on is None else cm_units_on
    sense_body = block.sense_segments * data.sense_body_f(corner.res)
    return model.Half(
        gm_in=min_op.gm, gmb_in=min_op.gmb, gds_in=min_op.gds, gds_ld=load_op.gds,
        gm_boost=boost_op.gm, gds_boost=boost_op.gds, gm_out=out_op.gm, gds_out=out_op.gds,
        gds_sink=sink_op.gds, gm_sink=sink_op.gm,
        r1h=op.r1h, r2=r2_ohm(op, quarters), r_sense=op.sense_ohm, ladder=ladder, spur=spur,
        c_s=c_s, c_d=c_d, c_out=c_out, c_load=2 * LOAD_PF_DIFFERENTIAL * 1e-12,
        c_sense=0.0, temp_c=corner.temp,
        c_d_s=boost_op.w_um * boost_op.point.cgd_w, c_d_out=out_op.w_um * out_op.point.cgd_w,
        c_in_s=min_op.w_um * min_op.point.csg_w, c_in_d=min_op.w_um * min_op.point.cgd_w,
        c_s_min=min_op.w_um * min_op.point.css_w,
        c_m_in_g=min_op.w_um * min_op.point.cdg_w, c_m_in_s=min_op.w_um * min_op.point.cds_w,
        c_m_boost=boost_op.w_um * boost_op.point.cdg_w, c_m_out=out_op.w_um * out_op.point.cdg_w,
        c_unit=unit, units_on=on, r_unit_switch=ron, c_off=(block.comp.units - on) * off,
        gm_cm=pair_op.gm, g_cm_gate=mirror_op.gds + pair_op.gds,
        c_cm_gate=(sink_w * (sink_op.point.cgg_w - sink_op.point.cgd_w) + junction("nfet_01v8", mirror_op.w_um, op.vs)
                   + junction("pfet_01v8_lvt", pair_op.w_um, op.vs) + WIRE_F),
        c_cm_input=pair_op.cgg + sense_body + WIRE_F,
        gm_cm_load=mirror_op.gm, g_cm_xo=diode_op.gm + diode_op.gds + pair_op.gds,
        c_cm_xo=diode_op.cgg + mirror_op.cgg + junction("pfet_01v8_lvt", pair_op.w_um, op.vs) + WIRE_F,
        c_cm_unit=cm_unit, cm_units_on=cm_on, r_cm_switch=cm_ron,
        c_cm_off=(block.cm_comp.units - cm_on) * cm_off,
        c_sink_gd=sink_op.w_um * sink_op.point.cgd_w, c_m_sink=sink_op.w_um * sink_op.point.cdg_w,
        gds_tail=devices["MTAIL"].gds,
        c_tail=junction("nfet_01v8", devices["MTAIL"].w_um, op.vc) + WIRE_F,
        s_in=min_op.noise, s_ld=load_op.noise, s_boost=boost_op.noise, s_out=out_op.noise, s_sink=sink_op.noise,
    )


LADDER_SPLIT = 10


def ladder_pieces(block: BlockDesign, op: Op, quarters: int, unit_body_f: float, side_f: float, channel_f: float
                  ) -> tuple[tuple[tuple[float, float], ...], tuple[tuple[float, float], ...]]:
    """R2 from out to s as series pieces with their shunt capacitance, and the unused ladder past the tap.

    Each run between taps is cut into LADDER_SPLIT pieces with its units' body capacitance spread over them,
    and each tap holds its switch's side. The selected tap's switch adds half its channel there and its on-resistance last.
    A tap that no setting uses (the sizer's trial taps) gives a plain run to s.
    """
    if quarters not in block.taps_quarters:
        return ((quarters / 4 * op.unit_ohm, 0.0), (op.ron, 0.0)), ()
    chosen = block.taps_quarters.index(quarters)
    runs = []
    done = 0
    for tap in block.taps_quarters:
        runs.append([(tap - done) / 4 * op.unit_ohm / LADDER_SPLIT, units_in(tap - done) * unit_body_f / LADDER_SPLIT])
        done = tap

    def pieces(indices, end_extra):
        found = []
        for index in indices:
            resistance, capacitance = runs[index]
            found += [(resistance, capacitance)] * (LADDER_SPLIT - 1)
            found.append((resistance, capacitance + side_f + end_extra(index)))
        return found

    ladder = pieces(range(chosen + 1), lambda index: channel_f / 2 if index == chosen else 0.0)
    spur = pieces(range(chosen + 1, len(runs)), lambda index: 0.0)
    return tuple(ladder + [(op.ron, 0.0)]), tuple(spur)


def units_in(quarters: int) -> int:
    """res_high_po units in a run of quarter units: whole units in series, then a half and a quarter in parallel."""
    whole, rest = divmod(quarters, 4)
    return whole + {0: 0, 1: 4, 2: 2, 3: 6}[rest]


def worst(values: dict[str, float], largest: bool) -> tuple[str, float]:
    """The corner with the largest (or least) figure; the first corner listed wins a tie."""
    if not values:
        raise SizingError("no figures to pick the worst of")
    pick = max if largest else min
    name = pick(values, key=lambda key: values[key])
    return name, values[name]


# Mirror error and swing floor

def mirror_error(op: Op, output: str, reference: str, output_vds: float, units: int, reference_units: int,
                 pelgrom: dict[str, mismatch.Pelgrom]) -> tuple[float, float]:
    """Systematic and 1-sigma random error of a mirror's output current, relative."""
    out_op, ref_op = op.devices[output], op.devices[reference]
    systematic = out_op.point.gds_id * (output_vds - ref_op.point.vgs)
    coefficients = pelgrom[out_op.device]
    area_unit = out_op.w_um * out_op.l_um / units
    sigmas = [current_sigma(coefficients, out_op.point.gm_id, area_unit * count) for count in (units, reference_units)]
    return systematic, math.hypot(*sigmas)


def current_sigma(coefficients: mismatch.Pelgrom, gm_id: float, area_um2: float) -> float:
    """Relative 1-sigma spread of one device's current from its VTH and gain factor spreads."""
    vt = coefficients.avt_mv_um * 1e-3 / math.sqrt(area_um2)
    gain = coefficients.abeta_pct_um * 1e-2 / math.sqrt(area_um2)
    return math.hypot(gm_id * vt, gain)


@dataclass(frozen=True)
class Floor:
    boost_ua: float
    out_ua: float
    boost_need_ua: float
    out_need_ua: float

    @property
    def ratio(self) -> float:
        return min(self.boost_ua / self.boost_need_ua, self.out_ua / self.out_need_ua)


def swing_floor(design: VgaDesign, op: Op, half: model.Half, pelgrom: dict[str, mismatch.Pelgrom]) -> Floor:
    """MBST and MOUT currents with the mirrors off by 3 sigma and their systematic error, against the swing's needs."""
    block = design.block
    tail_sys, tail_sigma = mirror_error(op, "MTAIL", "n ref", op.vc, block.nmirror_tail, block.nmirror_ref, pelgrom)
    load_sys, load_sigma = mirror_error(op, "MLD", "p ref", op.corner.vdd - op.vd, block.pmirror_load,
                                        block.pmirror_ref, pelgrom)
    tail = block.tail_ua * op.scale * (1 + tail_sys - MIRROR_SIGMAS * tail_sigma)
    load = block.load_ua * op.scale * (1 + load_sys + MIRROR_SIGMAS * load_sigma)
    boost = tail / 2 - load
    area = block.boost.total_w_um * block.boost.l_um
    out_sigma = current_sigma(pelgrom["pfet_01v8_lvt"], op.devices["MBST"].point.gm_id, area)
    out = boost * block.k * (1 - MIRROR_SIGMAS * out_sigma)
    share = model.kappa(half)
    swing_ua = SWING_V / op.r1h * 1e6
    return Floor(boost, out, (1 - share) * swing_ua, share * swing_ua)


# Gain and taps

def gain_db(half: model.Half) -> float:
    return 20 * math.log10(model.gain_expression(half))


def minimax_quarters(errors_at) -> tuple[int, float, float]:
    """The whole number of quarter units whose largest gain error over the corners is least.

    errors_at(q) returns the gain errors in dB at every corner for a tap of q quarters, q may be fractional.
    Returns the chosen q, its largest error and the largest error of the best fractional q.
    """
    def worst(q: float) -> float:
        return max(abs(error) for error in errors_at(q))

    low, high = 4.0, 4.0
    while max(errors_at(high)) < 0:
        high *= 2
        if high > 1e6:
            raise SizingError("taps_quarters: no ladder length reaches the gain")
    # Bisect on the balance of the highest and lowest errors, which both rise with q
    for _ in range(60):
        middle = 0.5 * (low + high)
        errors = errors_at(middle)
        if max(errors) + min(errors) < 0:
            low = middle
        else:
            high = middle
    best = 0.5 * (low + high)
    candidates = [max(4, math.floor(best)), max(4, math.ceil(best))]
    chosen = min(candidates, key=lambda q: (worst(q), q))
    return chosen, worst(chosen), worst(best)


# Figures at one corner

@dataclass
class CornerFigures:
    corner: Corner
    op: Op
    halves: dict[int, model.Half]
    gain_db: dict[int, float]
    bandwidth_mhz: dict[int, float | None]
    pm_main: dict[int, model.Margin | str]
    pm_boost: dict[int, model.Margin | str]
    pm_cm: dict[int, model.Margin | str]
    boost_gain_100k: dict[int, float]
    gm_main: dict[int, model.GainMargin | str | None]
    gm_boost: dict[int, model.GainMargin | str | None]
    gm_cm: dict[int, model.GainMargin | str | None]
    cm_gain_1k: dict[int, float]
    cm_step: dict[int, CmStep | str]
    sense_pole_mhz: float
    peaking_db: dict[int, float]
    pm_whole: dict[int, model.Margin | str]
    gm_whole: dict[int, model.GainMargin | str | None]
    switch_zero_ratio: dict[int, float | None]
    noise_nv: float
    noise_parts: dict[str, float]
    supply_ma: float
    floor: Floor
    gm_in_ms: float

    def error_db(self, setting: int) -> float:
        return self.gain_db[setting] - setting


def _margin(function, half: model.Half) -> model.Margin | str:
    try:
        return model.phase_margin(model.response(function, half))
    except model.ModelError as error:
        return str(error)


def _bandwidth(half: model.Half) -> float | None:
    try:
        return model.bandwidth(model.response(model.closed_loop, half)) / 1e6
    except model.ModelError:
        return None


def half_holds(half: model.Half, pm_bar: float) -> bool:
    """Both loops' margins over the bar and the peaking under its own, for one half at one corner."""
    for function in (model.main_return, model.boost_return):
        margin = _margin(function, half)
        if isinstance(margin, str) or margin.degrees < pm_bar:
            return False
    return model.peaking(model.closed_loop, half) <= PEAKING_DB


def switch_zero_ratio(half: model.Half, margins: list[model.Margin | str]) -> float | None:
    """The on-resistance zero of one bank unit over the highest crossover of the loops at d; None with no unit on."""
    crossings = [margin.crossing_hz for margin in margins if not isinstance(margin, str)]
    if not half.units_on or not crossings or half.r_unit_switch <= 0:
        return None
    zero_hz = 1 / (2 * math.pi * half.r_unit_switch * half.c_unit)
    return zero_hz / max(crossings)


@dataclass(frozen=True)
class CmStep:
    """The output common mode after the step bench's current step, from the small-signal model in time."""

    settle_ns: float
    overshoot_pct: float
    peak_mv: float
    slowest_ns: float


def cm_step(half: model.Half) -> CmStep | str:
    """Settling and overshoot measured as the step bench measures them, or why the model gives none."""
    try:
        response = model.cm_step(half)
        found = cmstep.measure(response.time, response.out, response.final, 0.0)
    except (model.ModelError, cmstep.CmstepError) as error:
        return str(error)
    return CmStep(found.settle_s * 1e9, found.overshoot_pct, abs(found.peak_v) * 1e3, response.slowest_s * 1e9)


def cm_step_holds(found: CmStep | str, settle_ns: float, overshoot_pct: float) -> tuple[bool, bool]:
    """Whether the overshoot and whether the settling hold their bars."""
    if isinstance(found, str):
        return False, False
    return found.overshoot_pct <= overshoot_pct, found.settle_ns <= settle_ns


# The step bench runs for this many times the longer of the predicted settling and slowest time constant, on a
# grid of STEP_STOP_GRID_S, at the sign-off corners
STEP_STOP_RATIO = 5.0
STEP_STOP_GRID_S = 100e-9
STEP_CORNERS = ("tt", SIZING_CORNER, "ff_cold")


def cmstep_stop_s(design: VgaDesign, spec: Spec, data: passives.Passives) -> float:
    """Length of the step bench's run after the step, from the predicted step at every setting."""
    factors = scales(design, spec, data)
    longest = 0.0
    for name in STEP_CORNERS:
        op = operating_point(design, spec.corner(name), data, factors[name])
        for quarters in design.block.taps_quarters:
            found = cm_step(half_circuit(design, op, quarters, data))
            if isinstance(found, str):
                raise SizingError(f"no predicted common-mode step at {name}: {found}")
            longest = max(longest, found.settle_ns * 1e-9, found.slowest_ns * 1e-9)
    return math.ceil(STEP_STOP_RATIO * longest / STEP_STOP_GRID_S - 1e-9) * STEP_STOP_GRID_S


def supply_ma(design: VgaDesign, op: Op, pelgrom: dict[str, mismatch.Pelgrom]) -> float:
    """Current from vdd with the mirrors' systematic error, ibias counted as drawn from the same rail."""
    block = design.block
    tail_sys, _ = mirror_error(op, "MTAIL", "n ref", op.vc, block.nmirror_tail, block.nmirror_ref, pelgrom)
    load_sys, _ = mirror_error(op, "MLD", "p ref", op.corner.vdd - op.vd, block.pmirror_load, block.pmirror_ref, pelgrom)
    tail = block.tail_ua * op.scale * (1 + tail_sys)
    load = block.load_ua * op.scale * (1 + load_sys)
    boost = tail / 2 - load
    total = 2 * (load + boost * (1 + block.k)) + block.cm_tail_ua * op.scale + 2 * block.ibias_ua * op.scale
    return total / 1000


def corner_figures(design: VgaDesign, corner: Corner, data: passives.Passives,
                   pelgrom: dict[str, mismatch.Pelgrom], scale: float = 1.0) -> CornerFigures:
    block = design.block
    op = operating_point(design, corner, data, scale)
    halves = {setting: half_circuit(design, op, quarters, data)
              for setting, quarters in zip(SETTINGS, block.taps_quarters)}

    # Sweep each loop once from 1 kHz; its points from 10 kHz on give the phase margin as before
    def loop_margins(function) -> tuple[dict, dict]:
        phase, gain = {}, {}
        for setting, half in halves.items():
            values = model.response(function, half, model.LOOP_SWEEP_HZ)
            try:
                phase[setting] = model.phase_margin(values[model.LOOP_START_POINTS:])
            except model.ModelError as error:
                phase[setting] = str(error)
            try:
                gain[setting] = model.gain_margin(values)
            except model.ModelError as error:
                gain[setting] = str(error)
        return phase, gain

    pm_main, gm_main = loop_margins(model.main_return)
    pm_boost, gm_boost = loop_margins(model.boost_return)
    pm_cm, gm_cm = loop_margins(model.cm_return)
    pm_whole, gm_whole = loop_margins(model.whole_return)
    figures = CornerFigures(
        corner=corner, op=op, halves=halves,
        gain_db={setting: gain_db(half) for setting, half in halves.items()},
        bandwidth_mhz={setting: _bandwidth(half) for setting, half in halves.items()},
        pm_main=pm_main, pm_boost=pm_boost, pm_cm=pm_cm,
        boost_gain_100k={setting: abs(model.boost_return(half, model.GAIN_HZ)) for setting, half in halves.items()},
        gm_main=gm_main, gm_boost=gm_boost, gm_cm=gm_cm,
        cm_gain_1k={setting: abs(model.cm_return(half, model.CM_GAIN_HZ)) for setting, half in halves.items()},
        cm_step={setting: cm_step(half) for setting, half in halves.items()},
        sense_pole_mhz=model.sense_pole_hz(halves[24]) / 1e6,
        peaking_db={setting: model.peaking(model.closed_loop, half) for setting, half in halves.items()},
        pm_whole=pm_whole, gm_whole=gm_whole,
        switch_zero_ratio={setting: switch_zero_ratio(half, [pm_main[setting], pm_boost[setting], pm_whole[setting]])
                           for setting, half in halves.items()},
        noise_nv=0.0, noise_parts={},
        supply_ma=supply_ma(design, operating_point(design, corner, data, scale, vdd=1.8), pelgrom),
        floor=swing_floor(design, op, halves[6], pelgrom),
        gm_in_ms=op.devices["MIN"].gm * 1e3,
    )
    parts = model.input_noise(halves[24])
    figures.noise_parts = {name: math.sqrt(value) * 1e9 for name, value in parts.items()}
    figures.noise_nv = math.sqrt(sum(parts.values())) * 1e9
    return figures


def scales(design: VgaDesign, spec: Spec, data: passives.Passives) -> dict[str, float]:
    """Bias current scale at each corner: 1 for the fixed reference, gm-holding for the constant-gm one."""
    if design.block.bias_mode == "fixed":
        return {corner.name: 1.0 for corner in spec.corners}
    reference = spec.corner(SIZING_CORNER)
    return {corner.name: constant_gm_scale(design, corner, reference, data) for corner in spec.corners}


def evaluate(design: VgaDesign, spec: Spec, data: passives.Passives,
             pelgrom: dict[str, mismatch.Pelgrom]) -> dict[str, CornerFigures]:
    factors = scales(design, spec, data)
    return {corner.name: corner_figures(design, corner, data, pelgrom, factors[corner.name])
            for corner in spec.corners}


# Yield

def _normal(value: float) -> float:
    return 0.5 * (1 + math.erf(value / math.sqrt(2)))


def gain_sigma_db(design: VgaDesign, figures: CornerFigures, setting: int, pelgrom: dict[str, mismatch.Pelgrom]) -> float:
    """Spread of the differential gain from the ladder and R1 units, each unit drawn alone."""
    block = design.block
    unit = pelgrom[mismatch.UNIT].sigma_r_pct / 100
    quarters = block.taps_quarters[SETTINGS.index(setting)]

    # Series units add their variances; a half is two units in parallel and a quarter four
    remainder = quarters % 4
    variance = quarters // 4 + (1 / 8 if remainder in (2, 3) else 0) + (1 / 64 if remainder in (1, 3) else 0)
    r2_sigma = unit * math.sqrt(variance) / (quarters / 4)
    r1_sigma = unit / math.sqrt(block.r1h_units)
    half = figures.halves[setting]
    sensitivity = 1 - model.beta(half) / model.gain_expression(half)
    relative = sensitivity * math.hypot(r2_sigma, r1_sigma) / math.sqrt(2)
    return 20 / math.log(10) * relative


def yield_estimate(design: VgaDesign, figures: CornerFigures, spec: Spec,
                   pelgrom: dict[str, mismatch.Pelgrom]) -> float:
    """Share of samples in which every gain row holds and the bandwidth holds, settings taken as independent."""
    share = 1.0
    for setting in SETTINGS:
        row = spec.rows[f"gain_{setting}db"]
        sigma = gain_sigma_db(design, figures, setting, pelgrom)
        gain = figures.gain_db[setting]
        share *= _normal((row.high - gain) / sigma) - _normal((row.low - gain) / sigma)
        bandwidth = figures.bandwidth_mhz[setting]
        if bandwidth is None or bandwidth < spec.rows["bandwidth"].low:
            share = 0.0
    return share


# Starting choices: device, length and gm/ID at the sizing corner
TARGETS = {
    "pmirror": ("pfet_01v8", 4.0, 8.0),
    "nmirror": ("nfet_01v8", 2.0, 12.0),
    "boost": ("pfet_01v8_lvt", 1.0, 8.0),
    "sink": ("nfet_01v8", 1.0, 12.0),
    "cm_pair": ("pfet_01v8_lvt", 1.0, 8.0),
}
PAIR = PairDesign(w_um=200.0, l_um=2.0, fingers=40, rows=2, dummies=1, guard_ring=True)
SWITCH_L_UM = 0.15
SWITCH_FINGER_UM = 5.0
R1H_UNITS = (4, 5, 6, 8, 10)
K_VALUES = (4, 6)
VCM_STEP_V = 0.01

# Compensation bank at d: unit sides tried, most units, the search step, and the switch's zero over the crossover
BANK_SIDES_UM = (12.0, 14.0, 16.0, 18.0, 20.0, 22.0, 24.0)
BANK_MAX_UNITS = 32
BANK_STEP_F = 0.5e-12
BANK_MAX_F = 40e-12
SWITCH_ZERO_RATIO = 10.0
PEAKING_DB = 1.0

# The netlist draws the block's mirrors from the ibias pin only, so a constant-gm record could not be built
DRAWN_BIAS_MODES = ("fixed",)
BANK_SWITCH = Fet("pfet_01v8", 5.0, 0.15, 4)

# Common-mode loop: the highest crossover the sense network is sized for, the sense pole's ratio above it, the
# most sense segments, and the bank at the MSNK gates with its NMOS switch finger
CM_CROSSOVER_HZ = 8e6
SENSE_POLE_RATIO = 3.0
SENSE_MAX_SEGMENTS = 20
CM_BANK_SIDES_UM = (8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0, 24.0)
CM_BANK_MAX_UNITS = 32

# The gate bank's switches are kept narrow, because the charge that they inject when a setting changes lands on
# the MSNK gates and moves the output common mode through MSNK's gm; a 2 um finger moved it by 140 mV at tt
CM_SWITCH = Fet("nfet_01v8", 0.5, 0.15, 1)
LOGIC_N = Fet("nfet_01v8", 1.0, 0.15, 1)
LOGIC_P = Fet("pfet_01v8", 2.0, 0.15, 1)


def _grid_um(value: float) -> float:
    return round(value * 1000 / record.GRID_NM) * record.GRID_NM / 1000


def fet_for(name: str, current_a: float, corner: Corner, vds: float, vsb: float = 0.0) -> Fet:
    """A device near its target gm/ID at the sizing corner, in fingers of a width that the tables hold.

    The widest table finger is taken whose count lands within FINGER_TOLERANCE of the wanted width, read at
    that finger's own table, and the least miss where none does.
    """
    device, length, gm_id = TARGETS[name]
    choices = []
    for finger in sorted((width for width in tables.WIDTHS_UM[device] if width <= MAX_FINGER_UM), reverse=True):
        point = tables.lookup(device, corner.process, corner.temp, length, vds, vsb, gm_id, w_um=finger)
        wanted = current_a / point.id_w
        fingers = max(1, round(wanted / finger))
        miss = abs(math.log(fingers * finger / wanted))
        if miss <= FINGER_TOLERANCE:
            return Fet(device, finger, length, fingers)
        choices.append((miss, -finger, fingers))
    miss, finger, fingers = min(choices)
    return Fet(device, -finger, length, fingers)


def table_widths_missing(design: VgaDesign) -> list[str]:
    """Every device of the record whose finger width no table holds."""
    found = [("pair", Fet(design.pair.device, design.pair.finger_w_um, design.pair.l_um, design.pair.fingers))]
    block = design.block
    if block is not None:
        found += [(name, getattr(block, name)) for name in ("nmirror", "pmirror", "boost", "sink", "cm_pair", "switch")]
        for bank_name in ("comp", "cm_comp"):
            bank = getattr(block, bank_name)
            found += [(f"{bank_name}.{part}", getattr(bank, part)) for part in ("switch", "logic_n", "logic_p")]
    return [f"{name}: {fet.device} finger {fet.w_um:g} um is not a table width "
            f"({', '.join(f'{width:g}' for width in tables.WIDTHS_UM.get(fet.device, ()))} um)"
            for name, fet in found if fet.w_um not in tables.WIDTHS_UM.get(fet.device, ())]


@dataclass
class Window:
    name: str
    low: float | None
    high: float | None
    chosen: float
    note: str = ""

    @property
    def empty(self) -> bool:
        return self.low is not None and self.high is not None and self.low > self.high


@dataclass
class Shortfall:
    row: str
    corner: str
    figure: str
    planned: str
    limit: str
    misses_limit: bool


def shortfall_lines(found: list[Shortfall]) -> list[str]:
    if not found:
        return ["Shortfalls: none, every row meets its planned margin at every corner and crossing."]
    lines = ["Shortfalls (row, where, figure, planned, limit, limit missed):"]
    for item in found:
        lines.append(f"  {item.row:15s} {item.corner:16s} {item.figure:24s} {item.planned:12s} {item.limit:16s} "
                     f"{'yes' if item.misses_limit else 'no'}")
    return lines


@dataclass
class Result:
    design: VgaDesign
    figures: dict[str, CornerFigures]
    windows: list[Window]
    shortfalls: list[Shortfall]
    rounding_db: dict[int, float]
    yield_share: float
    evaluations: int
    log: list[str]


def bank_of(side_um: float, counts: tuple[int, ...], switch: Fet = BANK_SWITCH, rail: str = "vdd") -> CompBank:
    """A bank with as many units as its largest count, a count for each setting in order."""
    on = tuple((f"g{setting}", count) for setting, count in zip(SETTINGS, counts))
    return CompBank(side_um, max(1, max(counts)), on, switch, LOGIC_N, LOGIC_P, rail)


def block_for(r1h_units: int, k: int, boost_ua: float, vcm: float, switch_fingers: int, taps: tuple[int, ...],
              comp: CompBank, cm_comp: CompBank, sense_segments: int, bias_mode: str, corner: Corner) -> BlockDesign:
    """The block at its currents, every device at its target density at the sizing corner.

    The CMFB mirror is drawn from MSNK's finger, as many fingers as carry half the CMFB tail at MSNK's density.
    """
    tail_ua = 2 * (LOAD_UA + boost_ua)
    sink = fet_for("sink", k * boost_ua * 1e-6, corner, 0.5)
    finger_a = k * boost_ua * 1e-6 / sink.fingers
    diode_fingers = max(1, round(CM_TAIL_UA / 2 * 1e-6 / finger_a))
    return BlockDesign(
        vcm_v=round(vcm, 3), bias_mode=bias_mode, ibias_ua=IBIAS_UA, unit_ua=UNIT_UA, k=k, r1h_units=r1h_units,
        taps_quarters=taps, ladder_dummies=1, sense_segments=sense_segments,
        nmirror_ref=round(IBIAS_UA / UNIT_UA), nmirror_tail=round(tail_ua / UNIT_UA), nmirror_pbias=2,
        pmirror_ref=2, pmirror_load=round(LOAD_UA / UNIT_UA),
        pmirror_cm_tail=round(CM_TAIL_UA / UNIT_UA), cm_diode_fingers=diode_fingers,
        unit=UNIT_RESISTOR, sense=SENSE_RESISTOR,
        nmirror=fet_for("nmirror", UNIT_UA * 1e-6, corner, 0.3),
        pmirror=fet_for("pmirror", UNIT_UA * 1e-6, corner, 0.5),
        boost=fet_for("boost", boost_ua * 1e-6, corner, 1.0),
        sink=sink,
        cm_pair=fet_for("cm_pair", CM_TAIL_UA / 2 * 1e-6, corner, 0.5),
        switch=Fet("nfet_01v8", SWITCH_FINGER_UM, SWITCH_L_UM, switch_fingers),
        comp=comp, cm_comp=cm_comp,
    )


def pick_count(least: int | None, most: int | None) -> tuple[int, bool]:
    """A count inside the window, none where none holds, the geometric middle otherwise; and whether the
    window is empty, in which case the bandwidth bound is kept, because bandwidth is a row of the
    specification and peaking a row of the project's own."""
    if least is not None and most is not None and least <= most:
        if least == 0:
            return 0, False
        middle = math.sqrt(least * most)
        return min(range(least, most + 1), key=lambda number: abs(math.log(number / middle))), False
    if most is not None:
        return most, True
    return (BANK_MAX_UNITS if least is None else least), True


def bank_window_list(design: VgaDesign, found: dict[int, tuple[float | None, float | None, str]],
                     unit_f: float) -> list[Window]:
    windows = []
    for setting in SETTINGS:
        low, high, what = found[setting]
        count = design.block.comp.units_on(setting)
        empty = low is None or high is None or low > high
        note = f"{count} units, bounds from the {what}" + (", empty under the limits as well" if empty else "")
        windows.append(Window(f"comp {setting} dB", low, high, count * unit_f, note))
    return windows


# Search

class Sizer:
    """One sizing run: its data, its corners and a count of the corner evaluations it makes."""

    def __init__(self, spec: Spec, data: passives.Passives, pelgrom: dict[str, mismatch.Pelgrom]):
        self.spec = spec
        self.data = data
        self.pelgrom = pelgrom
        self.sizing = spec.corner(SIZING_CORNER)
        self.fast = spec.corner("ff_cold")
        self.evaluations = 0
        self.log: list[str] = []

    def say(self, message: str) -> None:
        self.log.append(message)

    # Operating points of a block at every corner, which caps and taps do not move
    def ops(self, design: VgaDesign, core_only: bool = False) -> dict[str, Op]:
        factors = scales(design, self.spec, self.data)
        self.evaluations += len(self.spec.corners)
        return {corner.name: operating_point(design, corner, self.data, factors[corner.name], core_only=core_only)
                for corner in self.spec.corners}

    def least_headroom(self, ops: dict[str, Op]) -> float:
        return min(min(op.headroom_mv.values()) for op in ops.values())

    def choose_vcm(self, design: VgaDesign) -> tuple[VgaDesign, dict[str, Op]]:
        """The input common mode, on a 10 mV grid, that gives the largest least headroom."""
        def at(vcm: float) -> tuple[float, VgaDesign, dict[str, Op]]:
            trial = replace(design, block=replace(design.block, vcm_v=round(vcm, 3)))
            ops = self.ops(trial, core_only=True)
            return self.least_headroom(ops), trial, ops

        low, high = record.VCM_RANGE_V
        steps = round((high - low) / VCM_STEP_V)
        cache: dict[int, tuple[float, VgaDesign, dict[str, Op]]] = {}

        def value(step: int) -> tuple[float, VgaDesign, dict[str, Op]]:
            if step not in cache:
                cache[step] = at(low + step * VCM_STEP_V)
            return cache[step]

        # Ternary search, since the least headroom rises and then falls with the common mode
        left, right = 0, steps
        while right - left > 2:
            first, second = left + (right - left) // 3, right - (right - left) // 3
            if value(first)[0] < value(second)[0]:
                left = first
            else:
                right = second
        best = max(range(left, right + 1), key=lambda step: (value(step)[0], -step))
        chosen = value(best)[1]
        return chosen, self.ops(chosen)

    def choose_switch(self, design: VgaDesign, ops: dict[str, Op]) -> VgaDesign:
        """The narrowest tap switch whose Ron spread over the corners moves the 6 dB gain by at most 0.1 dB."""
        quarters = design.block.taps_quarters[0]
        for fingers in (4, 8, 12, 16, 24, 32):
            trial = replace(design, block=replace(design.block, switch=replace(design.block.switch, fingers=fingers)))
            gains = [gain_db(half_circuit(trial, replace(op, ron=op.ron * design.block.switch.fingers / fingers),
                                          quarters, self.data)) - gain_db(half_circuit(
                                              trial, replace(op, ron=0.0), quarters, self.data))
                     for op in ops.values()]
            if max(gains) - min(gains) <= 2 * PLANNED["rounding_db"]:
                return trial
        return trial

    def tap_errors(self, design: VgaDesign, ops: dict[str, Op], setting: int):
        """Gain errors at every corner as a function of the tap in quarter units, fractional ones included."""
        halves = [(half_circuit(design, op, 4, self.data), op) for op in ops.values()]

        def errors_at(quarters: float) -> list[float]:
            return [gain_db(replace(half, r2=quarters / 4 * op.unit_ohm + op.ron)) - setting for half, op in halves]
        return errors_at

    def choose_taps(self, design: VgaDesign, ops: dict[str, Op]) -> tuple[VgaDesign, dict[int, float]]:
        taps, rounding = [], {}
        for setting in SETTINGS:
            chosen, worst, ideal = minimax_quarters(self.tap_errors(design, ops, setting))
            taps.append(chosen)
            rounding[setting] = worst - ideal
        # Taps must rise; equal neighbours only happen for a gain step under a quarter unit
        for index in range(1, len(taps)):
            taps[index] = max(taps[index], taps[index - 1] + 1)
        return replace(design, block=replace(design.block, taps_quarters=tuple(taps))), rounding

    def floor_boost_ua(self, r1h_units: int, k: int) -> float:
        """MBST current that holds the swing floor with the planned ratio and some room for mirror error."""
        least_unit = min(self.data.unit_ohm(corner.res, corner.temp) for corner in self.spec.corners)
        need = PLANNED["floor_ratio"] * SWING_V / (r1h_units * least_unit) / (1 + k) * 1e6
        return math.ceil(need * 1.1 / (UNIT_UA / 2)) * (UNIT_UA / 2)

    def start(self, r1h_units: int, k: int, bias_mode: str, vcm: float) -> tuple[VgaDesign, dict[str, Op]]:
        """A block at the planned floor, its MBST current raised until the floor holds at every corner."""
        boost_ua = self.floor_boost_ua(r1h_units, k)
        for _ in range(20):
            block = block_for(r1h_units, k, boost_ua, vcm, 8, (8, 16, 32, 64), bank_of(20.0, (1, 1, 1, 1)),
                              bank_of(16.0, (1, 1, 1, 1), CM_SWITCH, "vss"), 1, bias_mode, self.sizing)
            design = VgaDesign("vga", "sky130A", PAIR, record.VGA_PORTS, block)
            ops = self.ops(design)
            floors = [swing_floor(design, op, half_circuit(design, op, block.taps_quarters[0], self.data),
                                  self.pelgrom).ratio for op in ops.values()]
            if min(floors) >= PLANNED["floor_ratio"]:
                break
            boost_ua += UNIT_UA / 2
        design = self.choose_sense(design, ops)
        return design, self.ops(design)

    def choose_sense(self, design: VgaDesign, ops: dict[str, Op]) -> VgaDesign:
        """The most sense segments whose pole at the CMFB pair's gate stays SENSE_POLE_RATIO above the highest
        common-mode crossover planned, at every corner; fewer segments load the outputs more."""
        quarters = design.block.taps_quarters[-1]
        for segments in range(SENSE_MAX_SEGMENTS, 0, -1):
            trial = replace(design, block=replace(design.block, sense_segments=segments))
            poles = [model.sense_pole_hz(half_circuit(trial, replace(
                op, sense_ohm=segments * self.data.sense_segment_ohm(op.corner.res, op.corner.temp)), quarters,
                self.data)) for op in ops.values()]
            if min(poles) >= SENSE_POLE_RATIO * CM_CROSSOVER_HZ:
                return trial
        raise SizingError("sense_segments: even one segment puts the sense pole under "
                          f"{SENSE_POLE_RATIO:g} times {CM_CROSSOVER_HZ / 1e6:g} MHz")

    def quick(self, r1h_units: int, k: int, bias_mode: str, vcm: float) -> tuple[tuple, VgaDesign]:
        """Rank a candidate by its low-frequency figures alone: gain errors, noise, headroom, floor and supply."""
        design, ops = self.start(r1h_units, k, bias_mode, vcm)
        design, rounding = self.choose_taps(design, ops)
        found = []
        for op in ops.values():
            for setting, quarters in zip(SETTINGS, design.block.taps_quarters):
                error = abs(gain_db(half_circuit(design, op, quarters, self.data)) - setting)
                found.append((error > 0.5, error > PLANNED["gain_error_db"]))
            noise = math.sqrt(sum(model.input_noise(half_circuit(design, op, design.block.taps_quarters[-1],
                                                                  self.data)).values())) * 1e9
            found.append((noise > self.spec.rows["noise_24db"].high, noise > PLANNED["noise_nv"]))
            least = min(op.headroom_mv.values())
            found.append((least < HEADROOM_MV, least < HEADROOM_MV))
        extra = max(rounding.values())
        found.append((extra > PLANNED["rounding_db"], extra > PLANNED["rounding_db"]))
        supply = max(supply_ma(design, op, self.pelgrom) for op in ops.values())
        rank = (sum(limit for limit, _ in found), sum(plan for _, plan in found), round(supply, 4))
        self.say(f"R1h = {r1h_units} units, k = {k}: {rank[0]} limit and {rank[1]} planned misses before the "
                 f"loops are compensated, {supply:.3f} mA")
        return rank, design

    # Compensation bank at d

    def capacitance_window(self, design: VgaDesign, ops: dict[str, Op], setting: int, pm_bar: float,
                           bandwidth_bar: float) -> tuple[float | None, float | None]:
        """The least capacitance at d whose margins and peaking hold, scanned up from none, and the largest
        that keeps the bandwidth at the slow corner; None where there is none."""
        quarters = design.block.taps_quarters[SETTINGS.index(setting)]
        halves = [half_circuit(design, op, quarters, self.data, units_on=0) for op in ops.values()]
        slow = half_circuit(design, ops[self.sizing.name], quarters, self.data, units_on=0)

        def holds(capacitance: float) -> bool:
            return all(half_holds(replace(half, c_d=half.c_d + capacitance), pm_bar) for half in halves)

        def bandwidth(capacitance: float) -> float:
            found = _bandwidth(replace(slow, c_d=slow.c_d + capacitance))
            return 0.0 if found is None else found

        low = None
        steps = round(BANK_MAX_F / BANK_STEP_F)
        for step in range(steps + 1):
            if holds(step * BANK_STEP_F):
                low = step * BANK_STEP_F
                if step:
                    failing = (step - 1) * BANK_STEP_F
                    for _ in range(5):
                        middle = (failing + low) / 2
                        if holds(middle):
                            low = middle
                        else:
                            failing = middle
                break
        if bandwidth(0.0) < bandwidth_bar:
            return low, None
        fast, slowest = 0.0, BANK_MAX_F
        if bandwidth(slowest) >= bandwidth_bar:
            return low, slowest
        for _ in range(12):
            middle = (fast + slowest) / 2
            if bandwidth(middle) >= bandwidth_bar:
                fast = middle
            else:
                slowest = middle
        return low, fast

    def bank_windows(self, design: VgaDesign, ops: dict[str, Op]) -> dict[int, tuple[float | None, float | None, str]]:
        """Each setting's capacitance window at d, under the planned bars or else under the limits."""
        found = {}
        for setting in SETTINGS:
            for what, (pm_bar, bandwidth_bar) in self.bars().items():
                low, high = self.capacitance_window(design, ops, setting, pm_bar, bandwidth_bar)
                found[setting] = (low, high, what)
                if low is not None and high is not None and low <= high:
                    break
        return found

    def bank(self, design: VgaDesign, ops: dict[str, Op]) -> tuple[VgaDesign, list[Window]]:
        """The unit that puts a count inside most capacitance windows in the least area, a switch whose zero
        clears the crossover, and each setting's count inside its window on the drawn bank."""
        found = self.bank_windows(design, ops)

        def counts_for(side: float) -> tuple[list[int], int]:
            """Units for each setting, and how many settings miss their window or the bank's size.

            Where a window is empty the bandwidth bound is kept, because bandwidth is a row of the
            specification and peaking a row of the project's own.
            """
            unit = mim_f(self.data, Mim(side, 1), self.sizing)
            counts, misses = [], 0
            for setting in SETTINGS:
                low, high, _ = found[setting]
                least = None if low is None else math.ceil(low / unit - 1e-9)
                most = None if high is None else math.floor(high / unit + 1e-9)
                count, missed = pick_count(least, most)
                misses += missed or count > BANK_MAX_UNITS
                counts.append(min(count, BANK_MAX_UNITS))
            return counts, misses

        # Fewest settings out of their windows, then the least bank area, then the larger unit
        choices = {side: counts_for(side) for side in BANK_SIDES_UM}
        side = min(BANK_SIDES_UM, key=lambda item: (choices[item][1], max(choices[item][0]) * item ** 2, -item))
        counts, _ = choices[side]
        design = replace(design, block=replace(design.block, comp=bank_of(side, tuple(counts))))
        design = replace(design, block=replace(design.block, comp=replace(
            design.block.comp, switch=self.bank_switch(design, ops))))

        # Windows again in units of the drawn bank, whose switches and off units the search left out
        unit = mim_f(self.data, Mim(side, 1), self.sizing)
        for _ in range(3):
            bounds = {setting: self.unit_window(design, ops, setting, found[setting]) for setting in SETTINGS}
            counts = [min(pick_count(*bounds[setting])[0], BANK_MAX_UNITS) for setting in SETTINGS]
            drawn = bank_of(side, tuple(counts), design.block.comp.switch)
            if drawn == design.block.comp:
                break
            design = replace(design, block=replace(design.block, comp=drawn))
        windows = {setting: (None if least is None else least * unit, None if most is None else most * unit,
                             found[setting][2]) for setting, (least, most) in bounds.items()}
        return design, bank_window_list(design, windows, unit)

    def unit_window(self, design: VgaDesign, ops: dict[str, Op], setting: int,
                    window: tuple[float | None, float | None, str]) -> tuple[int | None, int | None]:
        """The least count of the drawn bank whose margins and peaking hold, and the largest whose bandwidth
        at the slow corner holds, searched from the capacitance window outward."""
        low, high, what = window
        pm_bar, bandwidth_bar = self.bars()[what]
        unit = mim_f(self.data, Mim(design.block.comp.side_um, 1), self.sizing)
        quarters = design.block.taps_quarters[SETTINGS.index(setting)]

        def trial(count: int) -> VgaDesign:
            bank = design.block.comp
            counts = [count if each == setting else bank.units_on(each) for each in SETTINGS]
            return replace(design, block=replace(design.block, comp=bank_of(bank.side_um, tuple(counts), bank.switch)))

        def holds(count: int) -> bool:
            return self.drawn_holds(trial(count), ops, setting, pm_bar)

        def fast(count: int) -> bool:
            found = _bandwidth(half_circuit(trial(count), ops[self.sizing.name], quarters, self.data))
            return found is not None and found >= bandwidth_bar

        least = None
        if low is not None:
            count = min(BANK_MAX_UNITS, math.ceil(low / unit - 1e-9))
            if holds(count):
                while count > 0 and holds(count - 1):
                    count -= 1
                least = count
            else:
                while count < BANK_MAX_UNITS and not holds(count + 1):
                    count += 1
                least = count + 1 if count < BANK_MAX_UNITS else None
        most = None
        if high is not None:
            count = min(BANK_MAX_UNITS, math.floor(high / unit + 1e-9))
            if fast(count):
                while count < BANK_MAX_UNITS and fast(count + 1):
                    count += 1
                most = count
            else:
                while count > 0 and not fast(count - 1):
                    count -= 1
                most = count - 1 if count > 0 else None
        return least, most

    def bars(self) -> dict[str, tuple[float, float]]:
        return {"planned": (PLANNED["pm_deg"], PLANNED["bandwidth_mhz"]),
                "limits": (self.spec.rows["pm_main"].low, self.spec.rows["bandwidth"].low)}

    def drawn_holds(self, design: VgaDesign, ops: dict[str, Op], setting: int, pm_bar: float) -> bool:
        quarters = design.block.taps_quarters[SETTINGS.index(setting)]
        return all(half_holds(half_circuit(design, op, quarters, self.data), pm_bar) for op in ops.values())

    def bank_switch(self, design: VgaDesign, ops: dict[str, Op]) -> Fet:
        """The narrowest switch whose on-resistance zero lies the set ratio above every loop's crossover."""
        bank = design.block.comp
        unit_f = mim_f(self.data, Mim(bank.side_um, 1), self.sizing)
        crossing = 0.0
        for op in ops.values():
            for setting, quarters in zip(SETTINGS, design.block.taps_quarters):
                if not bank.units_on(setting):
                    continue
                half = half_circuit(design, op, quarters, self.data)
                for function in (model.main_return, model.boost_return, model.whole_return):
                    margin = _margin(function, half)
                    if not isinstance(margin, str):
                        crossing = max(crossing, margin.crossing_hz)
        if crossing == 0.0:
            return bank.switch
        largest_ohm = 1 / (2 * math.pi * SWITCH_ZERO_RATIO * crossing * unit_f)
        worst = max(bank_switch_ron_ohm_um(bank.rail, op.corner, self.data) for op in ops.values())
        fingers = max(1, math.ceil(worst / largest_ohm / BANK_SWITCH.w_um))
        return replace(BANK_SWITCH, fingers=fingers)

    def candidate(self, r1h_units: int, k: int, bias_mode: str, vcm: float = 1.2
                  ) -> tuple[VgaDesign, dict[str, Op], list[Window], dict[int, float]]:
        sizing = self.sizing
        design, ops = self.start(r1h_units, k, bias_mode, vcm)
        design, ops = self.choose_vcm(design)
        design, _ = self.choose_taps(design, ops)
        design = self.choose_switch(design, ops)
        ops = self.ops(design)
        design, rounding = self.choose_taps(design, ops)
        design, comp = self.bank(design, ops)
        design, cm = self.cm_bank(design, ops)
        return design, ops, comp + cm, rounding

    # Compensation bank at the MSNK gates

    def cm_bars(self) -> dict[str, tuple[float, float, float]]:
        return {"planned": (PLANNED["pm_deg"], PLANNED_CM["overshoot_pct"], PLANNED_CM["settle_ns"]),
                "limits": (PM_CM_DEG, OVERSHOOT_PCT, SETTLE_NS)}

    def cm_holds(self, design: VgaDesign, ops: dict[str, Op], setting: int, count: int,
                 bars: tuple[float, float, float]) -> tuple[bool, bool]:
        """Whether the loop is stable enough (margin, overshoot, crossover under the sense pole) and whether it
        settles in time, at every corner and crossing, with count units on at the setting."""
        pm_bar, overshoot_bar, settle_bar = bars
        quarters = design.block.taps_quarters[SETTINGS.index(setting)]
        fast = True
        for op in ops.values():
            half = half_circuit(design, op, quarters, self.data, cm_units_on=count)
            margin = _margin(model.cm_return, half)
            if (isinstance(margin, str) or margin.degrees < pm_bar
                    or SENSE_POLE_RATIO * margin.crossing_hz > model.sense_pole_hz(half)):
                return False, False
            calm, quick = cm_step_holds(cm_step(half), settle_bar, overshoot_bar)
            if not calm:
                return False, False
            fast = fast and quick
        return True, fast

    def cm_window(self, design: VgaDesign, ops: dict[str, Op], setting: int
                  ) -> tuple[int | None, int | None, str]:
        """The least count of units that holds the margin and overshoot bars, and the largest from there on that
        still settles in time; the planned bars first and the limits where the plan leaves no count."""
        found = (None, None, "limits")
        for what, bars in self.cm_bars().items():
            cache: dict[int, tuple[bool, bool]] = {}

            def holds(count: int) -> tuple[bool, bool]:
                if count not in cache:
                    cache[count] = self.cm_holds(design, ops, setting, count, bars)
                return cache[count]

            # Bisect for the least stable count, since more capacitance only slows the loop down
            least = most = None
            if holds(CM_BANK_MAX_UNITS)[0]:
                low, high = -1, CM_BANK_MAX_UNITS
                while high - low > 1:
                    middle = (low + high) // 2
                    if holds(middle)[0]:
                        high = middle
                    else:
                        low = middle
                least = high
                count = least
                while count <= CM_BANK_MAX_UNITS and all(holds(count)):
                    most = count
                    count += 1
            found = (least, most, what)
            if least is not None and most is not None:
                return found
        return found

    def cm_bank(self, design: VgaDesign, ops: dict[str, Op]) -> tuple[VgaDesign, list[Window]]:
        """Units at the MSNK gates for each setting, on the unit side that fits every setting's window in the
        least area, each count in the geometric middle of its window.

        Where a window is empty the least stable count is kept, since the margin and the overshoot bound the
        loop and a slow settling is only late.
        """
        choices = {}
        for side in CM_BANK_SIDES_UM:
            trial = replace(design, block=replace(design.block, cm_comp=bank_of(
                side, (1, 1, 1, 1), self.cm_switch(side, ops), "vss")))
            windows = {setting: self.cm_window(trial, ops, setting) for setting in SETTINGS}
            counts, misses = [], 0
            for setting in SETTINGS:
                least, most, _ = windows[setting]
                if least is not None and most is not None:
                    counts.append(pick_count(least, most)[0])
                else:
                    misses += 1
                    counts.append(CM_BANK_MAX_UNITS if least is None else least)
            choices[side] = (misses, max(counts) * side ** 2, trial.block.cm_comp.switch, counts, windows)
            self.say(f"CM bank {side:g} um: counts {counts}, {misses} settings out of their windows")
        side = min(CM_BANK_SIDES_UM, key=lambda item: (choices[item][0], choices[item][1], -item))
        _, _, switch, counts, windows = choices[side]
        design = replace(design, block=replace(design.block, cm_comp=bank_of(side, tuple(counts), switch, "vss")))
        unit = mim_f(self.data, Mim(side, 1), self.sizing)
        found = []
        for setting in SETTINGS:
            least, most, what = windows[setting]
            count = design.block.cm_comp.units_on(setting)
            empty = least is None or most is None
            note = f"{count} units, bounds from the {what}" + (", empty under the limits as well" if empty else "")
            found.append(Window(f"cm_comp {setting} dB", None if least is None else least * unit,
                                None if most is None else most * unit, count * unit, note))
        return design, found

    def cm_switch(self, side: float, ops: dict[str, Op]) -> Fet:
        """The narrowest NMOS switch whose zero with one unit lies SWITCH_ZERO_RATIO above the highest crossover
        planned, at every corner."""
        unit_f = max(mim_f(self.data, Mim(side, 1), op.corner) for op in ops.values())
        largest_ohm = 1 / (2 * math.pi * SWITCH_ZERO_RATIO * CM_CROSSOVER_HZ * unit_f)
        worst = max(bank_switch_ron_ohm_um("vss", op.corner, self.data) for op in ops.values())
        return replace(CM_SWITCH, fingers=max(1, math.ceil(worst / largest_ohm / CM_SWITCH.w_um)))


def shortfalls(design: VgaDesign, figures: dict[str, CornerFigures], spec: Spec, rounding: dict[int, float],
               yield_share: float) -> list[Shortfall]:
    """Every row that misses its planned margin or its limit at a corner or crossing."""
    found: list[Shortfall] = []

    def add(row: str, corner: str, figure: str, planned: str, limit: str, misses: bool) -> None:
        found.append(Shortfall(row, corner, figure, planned, limit, misses))

    for name, figure in figures.items():
        for setting in SETTINGS:
            row = spec.rows[f"gain_{setting}db"]
            error = figure.error_db(setting)
            gain = figure.gain_db[setting]
            misses = not row.low <= gain <= row.high
            if misses or abs(error) > PLANNED["gain_error_db"]:
                add(row.name, name, f"{gain:.3f} dB ({error:+.3f} dB)", f"±{PLANNED['gain_error_db']} dB",
                    f"{row.low} to {row.high} dB", misses)
            bandwidth = figure.bandwidth_mhz[setting]
            bar = spec.rows["bandwidth"].low
            if bandwidth is None or bandwidth < max(PLANNED["bandwidth_mhz"], bar):
                add("bandwidth", f"{name} {setting} dB", "none" if bandwidth is None else f"{bandwidth:.1f} MHz",
                    f"{PLANNED['bandwidth_mhz']} MHz", f"{bar} MHz", bandwidth is None or bandwidth < bar)
            peaking = figure.peaking_db[setting]
            if peaking > PEAKING_DB:
                add("peaking", f"{name} {setting} dB", f"{peaking:.2f} dB", f"{PEAKING_DB:g} dB", f"{PEAKING_DB:g} dB",
                    True)
            ratio = figure.switch_zero_ratio[setting]
            if ratio is not None and ratio < SWITCH_ZERO_RATIO:
                add("bank_switch_zero", f"{name} {setting} dB", f"{ratio:.1f}x the crossover",
                    f"{SWITCH_ZERO_RATIO:g}x", f"{SWITCH_ZERO_RATIO:g}x", True)
            where = f"{name} {setting} dB"
            step = figure.cm_step[setting]
            if isinstance(step, str):
                add("cm_settle", where, step, f"{PLANNED_CM['settle_ns']:g} ns", f"{SETTLE_NS:g} ns", True)
            else:
                if step.settle_ns > PLANNED_CM["settle_ns"]:
                    add("cm_settle", where, f"{step.settle_ns:.0f} ns", f"{PLANNED_CM['settle_ns']:g} ns",
                        f"{SETTLE_NS:g} ns", step.settle_ns > SETTLE_NS)
                if step.overshoot_pct > PLANNED_CM["overshoot_pct"]:
                    add("cm_overshoot", where, f"{step.overshoot_pct:.1f} %", f"{PLANNED_CM['overshoot_pct']:g} %",
                        f"{OVERSHOOT_PCT:g} %", step.overshoot_pct > OVERSHOOT_PCT)
            gain = figure.cm_gain_1k[setting]
            if gain < CM_GAIN:
                add("cm_gain", where, f"{gain:.2f}", f"{CM_GAIN:g}", f"{CM_GAIN:g}", True)
            for row_name, margins, bar in (("pm_main", figure.pm_main, spec.rows["pm_main"].low),
                                           ("pm_boost", figure.pm_boost, spec.rows["pm_boost"].low),
                                           ("pm_cm", figure.pm_cm, PM_CM_DEG)):
                margin = margins[setting]
                if isinstance(margin, str):
                    add(row_name, f"{name} {setting} dB", margin, f"{PLANNED['pm_deg']} deg", f"{bar} deg", True)
                elif margin.degrees < max(PLANNED["pm_deg"], bar):
                    add(row_name, f"{name} {setting} dB", f"{margin.degrees:.1f} deg", f"{PLANNED['pm_deg']} deg",
                        f"{bar} deg", margin.degrees < bar)
        noise = spec.rows["noise_24db"].high
        if figure.noise_nv > min(PLANNED["noise_nv"], noise):
            add("noise_24db", name, f"{figure.noise_nv:.2f} nV/rtHz", f"{PLANNED['noise_nv']} nV/rtHz",
                f"{noise} nV/rtHz", figure.noise_nv > noise)
        supply = spec.rows["supply_current"].high
        if figure.supply_ma > min(PLANNED["supply_ma"], supply):
            add("supply_current", name, f"{figure.supply_ma:.3f} mA", f"{PLANNED['supply_ma']} mA", f"{supply} mA",
                figure.supply_ma > supply)
        for device, margin in figure.op.headroom_mv.items():
            if margin < HEADROOM_MV:
                add(f"headroom_{device}", name, f"{margin:.0f} mV", f"{HEADROOM_MV:g} mV", f"{HEADROOM_MV:g} mV", True)
        if figure.floor.ratio < PLANNED["floor_ratio"]:
            add("swing_floor", name, f"{figure.floor.ratio:.2f}x", f"{PLANNED['floor_ratio']}x", "1x",
                figure.floor.ratio < 1)
    for setting, extra in rounding.items():
        if extra > PLANNED["rounding_db"]:
            add("tap_rounding", f"{setting} dB", f"{extra:.3f} dB", f"{PLANNED['rounding_db']} dB",
                f"{PLANNED['rounding_db']} dB", True)
    bar = spec.rows["mc_yield"].low
    if yield_share < bar:
        add("mc_yield", SIZING_CORNER, f"{yield_share:.3f}", f"{bar}", f"{bar}", True)
    return found


def score(found: list[Shortfall], figures: dict[str, CornerFigures]) -> tuple:
    limit_misses = sum(item.misses_limit for item in found)
    plan_misses = len(found) - limit_misses
    worst_supply = max(figure.supply_ma for figure in figures.values())
    return limit_misses, plan_misses, round(worst_supply, 4)


def size(spec: Spec, data: passives.Passives | None = None, pelgrom: dict[str, mismatch.Pelgrom] | None = None,
         r1h_choices: tuple[int, ...] = R1H_UNITS, k_choices: tuple[int, ...] = K_VALUES) -> Result:
    data = data or passives.load()
    pelgrom = pelgrom or mismatch.load_pelgrom(PELGROM_FILE)
    sizer = Sizer(spec, data, pelgrom)

    # Rank R1h and k on their low-frequency figures, then compensate the best
    ranked = sorted((sizer.quick(r1h_units, k, "fixed", 1.2)[0], r1h_units, k)
                    for r1h_units in r1h_choices for k in k_choices)
    _, r1h_units, k = ranked[0]
    best = None
    for bias_mode in DRAWN_BIAS_MODES:
        design, ops, windows, rounding = sizer.candidate(r1h_units, k, bias_mode)
        figures = evaluate(design, spec, data, pelgrom)
        sizer.evaluations += len(spec.corners)
        share = yield_estimate(design, figures[SIZING_CORNER], spec, pelgrom)
        found = shortfalls(design, figures, spec, rounding, share)
        rank = score(found, figures)
        sizer.say(f"R1h = {r1h_units} units, k = {k}, {bias_mode} bias: {rank[0]} limit and {rank[1]} planned "
                  f"misses, {rank[2]} mA")
        if best is None or rank < best[0]:
            best = (rank, Result(design, figures, windows, found, rounding, share, 0, sizer.log))

        # The constant-gm reference is only tried where a fixed reference leaves a compensation window empty
        if not any("empty" in window.note for window in windows if window.name.startswith("comp ")):
            break
        if bias_mode == DRAWN_BIAS_MODES[-1]:
            sizer.say("a compensation window is empty, and the netlist draws no constant-gm reference to try")
    result = best[1]
    missing = table_widths_missing(result.design)
    if missing:
        raise SizingError("the sized record holds widths that no table covers: " + "; ".join(missing))
    result.evaluations = sizer.evaluations
    return result
