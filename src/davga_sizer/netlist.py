"""SPICE netlist writer"""

from __future__ import annotations

import math
import re
from typing import Sequence

from davga_sizer import kit, passives
from davga_sizer.junctions import pair_junctions, row_junctions
from davga_sizer.record import GAIN_PINS, PAIR_PORTS, SETTINGS_DB, CompBank, Fet, Mim, Resistor, VgaDesign

# Terminal nets of each half, in device order drain, gate, source
HALF_NETS = {"A": ("dp", "inp", "sp"), "B": ("dn", "inn", "sn")}
HALF_NAMES = {"A": "MINP", "B": "MINN"}


def spice_size(value_um: float) -> str:
    return f"{value_um:.3f}".rstrip("0").rstrip(".")


def pair_devices(design: VgaDesign) -> list[tuple[str, tuple[str, str, str, str]]]:
    """Every finger of the pair cell as (instance, (d, g, s, b)), dummies last."""
    pair = design.pair
    devices = []
    count = {"A": 0, "B": 0}
    for pattern in pair.pattern():
        for half in pattern:
            for _ in range(pair.slot_fingers):
                count[half] += 1
                drain, gate, source = HALF_NETS[half]
                devices.append((f"X{HALF_NAMES[half]}_{count[half]}", (drain, gate, source, "vss")))
    dummy_count = pair.rows * 2 * pair.dummies
    for index in range(1, dummy_count + 1):
        devices.append((f"XDUM_{index}", ("vss", "vss", "vss", "vss")))
    return devices


