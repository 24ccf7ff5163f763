"""Loop-gain probes of the VGA"""

from __future__ import annotations

import cmath
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy
import pandas

from davga_sizer import model, spice
from davga_sizer.record import SETTINGS_DB as SETTINGS

KIT_PREFIX = "sky130_fd_pr__"
PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "ibias", "g6", "g12", "g18", "g24")
HALVES = (("p", 1), ("n", -1))

# Sweep of every probe run, 40 points a decade so that 1 kHz and 100 kHz fall on the grid
SWEEP = "dec 40 1k 10g"
LOW_HZ = 1e3
BOOST_HZ = 100e3

# The main loop's link at s, and the termination that replaces it for the boosting loop
LINK_OHM = "1e-3"
OPEN_OHM = "1e12"


class LoopError(ValueError):
    """A netlist that cannot be probed, a break that is not found, or a loop with no figure."""


@dataclass
class Element:
    name: str
    nodes: list[str]
    model: str | None
    rest: list[str]


@dataclass
class Cell:
    name: str
    ports: list[str]
    elements: list[Element] = field(default_factory=list)


@dataclass
class Device:
    origin: str
    kind: str
    nodes: list[str]
    model: str | None
    rest: list[str]

    @property
    def channel(self) -> tuple[int, ...]:
        if self.kind in ("nfet", "pfet"):
            return (0, 2)
        if self.kind == "res":
            return (0, 1)
        return ()


@dataclass
class Circuit:
    ports: list[str]
    devices: list[Device]


# Netlist reading

def _lines(text: str) -> list[tuple[int, str]]:
    """Logical lines with continuations joined and comments dropped, each with its first line number."""
    found: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise LoopError(f"line {number}: a continuation with no line before it")
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:].strip())
        else:
            found.append((number, line))
    return found


def _element(number: int, words: list[str], ideal: bool) -> Element:
    name, letter = words[0], words[0][0]
    if letter == "x":
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise LoopError(f"line {number}: instance {name} names no nodes and subcircuit")
        if any("=" in word for word in words[1:len(positional) + 1]):
            raise LoopError(f"line {number}: instance {name} has a parameter before its subcircuit")
        return Element(name, positional[:-1], positional[-1], words[len(positional) + 1:])
    if letter in "rc":
        if len(words) < 4:
            raise LoopError(f"line {number}: element {name} needs two nodes and a value")
        return Element(name, words[1:3], None, words[3:])
    if ideal and letter in "ge":
        if len(words) < 6:
            raise LoopError(f"line {number}: source {name} needs four nodes and a gain")
        return Element(name, words[1:5], None, words[5:])
    raise LoopError(f"line {number}: element {name} is not a subcircuit instance, resistor or capacitor")


def read_cells(text: str, ideal: bool = False) -> dict[str, Cell]:
    """Every subcircuit of a netlist; with ideal, controlled sources are read as well (test circuits)."""
    cells: dict[str, Cell] = {}
    current: Cell | None = None
    for number, line in _lines(text.lower()):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise LoopError(f"line {number}: .subckt inside {current.name}")
            if len(words) < 2 or any("=" in word or word == "params:" for word in words[2:]):
                raise LoopError(f"line {number}: a subcircuit with no name or with parameters")
            if words[1] in cells:
                raise LoopError(f"line {number}: subcircuit {words[1]} is defined twice")
            current = Cell(words[1], words[2:])
        elif words[0] == ".ends":
            if current is None:
                raise LoopError(f"line {number}: .ends with no .subckt")
            cells[current.name] = current
            current = None
        elif words[0] == ".end":
            break
        elif words[0].startswith("."):
            raise LoopError(f"line {number}: {words[0]} is not read here")
        elif current is None:
            raise LoopError(f"line {number}: element {words[0]} outside a subcircuit")
        else:
            current.elements.append(_element(number, words, ideal))
    if current is not None:
        raise LoopError(f"subcircuit {current.name} has no .ends")
    if not cells:
        raise LoopError("the netlist holds no subcircuit")
    return cells


def _kind(model: str) -> tuple[str, int]:
    if "nfet" in model:
        return "nfet", 4
    if "pfet" in model:
        return "pfet", 4
    if "__res_" in model:
        return "res", 3
    if "__cap_" in model:
        return "cap", 2
    raise LoopError(f"kit device {model} is not a transistor, resistor or capacitor")


def flatten(cells: dict[str, Cell], top: str) -> Circuit:
    """Kit devices and parasitic elements of one cell, with inner nets named by their instance path."""
    if top not in cells:
        raise LoopError(f"the netlist has no subcircuit {top}")
    devices: list[Device] = []

    def expand(cell: Cell, nets: dict[str, str], path: str, inside: tuple[str, ...]) -> None:
        def net(name: str) -> str:
            if name == "0":
                return "0"
            return nets.get(name) or (f"{path}.{name}" if path else name)

        for element in cell.elements:
            nodes = [net(node) for node in element.nodes]
            origin = f"{path}.{element.name}" if path else element.name
            if element.model is None:
                kind = {"r": "R", "c": "C"}.get(element.name[0], "ideal")
                devices.append(Device(origin, kind, nodes, None, element.rest))
            elif element.model in cells:
                child = cells[element.model]
                if child.name in inside:
                    raise LoopError(f"{origin}: subcircuit {child.name} contains itself")
                if len(nodes) != len(child.ports):
                    raise LoopError(f"{origin}: {len(nodes)} nodes for the {len(child.ports)} ports of {child.name}")
                if element.rest:
                    raise LoopError(f"{origin}: parameters on an own subcircuit are not read")
                expand(child, dict(zip(child.ports, nodes)), origin, inside + (child.name,))
            elif element.model.startswith(KIT_PREFIX):
                kind, count = _kind(element.model)
                if len(nodes) != count:
                    raise LoopError(f"{origin}: {element.model} takes {count} nodes, not {len(nodes)}")
                devices.append(Device(origin, kind, nodes, element.model, element.rest))
            else:
                raise LoopError(f"{origin}: subcircuit {element.model} is neither in the netlist nor in the kit")

    cell = cells[top]
    expand(cell, {port: port for port in cell.ports}, "", (top,))
    if not devices:
        raise LoopError(f"subcircuit {top} holds no device")
    return Circuit(list(cell.ports), devices)


# Connectivity

class Nets:
    """Nets joined into groups by parasitic resistors, so that every piece of a net is found."""

    def __init__(self, circuit: Circuit):
        self.parent: dict[str, str] = {}
        for device in circuit.devices:
            for node in device.nodes:
                self.parent.setdefault(node, node)
        for device in circuit.devices:
            if device.kind == "R":
                self._join(*device.nodes)

    def _root(self, net: str) -> str:
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def _join(self, first: str, second: str) -> None:
        self.parent[self._root(first)] = self._root(second)

    def group(self, net: str) -> str:
        if net not in self.parent:
            raise LoopError(f"no device connects to net {net}")
        return self._root(net)


@dataclass(frozen=True)
class Break:
    """The terminals moved off one piece of a net onto a probe, and the loop they belong to."""

    loop: str
    sign: int
    net: str
    terminals: tuple[tuple[int, int], ...]
    forward: bool


def _breaks(loop: str, sign: int, circuit: Circuit, terminals: list[tuple[int, int]], forward: bool) -> list[Break]:
    pieces: dict[str, list[tuple[int, int]]] = {}
    for index, position in terminals:
        pieces.setdefault(circuit.devices[index].nodes[position], []).append((index, position))
    return [Break(loop, sign, net, tuple(found), forward) for net, found in sorted(pieces.items())]


def _check_ports(circuit: Circuit) -> None:
    if sorted(circuit.ports) != sorted(PORTS):
        raise LoopError(f"the cell's ports are {' '.join(circuit.ports)}, not {' '.join(PORTS)}")


@dataclass(frozen=True)
class Half:
    source: str
    drain: str
    inputs: tuple[int, ...]