def pair_subckt(design: VgaDesign, name: str | None = None) -> str:
    pair = design.pair
    name = design.name if name is None else name
    model = kit.device_limits(pair.device).model
    size = f"L={spice_size(pair.l_um)} W={spice_size(pair.finger_w_um)}"
    lines = [f"* {name}: input pair, {pair.fingers} fingers a side, "
             f"{pair.rows} rows, written by davga-sizer from its design record",
             f".subckt {name} {' '.join(PAIR_PORTS)}"]
    for (instance, nets), junction in zip(pair_devices(design), pair_junctions(pair), strict=True):
        lines.append(f"{instance} {' '.join(nets)} {model} {size} {junction.parameters()}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# Whole block

RESISTOR_MODEL = passives.MODELS[passives.RESISTOR]
MIM_MODEL = passives.MODELS[passives.MIM]

KIT_MODELS = tuple(kit.device_limits(device).model for device in kit.DEVICE_NAMES) + (RESISTOR_MODEL, MIM_MODEL)

# Gain pins, lowest setting first, and the ladder tap each one selects
TAP_NETS = tuple(f"t{setting}" for setting in SETTINGS_DB)

# Pieces of a fractional unit, as units of the same segment in parallel
QUARTER_PIECES = {0: (), 1: (4,), 2: (2,), 3: (2, 4)}

# Characters that open an ideal element or a plain passive in SPICE
IDEAL_ELEMENTS = {"v": "voltage source", "i": "current source", "e": "controlled source", "f": "controlled source",
                  "g": "controlled source", "h": "controlled source", "b": "behavioural source",
                  "r": "plain resistor", "c": "plain capacitor", "l": "plain inductor"}


class NetlistError(ValueError):
    """A block netlist holds an element or a parameter that the block may not hold."""


def _fet_lines(name: str, fet: Fet, count: int, drain: str, gate: str, source: str, body: str) -> list[str]:
    """One instance per finger, since m= on a subcircuit can be dropped without a message.

    Each finger carries its share of the junctions of one row of mos_unit, since the kit's
    subcircuits default AD, AS, PD and PS to zero.
    """
    model = kit.device_limits(fet.device).model
    size = f"L={spice_size(fet.l_um)} W={spice_size(fet.w_um)}"
    return [f"X{name}_{index} {drain} {gate} {source} {body} {model} {size} {junction.parameters()}"
            for index, junction in enumerate(row_junctions(count, fet.w_um), start=1)]


def _resistor_line(name: str, start: str, end: str, part: Resistor, body: str = "vss") -> str:
    return f"X{name} {start} {end} {body} {RESISTOR_MODEL} L={spice_size(part.l_um)} W={spice_size(part.w_um)}"


def _mim_lines(name: str, top: str, bottom: str, cap: Mim) -> list[str]:
    size = spice_size(cap.side_um)
    return [f"X{name}_{index} {top} {bottom} {MIM_MODEL} W={size} L={size}" for index in range(1, cap.count + 1)]


def ladder_pieces(quarters: int) -> list[int]:
    """A run of quarter units as segments in series, each a count of units in parallel."""
    whole, rest = divmod(quarters, 4)
    return [1] * whole + list(QUARTER_PIECES[rest])


def _subckt(name: str, ports: Sequence[str], about: str, body: list[str]) -> list[str]:
    return [f"* {about}", f".subckt {name} {' '.join(ports)}"] + body + [".ends", ""]


def enable_nets(design: VgaDesign) -> tuple[str, ...]:
    """One active-low enable for each run of units of the bank at d that switch together."""
    return tuple(f"en{index}" for index in range(1, len(design.block.comp.groups()) + 1))


def cm_enable_nets(design: VgaDesign) -> tuple[str, ...]:
    """One active-high enable for each run of units of the bank at the MSNK gates that switch together."""
    return tuple(f"ecm{index}" for index in range(1, len(design.block.cm_comp.groups()) + 1))


def _bank_lines(capacitor: str, switch: str, bank: CompBank, node: str, plate: str, enables: Sequence[str]
                ) -> list[str]:
    """MIM units at a node, each tied on its far plate to the bank's rail through its own switch."""
    unit = Mim(bank.side_um, 1)
    body = []
    for enable, (first, last, _) in zip(enables, bank.groups(), strict=True):
        for index in range(first, last + 1):
            body += _mim_lines(f"{capacitor}{index}", node, f"{plate}{index}", unit)
            body += _fet_lines(f"{switch}{index}", bank.switch, bank.switch.fingers, f"{plate}{index}", enable,
                               bank.rail, bank.rail)
    return body


def _nor_lines(name: str, bank: CompBank, pins: Sequence[str], output: str) -> list[str]:
    """A NOR of the pins, its PMOS in series from vdd and its NMOS in parallel to vss."""
    nodes = ["vdd"] + [f"{output}_{index}" for index in range(1, len(pins))] + [output]
    body = []
    for index, pin in enumerate(pins, start=1):
        body += _fet_lines(f"{name}P{index}", bank.logic_p, bank.logic_p.fingers, nodes[index], pin,
                           nodes[index - 1], "vdd")
        body += _fet_lines(f"{name}N{index}", bank.logic_n, bank.logic_n.fingers, output, pin, "vss", "vss")
    return body


def half_subckt(design: VgaDesign) -> list[str]:
    block = design.block
    body = _fet_lines("MLD", block.pmirror, block.pmirror.fingers * block.pmirror_load, "d", "pbias", "vdd", "vdd")
    body += _fet_lines("MBST", block.boost, block.boost.fingers, "s", "d", "vdd", "vdd")
    body += _fet_lines("MOUT", block.boost, block.out_fet.fingers, "out", "d", "vdd", "vdd")

    # Switch the bank units at d to vdd on their far plates, so that an open unit keeps its charge
    body += _bank_lines("CCOMP", "MCSW", block.comp, "d", "x", enable_nets(design))
    return _subckt(f"{design.name}_half", ("vdd", "d", "s", "out", "pbias") + enable_nets(design),
                   "one half: MLD, MBST, MOUT and the switched compensation bank at d", body)


def enable_subckt(design: VgaDesign) -> list[str]:
    """Bank enables from the gain pins: low while any pin of its run is high at d, high at the MSNK gates."""
    block = design.block
    body = []

    # Drive the PMOS switches at d straight from a NOR
    for enable, (_, _, pins) in zip(enable_nets(design), block.comp.groups(), strict=True):
        body += _nor_lines(f"MNOR{enable[2:]}", block.comp, pins, enable)

    # Invert a NOR for the NMOS switches at the MSNK gates
    bank = block.cm_comp
    for enable, (_, _, pins) in zip(cm_enable_nets(design), bank.groups(), strict=True):
        body += _nor_lines(f"MNORCM{enable[3:]}", bank, pins, f"n{enable}")
        body += _fet_lines(f"MINVCM{enable[3:]}P", bank.logic_p, bank.logic_p.fingers, enable, f"n{enable}", "vdd",
                           "vdd")
        body += _fet_lines(f"MINVCM{enable[3:]}N", bank.logic_n, bank.logic_n.fingers, enable, f"n{enable}", "vss",
                           "vss")
    return _subckt(f"{design.name}_enable", ("vdd", "vss") + GAIN_PINS + enable_nets(design) + cm_enable_nets(design),
                   "bank enables from the gain pins", body)


def bias_subckt(design: VgaDesign) -> list[str]:
    block = design.block
    body = _fet_lines("MNREF", block.nmirror, block.nmirror.fingers * block.nmirror_ref, "ibias", "ibias", "vss", "vss")
    body += _fet_lines("MTAIL", block.nmirror, block.nmirror.fingers * block.nmirror_tail, "c", "ibias", "vss", "vss")
    body += _fet_lines("MNPB", block.nmirror, block.nmirror.fingers * block.nmirror_pbias, "pbias", "ibias", "vss",
                       "vss")
    body += _fet_lines("MPREF", block.pmirror, block.pmirror.fingers * block.pmirror_ref, "pbias", "pbias", "vdd",
                       "vdd")
    return _subckt(f"{design.name}_bias", ("vdd", "vss", "ibias", "pbias", "c"),
                   "bias mirrors fed from ibias, and the tail at the centre tap of R1", body)


# Nets of the CMFB that the benches read, carried up to the top cell
CMFB_NETS = ("mo", "ms", "xo", "cmtail", "cmfb")


def cmfb_subckt(design: VgaDesign) -> list[str]:
    block = design.block

    # Sense resistors from each output and each source node to its midpoint
    body = []
    for side, (start, middle) in enumerate((("outp", "mo"), ("outn", "mo"), ("sp", "ms"), ("sn", "ms")), start=1):
        nodes = [start] + [f"sense{side}_{index}" for index in range(1, block.sense_segments)] + [middle]
        body += [_resistor_line(f"RSNS{side}_{index}", nodes[index - 1], nodes[index], block.sense)
                 for index in range(1, block.sense_segments + 1)]

    # Error amplifier: PMOS pair with its wells on the tail, NMOS mirror load with its diode at xo
    body += _fet_lines("MCTAIL", block.pmirror, block.pmirror.fingers * block.pmirror_cm_tail, "cmtail", "pbias",
                       "vdd", "vdd")
    body += _fet_lines("MCO", block.cm_pair, block.cm_pair.fingers, "xo", "mo", "cmtail", "cmtail")
    body += _fet_lines("MCS", block.cm_pair, block.cm_pair.fingers, "cmfb", "ms", "cmtail", "cmtail")
    body += _fet_lines("MCDO", block.sink, block.cm_diode_fingers, "xo", "xo", "vss", "vss")
    body += _fet_lines("MCDS", block.sink, block.cm_diode_fingers, "cmfb", "xo", "vss", "vss")

    # Output sinks on the amplifier's output, and the switched compensation there
    body += _fet_lines("MSNKP", block.sink, block.sink.fingers, "outp", "cmfb", "vss", "vss")
    body += _fet_lines("MSNKN", block.sink, block.sink.fingers, "outn", "cmfb", "vss", "vss")
    body += _bank_lines("CCM", "MCMSW", block.cm_comp, "cmfb", "xcm", cm_enable_nets(design))
    ports = ("vdd", "vss", "outp", "outn", "sp", "sn", "pbias") + CMFB_NETS + cm_enable_nets(design)
    return _subckt(f"{design.name}_cmfb", ports,
                   "common-mode feedback: sense network, error amplifier, output sinks and the switched "
                   "compensation at the MSNK gates", body)


def r1_subckt(design: VgaDesign) -> list[str]:
    block = design.block
    body = [_resistor_line("RDUM_1", "vss", "vss", block.unit)]
    for half, (start, end) in enumerate((("sp", "c"), ("c", "sn")), start=1):
        nodes = [start] + [f"r1{half}_{index}" for index in range(1, block.r1h_units)] + [end]
        body += [_resistor_line(f"R1{half}_{index}", nodes[index - 1], nodes[index], block.unit)
                 for index in range(1, block.r1h_units + 1)]
    body.append(_resistor_line("RDUM_2", "vss", "vss", block.unit))
    return _subckt(f"{design.name}_r1", ("sp", "c", "sn", "vss"), "R1 in two halves with the centre tap c", body)


def ladder_subckt(design: VgaDesign) -> list[str]:
    block = design.block
    body = [_resistor_line(f"RDUM_{index}", "vss", "vss", block.unit) for index in range(1, block.ladder_dummies + 1)]
    node, done, count = "out", 0, 0
    for tap, quarters in zip(TAP_NETS, block.taps_quarters):
        pieces = ladder_pieces(quarters - done)
        for position, parallel in enumerate(pieces, start=1):
            count += 1
            following = tap if position == len(pieces) else f"r2_{count}"
            body += [_resistor_line(f"R2_{count}_{branch}", node, following, block.unit)
                     for branch in range(1, parallel + 1)]
            node = following
        done = quarters
    body += [_resistor_line(f"RDUM_{block.ladder_dummies + index}", "vss", "vss", block.unit)
             for index in range(1, block.ladder_dummies + 1)]
    return _subckt(f"{design.name}_ladder", ("out",) + TAP_NETS + ("vss",),
                   "R2 ladder of one side, from the output to each tap, with a dummy segment at each end", body)


def taps_subckt(design: VgaDesign) -> list[str]:
    block = design.block
    body = []
    for tap, pin in zip(TAP_NETS, GAIN_PINS):
        body += _fet_lines(f"MSW{pin[1:]}", block.switch, block.switch.fingers, tap, pin, "s", "vss")
    return _subckt(f"{design.name}_taps", ("s",) + TAP_NETS + GAIN_PINS + ("vss",),
                   "tap switches of one side, one per gain pin", body)


def block_netlist(design: VgaDesign) -> str:
    """The whole VGA as subcircuits of its own, with every device a kit device."""
    if design.block is None:
        raise NetlistError(f"{design.name}: the record holds no block")
    if design.block.bias_mode != "fixed":
        raise NetlistError(f"{design.name}: bias_mode {design.block.bias_mode} is not drawn; the netlist mirrors "
                           "every current from the ibias pin")
    name = design.name
    pins = " ".join(GAIN_PINS)
    lines = [f"* {name}: gm-boosted feedback VGA, written by davga-sizer netlist from its design record", ""]
    lines += pair_subckt(design, f"{name}_pair").splitlines() + [""]
    for part in (half_subckt, enable_subckt, bias_subckt, cmfb_subckt, r1_subckt, ladder_subckt, taps_subckt):
        lines += part(design)
    enables = " ".join(enable_nets(design))
    cm_enables = " ".join(cm_enable_nets(design))
    top = [
        f"xpair inp inn dp dn sp sn vss {name}_pair",
        f"xhalfp vdd dp sp outp pbias {enables} {name}_half",
        f"xhalfn vdd dn sn outn pbias {enables} {name}_half",
        f"xenable vdd vss {pins} {enables} {cm_enables} {name}_enable",
        f"xbias vdd vss ibias pbias c {name}_bias",
        f"xcmfb vdd vss outp outn sp sn pbias {' '.join(CMFB_NETS)} {cm_enables} {name}_cmfb",
        f"xr1 sp c sn vss {name}_r1",
        f"xladp outp {' '.join(net + 'p' for net in TAP_NETS)} vss {name}_ladder",
        f"xladn outn {' '.join(net + 'n' for net in TAP_NETS)} vss {name}_ladder",
        f"xtapp sp {' '.join(net + 'p' for net in TAP_NETS)} {pins} vss {name}_taps",
        f"xtapn sn {' '.join(net + 'n' for net in TAP_NETS)} {pins} vss {name}_taps",
    ]
    lines += _subckt(name, design.ports, "the whole block", top)
    text = "\n".join(lines)
    check_block(text)
    return text


def bench_params(design: VgaDesign, cmstep_stop_s: float) -> str:
    """Parameters that the benches take from the record, and the step bench's run after its step."""
    if design.block is None:
        raise NetlistError(f"{design.name}: the record holds no block")
    if not (math.isfinite(cmstep_stop_s) and cmstep_stop_s > 0):
        raise NetlistError(f"{design.name}: the step bench's run of {cmstep_stop_s:g} s is not a positive time")
    return "\n".join([f"* {design.name}: bench parameters, written by davga-sizer netlist from its design record",
                      f".param vcm = {design.block.vcm_v:g}",
                      f".param cmstep_stop = {cmstep_stop_s * 1e9:.0f}n", ""])


def _element_lines(text: str) -> list[tuple[int, str]]:
    """Element lines with their continuations joined and comments left out.

    The netlist is read through .include, where ngspice takes its first line as an element too, so no line is
    treated as a title.
    """
    joined: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: a continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def check_block(text: str) -> None:
    """Refuse an ideal element, a plain passive, a subcircuit that is neither own nor the kit's, or any m=."""
    lines = _element_lines(text)

    # Every subcircuit closed, none nested
    open_cell = None
    own = set()
    for number, line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if open_cell is not None:
                raise NetlistError(f"line {number}: .subckt inside {open_cell}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt with no name")
            open_cell = words[1]
            own.add(open_cell)
        elif words[0] == ".ends":
            if open_cell is None:
                raise NetlistError(f"line {number}: .ends with no open subcircuit")
            open_cell = None
    if open_cell is not None:
        raise NetlistError(f"subcircuit {open_cell} is never closed")
    if not own:
        raise NetlistError("the netlist holds no subcircuit")

    known = own | {name.lower() for name in KIT_MODELS}
    problems = []
    for number, line in lines:
        first = line[0].lower()
        if first == ".":
            continue
        if first in IDEAL_ELEMENTS:
            problems.append(f"line {number}: {IDEAL_ELEMENTS[first]} {line.split()[0]}")
            continue
        if first != "x":
            problems.append(f"line {number}: element {line.split()[0]} is not a kit device")
            continue
        cell = [word for word in line.split() if "=" not in word][-1]
        if cell.lower() not in known:
            problems.append(f"line {number}: {line.split()[0]} instantiates {cell}, neither own nor the kit's")
        if re.search(r"(^|\s)m\s*=", line, re.IGNORECASE):
            problems.append(f"line {number}: m= on {line.split()[0]}")
    if problems:
        raise NetlistError("the block may hold kit devices only: " + "; ".join(problems))