def half(circuit: Circuit, nets: Nets, side: str) -> Half:
    """MIN's fingers by their gate on the input, and its drain group by the PMOS gates on it."""
    gate = nets.group(f"in{side}")
    inputs = tuple(index for index, device in enumerate(circuit.devices)
                   if device.kind == "nfet" and nets.group(device.nodes[1]) == gate)
    if not inputs:
        raise LoopError(f"no nfet has its gate on in{side}")
    channel = {nets.group(circuit.devices[index].nodes[position]) for index in inputs for position in (0, 2)}
    pfet_gates = {nets.group(device.nodes[1]) for device in circuit.devices if device.kind == "pfet"}
    drains = [group for group in channel if group in pfet_gates]
    if len(channel) != 2 or len(drains) != 1:
        raise LoopError(f"the nfets with their gate on in{side} do not join one drain net with PMOS gates "
                        "to one source net")
    drain = drains[0]
    return Half(next(group for group in channel if group != drain), drain, inputs)


def _reach(circuit: Circuit, nets: Nets, start: str, stops: set[str]) -> set[str]:
    """Groups reached from a group through resistor and transistor channels, never entering a stop."""
    links: dict[str, set[str]] = {}
    for device in circuit.devices:
        groups = [nets.group(device.nodes[position]) for position in device.channel]
        for group in groups:
            links.setdefault(group, set()).update(groups)
    found, todo = {start}, [start]
    while todo:
        for group in links.get(todo.pop(), ()):
            if group not in found and group not in stops:
                found.add(group)
                todo.append(group)
    return found


def main_breaks(circuit: Circuit) -> list[Break]:
    """Every terminal on s of a device whose channel leads to the output ladder, in both halves."""
    _check_ports(circuit)
    nets = Nets(circuit)
    halves = {side: half(circuit, nets, side) for side, _ in HALVES}
    stops = {nets.group("vdd"), nets.group("vss"), nets.group("0") if "0" in nets.parent else "0"}
    stops |= {item.source for item in halves.values()} | {item.drain for item in halves.values()}
    found: list[Break] = []
    for side, sign in HALVES:
        other = nets.group(f"out{'n' if side == 'p' else 'p'}")
        ladder = _reach(circuit, nets, nets.group(f"out{side}"), stops | {other})
        terminals = []
        for index, device in enumerate(circuit.devices):
            groups = [nets.group(device.nodes[position]) for position in device.channel]
            for position, group in zip(device.channel, groups):
                if group == halves[side].source and any(end in ladder for end in groups if end != group):
                    terminals.append((index, position))
        if not terminals:
            raise LoopError(f"no device joins s to the ladder at out{side}")
        found += _breaks("main", sign, circuit, terminals, forward=False)
    return found


def boost_breaks(circuit: Circuit) -> list[Break]:
    """Every pfet with its gate on d and its drain on s, in both halves."""
    _check_ports(circuit)
    nets = Nets(circuit)
    found: list[Break] = []
    for side, sign in HALVES:
        where = half(circuit, nets, side)
        terminals = [(index, position) for index, device in enumerate(circuit.devices)
                     if device.kind == "pfet" and nets.group(device.nodes[1]) == where.drain
                     for position in (0, 2) if nets.group(device.nodes[position]) == where.source]
        if not terminals:
            raise LoopError(f"no pfet has its gate on d and its drain on s in half {side}")
        found += _breaks("boost", sign, circuit, terminals, forward=False)
    return found


def drain_breaks(circuit: Circuit) -> list[Break]:
    """MIN's drain terminals, which every loop of the half passes."""
    _check_ports(circuit)
    nets = Nets(circuit)
    found: list[Break] = []
    for side, sign in HALVES:
        where = half(circuit, nets, side)
        terminals = [(index, position) for index in where.inputs for position in (0, 2)
                     if nets.group(circuit.devices[index].nodes[position]) == where.drain]
        found += _breaks("whole", sign, circuit, terminals, forward=False)
    return found


def cm_breaks(circuit: Circuit) -> list[Break]:
    """The gates of every nfet whose drain is on an output, broken in common mode."""
    _check_ports(circuit)
    nets = Nets(circuit)
    terminals = []
    for side, _ in HALVES:
        output = nets.group(f"out{side}")
        sinks = [index for index, device in enumerate(circuit.devices) if device.kind == "nfet"
                 and any(nets.group(device.nodes[position]) == output for position in (0, 2))]
        if not sinks:
            raise LoopError(f"no nfet has its drain on out{side}")
        terminals += [(index, 1) for index in sinks]
    return _breaks("cm", 1, circuit, terminals, forward=True)


# Probe deck

def _node(index: int) -> str:
    return f"probe{index}"


def _device_lines(circuit: Circuit, moved: dict[tuple[int, int], str]) -> list[str]:
    lines = []
    letters = {"R": "r", "C": "c", "ideal": None}
    for index, device in enumerate(circuit.devices):
        nodes = [moved.get((index, position), node) for position, node in enumerate(device.nodes)]
        if device.kind in letters:
            letter = letters[device.kind] or device.origin.rsplit(".", 1)[-1][0]
            lines.append(" ".join([f"{letter}{index}"] + nodes + device.rest))
        else:
            lines.append(" ".join([f"x{index}"] + nodes + [device.model] + device.rest))
    return lines


def moved_terminals(breaks: list[Break]) -> dict[tuple[int, int], str]:
    """Each broken terminal and the probe node it moves onto."""
    return {terminal: _node(index) for index, item in enumerate(breaks, start=1) for terminal in item.terminals}


def _ends(item: Break, index: int) -> tuple[str, str]:
    """The return and the forward node of a break's injection."""
    node = f"link{index}" if item.loop == "main" else _node(index)
    return (item.net, node) if item.forward else (node, item.net)


def probe_lines(breaks: list[Break], swapped: bool = False) -> list[str]:
    """A voltage and a current injection at each break, both at zero until a run sets one.

    A main-loop break reaches its probe through a link resistor, and a termination beside it can hold
    R2's end at its DC level instead, which opens the main loop for the boosting-loop runs.
    """
    lines = []
    for index, item in enumerate(breaks, start=1):
        if item.loop == "main":
            node = _node(index)
            lines += [f"rlink{index} {node} link{index} {LINK_OHM}", f"rterm{index} {node} term{index} {OPEN_OHM}",
                      f"vterm{index} term{index} 0 dc 0"]
        back, ahead = _ends(item, index)
        phase = "0" if item.sign > 0 else "180"
        if swapped:
            lines += [f"vz{index} {ahead} {back} dc 0 ac 0 {phase}", f"iz{index} {ahead} 0 dc 0 ac 0 {phase}"]
        else:
            lines += [f"vz{index} {back} {ahead} dc 0 ac 0 {phase}", f"iz{index} 0 {ahead} dc 0 ac 0 {phase}"]
    return lines


# Margins

@dataclass(frozen=True)
class Margins:
    phase_deg: float
    crossing_hz: float
    crossings: int
    gain_db: float | None
    gain_hz: float | None


def margins(frequencies: numpy.ndarray, values: numpy.ndarray) -> Margins:
    """Least phase margin over every unity crossing, and least gain margin over every -180 deg crossing,
    measured as the model measures its predicted return ratios."""
    frequencies, values = numpy.asarray(frequencies, dtype=float), numpy.asarray(values, dtype=complex)
    if frequencies.shape != values.shape or len(values) < 2:
        raise LoopError("a return ratio needs one value for each of at least two frequencies")
    rising = numpy.all(frequencies > 0) and numpy.all(numpy.diff(frequencies) > 0)
    if not (numpy.all(numpy.isfinite(values)) and rising):
        raise LoopError("the return ratio holds a value that is not finite, or its frequencies do not rise")
    start_deg = math.degrees(cmath.phase(values[0]))
    if abs(start_deg) > 90:
        raise LoopError(f"the return ratio's phase at {frequencies[0]:.3g} Hz is {start_deg:.1f} deg, so the loop "
                        "feeds back positively there or the break faces the wrong way")
    try:
        phase = model.phase_margin(list(values), list(frequencies))
        gain = model.gain_margin(list(values), list(frequencies))
    except model.ModelError as error:
        raise LoopError(str(error)) from None
    return Margins(float(phase.degrees), float(phase.crossing_hz), phase.crossings,
                   None if gain is None else float(gain.decibels), None if gain is None else float(gain.crossing_hz))


def magnitude_at(frequencies: numpy.ndarray, values: numpy.ndarray, hertz: float) -> float:
    """|T| at one frequency of the sweep, interpolated in log-log between its neighbours."""
    logs = numpy.log10(numpy.asarray(frequencies, dtype=float))
    if not logs[0] - 1e-9 <= math.log10(hertz) <= logs[-1] + 1e-9:
        raise LoopError(f"{hertz:.3g} Hz lies outside the sweep")
    return float(10 ** numpy.interp(math.log10(hertz), logs, numpy.log10(numpy.abs(values))))


# Runs

@dataclass(frozen=True)
class Probe:
    """One loop's breaks, with the main loop opened at R2 during its runs or not."""

    label: str
    breaks: tuple[int, ...]
    opened: bool = False


def control_lines(breaks: list[Break], probes: list[Probe]) -> list[str]:
    """Operating point, then a voltage and a current injection run of each probe, each written to a file."""
    lines = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", "op"]

    # Hold each R2 end's termination at its piece's DC level
    mains = [index for index, item in enumerate(breaks, start=1) if item.loop == "main"]
    for index in mains:
        lines += [f"let level{index} = v({breaks[index - 1].net})", f"alter vterm{index} dc = level{index}"]

    opened = False
    for probe in probes:
        if probe.opened and not opened:
            lines += ["* Open the main loop at R2's end"]
            lines += [f"alter rlink{index} = {OPEN_OHM}" for index in mains]
            lines += [f"alter rterm{index} = {LINK_OHM}" for index in mains]
            opened = True
        elif opened and not probe.opened:
            raise LoopError(f"probe {probe.label} needs the main loop closed after it was opened")
        for mode, source in (("v", "vz"), ("i", "iz")):
            names = []
            lines += [f"alter @{source}{index}[acmag] = 1" for index in probe.breaks]
            lines += [f"ac {SWEEP}"]
            for index in probe.breaks:
                back, ahead = _ends(breaks[index - 1], index)
                for name, vector in ((f"y{index}", f"v({back})"), (f"x{index}", f"v({ahead})"),
                                     (f"c{index}", f"i(vz{index})")):
                    lines += [f"let {name}_re = real({vector})", f"let {name}_im = imag({vector})"]
                    names += [f"{name}_re", f"{name}_im"]
            lines += [f"wrdata {probe.label}_{mode}.txt {' '.join(names)}"]
            lines += [f"alter @{source}{index}[acmag] = 0" for index in probe.breaks]
    return lines + ["quit", ".endc"]


def _read(path: Path, columns: list[str]) -> pandas.DataFrame:
    if not path.is_file():
        raise LoopError(f"{path}: ngspice wrote no probe data")
    try:
        frame = pandas.read_csv(path, sep=r"\s+")
    except (pandas.errors.ParserError, pandas.errors.EmptyDataError) as error:
        raise LoopError(f"{path}: unreadable: {error}") from None
    missing = [name for name in ["frequency"] + columns if name not in frame.columns]
    if missing:
        raise LoopError(f"{path}: no column {', '.join(missing)}")
    frame = frame.apply(pandas.to_numeric, errors="coerce")
    if frame.isna().to_numpy().any() or len(frame) < 2:
        raise LoopError(f"{path}: a value that is not a number, or fewer than two frequencies")
    return frame


def return_ratio(folder: Path, breaks: list[Break], probe: Probe, swapped: bool = False
                 ) -> tuple[numpy.ndarray, numpy.ndarray]:
    """Middlebrook's double injection: 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti)."""
    orientation = -1 if swapped else 1

    def column(frame: pandas.DataFrame, name: str) -> numpy.ndarray:
        return frame[f"{name}_re"].to_numpy() + 1j * frame[f"{name}_im"].to_numpy()

    names = [f"{kind}{index}_{part}" for index in probe.breaks for kind in "yxc" for part in ("re", "im")]
    voltage = _read(folder / f"{probe.label}_v.txt", names)
    current = _read(folder / f"{probe.label}_i.txt", names)
    frequencies = voltage["frequency"].to_numpy()
    if not numpy.allclose(frequencies, current["frequency"].to_numpy(), rtol=1e-9):
        raise LoopError(f"{probe.label}: the two injection runs have different frequencies")

    back = sum(breaks[index - 1].sign * column(voltage, f"y{index}") for index in probe.breaks)
    ahead = sum(breaks[index - 1].sign * column(voltage, f"x{index}") for index in probe.breaks)
    returned = sum(breaks[index - 1].sign * orientation * column(current, f"c{index}") for index in probe.breaks)
    injected = orientation * len(probe.breaks)
    with numpy.errstate(divide="ignore", invalid="ignore"):
        by_voltage = -back / ahead
        by_current = -returned / (returned + injected)
        ratio = (by_voltage * by_current - 1) / (by_voltage + by_current + 2)
    if not numpy.all(numpy.isfinite(ratio)):
        raise LoopError(f"{probe.label}: the injection runs gave a return ratio that is not finite")
    return frequencies, ratio


def run_probes(circuit_lines: list[str], breaks: list[Break], probes: list[Probe], folder: Path, title: str,
               swapped: bool = False) -> dict[str, tuple[numpy.ndarray, numpy.ndarray]]:
    """Write one deck with every probe, run it in ngspice, and return each probe's return ratio."""
    lines = probe_lines(breaks, swapped)
    deck = "\n".join([f"* {title}"] + circuit_lines + ["", "* Probes"] + lines + [""]
                     + control_lines(breaks, probes) + [".end", ""])
    for probe in probes:
        (folder / f"{probe.label}_v.txt").unlink(missing_ok=True)
        (folder / f"{probe.label}_i.txt").unlink(missing_ok=True)
    try:
        spice.run(spice.Job("probe", folder, deck))
    except spice.SpiceError as error:
        raise LoopError(f"ngspice failed: {error}") from None
    return {probe.label: return_ratio(folder, breaks, probe, swapped) for probe in probes}


# The block's probe benches

def _environment(value: str | None, name: str) -> str:
    found = value or os.environ.get(name)
    if not found:
        raise LoopError(f"{name} is not set; run the command from signoff, or give the option")
    return found


def _check_setting(setting: float, text: str) -> None:
    if setting not in SETTINGS:
        raise LoopError(f"gset = {text} selects no gain pin; the settings are {', '.join(map(str, SETTINGS))}")


def block_lines(circuit: Circuit, moved: dict[tuple[int, int], str], header: Path, setting: int) -> list[str]:
    """The flattened block with its supply, reference, gain pins, inputs at their common mode and the load."""
    _check_setting(setting, str(setting))
    pins = [f"vg{value} g{value} 0 {'{vdd}' if value == setting else 0}" for value in SETTINGS]
    return ([f".include {header}", "", "* Block, flattened"] + _device_lines(circuit, moved)
            + ["", "* Supply, reference current, gain pins, inputs and load", "vsup vdd 0 {vdd}", "vgnd vss 0 0",
               "iref vdd ibias 10u"] + pins
            + ["vinp inp 0 dc {vcm}", "vinn inn 0 dc {vcm}", "cload outp outn 1p"])


@dataclass(frozen=True)
class Bench:
    netlist: Path
    header: Path
    folder: Path
    setting: int
    cell: str = "vga"
    swapped: bool = False
    replaced: tuple[Path, ...] = ()


def bench_from(netlist: str | None = None, header: str | None = None, folder: str | None = None,
               setting: str | int | None = None, cell: str = "vga", swapped: bool = False,
               replaced: tuple[str, ...] = ()) -> Bench:
    """Paths and setting from the options, or else from the sign-off's environment."""
    paths = [Path(_environment(netlist, "SIGNOFF_NETLIST")), Path(_environment(header, "SIGNOFF_HEADER"))]
    for path in paths + [Path(name) for name in replaced]:
        if not path.is_file():
            raise LoopError(f"{path}: no such file")
    text = _environment(None if setting is None else str(setting), "SIGNOFF_GSET")
    try:
        number = float(text)
    except ValueError:
        raise LoopError(f"gset {text!r} is not a number") from None
    _check_setting(number, text)
    folder_path = Path(_environment(folder, "SIGNOFF_DIR"))
    folder_path.mkdir(parents=True, exist_ok=True)
    return Bench(paths[0], paths[1], folder_path, int(number), cell, swapped, tuple(Path(name) for name in replaced))


def _text(path: Path) -> str:
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LoopError(f"{path}: unreadable: {error}") from None


def _circuit(bench: Bench) -> Circuit:
    cells = read_cells(_text(bench.netlist))

    # Swap in sub-cells from other netlists, for example one sub-cell's extraction
    for path in bench.replaced:
        for name, cell in read_cells(_text(path)).items():
            if name not in cells:
                raise LoopError(f"{path}: subcircuit {name} is not in {bench.netlist}")
            cells[name] = cell
    return flatten(cells, bench.cell)


def _run(bench: Bench, circuit: Circuit, breaks: list[Break], probes: list[Probe], title: str
         ) -> dict[str, tuple[numpy.ndarray, numpy.ndarray]]:
    lines = block_lines(circuit, moved_terminals(breaks), bench.header.resolve(), bench.setting)
    return run_probes(lines, breaks, probes, bench.folder, title, bench.swapped)


def _indices(breaks: list[Break], loop: str) -> tuple[int, ...]:
    return tuple(index for index, item in enumerate(breaks, start=1) if item.loop == loop)


def _figure_lines(name: str, found: Margins) -> list[str]:
    lines = [f"pm_{name}_deg = {found.phase_deg:.3f}"]
    if found.gain_db is None:
        lines.append(f"# {name}: the phase never reaches -180 deg in the sweep, so no gain margin")
    else:
        lines.append(f"gm_{name}_db = {found.gain_db:.3f}")
    lines.append(f"# {name}: {found.crossings} unity crossing(s), the least margin at "
                 f"{found.crossing_hz / 1e6:.4g} MHz")
    return lines


def _break_note(breaks: list[Break], loop: str) -> str:
    chosen = [item for item in breaks if item.loop == loop]
    return (f"# {loop}: {sum(len(item.terminals) for item in chosen)} terminals broken on "
            f"{len(chosen)} piece(s): {' '.join(item.net for item in chosen)}")


def loop_figures(bench: Bench) -> list[str]:
    """Main loop at R2's end on s, boosting loop at MBST's drain with R2's end held, whole loop at MIN's drain."""
    circuit = _circuit(bench)
    breaks = main_breaks(circuit) + boost_breaks(circuit) + drain_breaks(circuit)
    probes = [Probe("main", _indices(breaks, "main")), Probe("whole", _indices(breaks, "whole")),
              Probe("boost", _indices(breaks, "boost"), opened=True)]
    ratios = _run(bench, circuit, breaks, probes, f"loop probes of {bench.cell}, gset = {bench.setting}")
    found = {label: margins(*ratio) for label, ratio in ratios.items()}
    lines = [_break_note(breaks, loop) for loop in ("main", "boost", "whole")]
    lines += _figure_lines("main", found["main"]) + _figure_lines("boost", found["boost"])
    lines += [f"t_boost_100k = {magnitude_at(*ratios['boost'], BOOST_HZ):.4f}"]
    return lines + _figure_lines("whole", found["whole"])


def cm_figures(bench: Bench) -> list[str]:
    """Common-mode loop broken at the MSNK gates."""
    circuit = _circuit(bench)
    breaks = cm_breaks(circuit)
    ratios = _run(bench, circuit, breaks, [Probe("cm", _indices(breaks, "cm"))],
                  f"common-mode loop probe of {bench.cell}, gset = {bench.setting}")
    found = margins(*ratios["cm"])
    return ([_break_note(breaks, "cm")] + _figure_lines("cm", found)
            + [f"t_cm_dc = {magnitude_at(*ratios['cm'], LOW_HZ):.4f}"])
