"""Frozen design record"""

from __future__ import annotations

import dataclasses
import math
import tomllib
from dataclasses import dataclass, field, fields
from pathlib import Path

from davga_sizer import kit
from davga_sizer.taps import TAP_REACH, tap_distance_nm

GRID_NM = 5


class RecordError(ValueError):
    """A design record or its TOML file is not acceptable."""


def _nm(value_um: float) -> int:
    return round(value_um * 1000)


def _on_grid(value_um: float) -> bool:
    return abs(value_um * 1000 - _nm(value_um)) < 1e-6 and _nm(value_um) % GRID_NM == 0


def _require(condition: bool, field_name: str, message: str) -> None:
    if not condition:
        raise RecordError(f"{field_name}: {message}")


PAIR_DEVICE = "nfet_01v8"


@dataclass(frozen=True)
class PairDesign:
    """Input pair MIN+/MIN-, both devices alike."""

    w_um: float
    l_um: float
    fingers: int
    rows: int
    dummies: int
    guard_ring: bool
    device: str = "nfet_01v8"

    def __post_init__(self) -> None:
        _require(isinstance(self.device, str), "device", f"must be a device name, got {self.device!r}")
        _require(self.device == PAIR_DEVICE, "device",
                 f"the input pair cell draws {PAIR_DEVICE} in a p+ ring only, got {self.device!r}")
        try:
            limits = kit.device_limits(self.device)
        except kit.KitError as error:
            raise RecordError(f"device: {error}") from None
        _require(isinstance(self.fingers, int) and not isinstance(self.fingers, bool),
                 "fingers", f"must be an integer, got {self.fingers!r}")
        _require(isinstance(self.rows, int) and not isinstance(self.rows, bool),
                 "rows", f"must be an integer, got {self.rows!r}")
        _require(isinstance(self.dummies, int) and not isinstance(self.dummies, bool),
                 "dummies", f"must be an integer, got {self.dummies!r}")
        _require(isinstance(self.guard_ring, bool), "guard_ring", "must be true or false")
        _require(self.guard_ring, "guard_ring",
                 "the pair's only substrate tie, and the tie of its dummies, is its guard ring")
        for name in ("w_um", "l_um"):
            value = getattr(self, name)
            _require(isinstance(value, (int, float)) and not isinstance(value, bool)
                     and math.isfinite(value), name, f"must be a number, got {value!r}")
            _require(_on_grid(value), name, f"{value} um is off the {GRID_NM} nm grid")
        _require(self.l_um >= limits.l_min_um, "l_um",
                 f"{self.l_um} um is under the kit's minimum of {limits.l_min_um} um for {self.device}")
        _require(self.l_um <= limits.l_max_um, "l_um",
                 f"{self.l_um} um is over the kit's maximum of {limits.l_max_um} um for {self.device}")
        _require(self.fingers >= 1, "fingers", "must be at least 1")
        _require(_nm(self.w_um) % (self.fingers * GRID_NM) == 0, "fingers",
                 f"{self.fingers} fingers do not divide W = {self.w_um} um into {GRID_NM} nm steps")
        _require(self.finger_w_um >= limits.w_min_um, "w_um",
                 f"finger width {self.finger_w_um} um is under the kit's minimum of "
                 f"{limits.w_min_um} um for {self.device}")
        _require(self.finger_w_um <= limits.w_max_um, "w_um",
                 f"finger width {self.finger_w_um} um is over the kit's maximum of "
                 f"{limits.w_max_um} um for {self.device}")

        # Hold every diffusion of the cell within the kit's latch-up distance of a tap contact
        reach = tap_distance_nm(_nm(self.finger_w_um))
        _require(reach <= TAP_REACH, "w_um",
                 f"finger width {self.finger_w_um} um puts diffusion {reach / 1000} um from the nearest "
                 f"tap contact's centre, over the kit's {TAP_REACH / 1000:g} um; use more fingers")
        _require(self.rows >= 2 and self.rows % 2 == 0, "rows",
                 f"common centroid needs an even number of rows, at least 2, got {self.rows}")
        _require(self.fingers % (2 * self.rows) == 0, "fingers",
                 f"{self.fingers} fingers do not fill {self.rows} rows of ABBA/BAAB slots evenly")
        _require(self.dummies >= 1, "dummies", "each row end needs at least one dummy finger")

    @property
    def finger_w_um(self) -> float:
        return _nm(self.w_um) / self.fingers / 1000

    @property
    def slot_fingers(self) -> int:
        return self.fingers // (2 * self.rows)

    def pattern(self) -> list[str]:
        """Row patterns, first row at the top: ABBA over BAAB, repeated."""
        return ["ABBA" if row % 2 == 0 else "BAAB" for row in range(self.rows)]


RESISTOR_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)
RESISTOR_L_MIN_UM = 0.5
MIM_SIDE_UM = (2.0, 30.0)
VCM_RANGE_V = (1.1, 1.3)
SETTINGS_DB = (6, 12, 18, 24)


def _number(value, field_name: str) -> None:
    _require(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value),
             field_name, f"must be a number, got {value!r}")


def _count(value, field_name: str, least: int = 1) -> None:
    _require(isinstance(value, int) and not isinstance(value, bool), field_name,
             f"must be an integer, got {value!r}")
    _require(value >= least, field_name, f"must be at least {least}, got {value}")


def _grid(value, field_name: str) -> None:
    _number(value, field_name)
    _require(_on_grid(value), field_name, f"{value} um is off the {GRID_NM} nm grid")


@dataclass(frozen=True)
class Fet:
    """A transistor drawn as repeated fingers of one width."""

    device: str
    w_um: float
    l_um: float
    fingers: int

    def __post_init__(self) -> None:
        _require(self.device in kit.DEVICE_NAMES, "device",
                 f"unknown device {self.device!r}; known: {', '.join(kit.DEVICE_NAMES)}")
        _grid(self.w_um, "w_um")
        _grid(self.l_um, "l_um")
        _count(self.fingers, "fingers")
        try:
            kit.check_size(self.device, self.w_um, self.l_um)
        except kit.KitError as error:
            field_name, _, message = str(error).partition(": ")
            raise RecordError(f"{field_name}: {message}") from None

        # Hold every finger within the latch-up reach of a ring like the pair's
        _require(tap_distance_nm(_nm(self.w_um)) <= TAP_REACH, "w_um",
                 f"finger width {self.w_um} um is too wide for the taps to reach; use more fingers")

    @property
    def total_w_um(self) -> float:
        return _nm(self.w_um) * self.fingers / 1000


@dataclass(frozen=True)
class Resistor:
    """One res_high_po segment."""

    w_um: float
    l_um: float

    def __post_init__(self) -> None:
        _grid(self.w_um, "w_um")
        _grid(self.l_um, "l_um")
        _require(self.w_um in RESISTOR_WIDTHS_UM, "w_um",
                 f"res_high_po is drawn at {', '.join(map(str, RESISTOR_WIDTHS_UM))} um, got {self.w_um}")
        _require(self.l_um >= RESISTOR_L_MIN_UM, "l_um",
                 f"{self.l_um} um is under the drawn minimum of {RESISTOR_L_MIN_UM} um")


@dataclass(frozen=True)
class Mim:
    """Square MIM capacitors in parallel."""

    side_um: float
    count: int

    def __post_init__(self) -> None:
        _grid(self.side_um, "side_um")
        low, high = MIM_SIDE_UM
        _require(low <= self.side_um <= high, "side_um",
                 f"a MIM side of {self.side_um} um lies outside {low:g} to {high:g} um")
        _count(self.count, "count")


GAIN_PINS = tuple(f"g{setting}" for setting in SETTINGS_DB)
BANK_DEVICES = {"switch": "pfet_01v8", "logic_n": "nfet_01v8", "logic_p": "pfet_01v8"}

# Switch of a bank by the rail its units are switched to: a PMOS to vdd at d, an NMOS to vss at the MSNK gates
BANK_SWITCHES = {"vdd": "pfet_01v8", "vss": "nfet_01v8"}


@dataclass(frozen=True)
class CompBank:
    """Identical MIM units at one node, each tied to its rail through its own switch, so that an open unit keeps
    the charge it holds when on.

    A setting turns on the first units of the bank, as many as its entry in on holds, so that the bank is as
    large as the largest entry. Held as (pin, count) pairs in pin order; the TOML form is a table by pin.
    """

    side_um: float
    units: int
    on: tuple[tuple[str, int], ...]
    switch: Fet
    logic_n: Fet
    logic_p: Fet
    rail: str

    def __post_init__(self) -> None:
        _grid(self.side_um, "side_um")
        low, high = MIM_SIDE_UM
        _require(low <= self.side_um <= high, "side_um",
                 f"a MIM side of {self.side_um} um lies outside {low:g} to {high:g} um")
        _count(self.units, "units")
        _require(isinstance(self.on, tuple) and all(isinstance(item, tuple) and len(item) == 2 for item in self.on),
                 "on", "must map each gain pin to a unit count")
        pins = [pin for pin, _ in self.on]
        unknown = [pin for pin in pins if pin not in GAIN_PINS]
        _require(not unknown, f"on.{unknown[0] if unknown else ''}",
                 f"names no gain pin; the pins are {', '.join(GAIN_PINS)}")
        _require(tuple(pins) == GAIN_PINS, "on",
                 f"must hold each of {', '.join(GAIN_PINS)} once, in that order, got {', '.join(map(str, pins))}")
        for pin, count in self.on:
            _count(count, f"on.{pin}", 0)
            _require(count <= self.units, f"on.{pin}", f"turns on {count} units of a bank of {self.units}")
        _require(max(count for _, count in self.on) == self.units, "units",
                 f"{self.units} units, but no setting turns on more than {max(count for _, count in self.on)}")
        _require(self.rail in BANK_SWITCHES, "rail", f"must be one of {', '.join(BANK_SWITCHES)}, got {self.rail!r}")
        for name, device in dict(BANK_DEVICES, switch=BANK_SWITCHES[self.rail]).items():
            part = getattr(self, name)
            _require(isinstance(part, Fet), name, "must be a transistor table")
            _require(part.device == device, f"{name}.device", f"must be {device}, got {part.device!r}")

    def units_on(self, setting: int) -> int:
        return dict(self.on)[f"g{setting}"]

    def groups(self) -> list[tuple[int, int, tuple[str, ...]]]:
        """Runs of units that switch together: first unit, last unit and the pins that turn them on."""
        counts = sorted({count for _, count in self.on if count > 0})
        found, first = [], 1
        for count in counts:
            found.append((first, count, tuple(pin for pin, on in self.on if on >= count)))
            first = count + 1
        return found


BIAS_MODES = ("fixed", "constant_gm")


@dataclass(frozen=True)
class BlockDesign:
    """Everything of the VGA but its input pair, per half where a device has a twin."""

    vcm_v: float
    bias_mode: str
    ibias_ua: float
    unit_ua: float
    k: int
    r1h_units: int
    taps_quarters: tuple[int, ...]
    ladder_dummies: int
    sense_segments: int
    nmirror_ref: int
    nmirror_tail: int
    nmirror_pbias: int
    pmirror_ref: int
    pmirror_load: int
    pmirror_cm_tail: int
    cm_diode_fingers: int
    unit: Resistor
    sense: Resistor
    nmirror: Fet
    pmirror: Fet
    boost: Fet
    sink: Fet
    cm_pair: Fet
    switch: Fet
    comp: CompBank
    cm_comp: CompBank

    def __post_init__(self) -> None:
        _number(self.vcm_v, "vcm_v")
        low, high = VCM_RANGE_V
        _require(low <= self.vcm_v <= high, "vcm_v", f"{self.vcm_v} V lies outside {low} to {high} V")
        _require(abs(self.vcm_v * 1000 - round(self.vcm_v * 1000)) < 1e-6, "vcm_v", "must be a whole number of mV")
        _require(self.bias_mode in BIAS_MODES, "bias_mode", f"must be one of {', '.join(BIAS_MODES)}")
        for name in ("ibias_ua", "unit_ua"):
            _number(getattr(self, name), name)
            _require(getattr(self, name) > 0, name, "must be positive")
        for name in ("k", "r1h_units", "sense_segments", "nmirror_ref", "nmirror_tail", "nmirror_pbias",
                     "pmirror_ref", "pmirror_load", "pmirror_cm_tail", "cm_diode_fingers"):
            _count(getattr(self, name), name)
        _count(self.ladder_dummies, "ladder_dummies")
        _require(self.ibias_ua == self.unit_ua * self.nmirror_ref, "nmirror_ref",
                 f"{self.nmirror_ref} mirror units of {self.unit_ua} uA do not carry the {self.ibias_ua} uA of ibias")
        _require(self.nmirror_pbias == self.pmirror_ref, "nmirror_pbias",
                 "the PMOS reference carries what its NMOS sink draws, so both need as many units")
        _require(self.tail_ua / 2 > self.load_ua, "nmirror_tail",
                 f"half the tail ({self.tail_ua / 2:g} uA) must exceed the load current ({self.load_ua:g} uA)")
        _require(self.pmirror_cm_tail % 2 == 0, "pmirror_cm_tail",
                 f"{self.pmirror_cm_tail} units do not split evenly between the halves of the CMFB pair")

        # Taps, in quarter units from the output, one per setting
        _require(isinstance(self.taps_quarters, tuple) and len(self.taps_quarters) == len(SETTINGS_DB),
                 "taps_quarters", f"must hold one tap for each of {SETTINGS_DB} dB")
        for tap in self.taps_quarters:
            _count(tap, "taps_quarters", 4)
        _require(all(later > earlier for earlier, later in zip(self.taps_quarters, self.taps_quarters[1:])),
                 "taps_quarters", "taps must rise with the gain")

        for name, device in (("nmirror", "nfet_01v8"), ("pmirror", "pfet_01v8"), ("boost", "pfet_01v8_lvt"),
                             ("sink", "nfet_01v8"), ("cm_pair", "pfet_01v8_lvt"), ("switch", "nfet_01v8")):
            part = getattr(self, name)
            _require(isinstance(part, Fet), name, "must be a transistor table")
            _require(part.device == device, f"{name}.device", f"must be {device}, got {part.device!r}")
        for name in ("unit", "sense"):
            _require(isinstance(getattr(self, name), Resistor), name, "must be a resistor table")
        for name, rail in (("comp", "vdd"), ("cm_comp", "vss")):
            part = getattr(self, name)
            _require(isinstance(part, CompBank), name, "must be a compensation bank table")
            _require(part.rail == rail, f"{name}.rail", f"must be {rail}, got {part.rail!r}")

    @property
    def load_ua(self) -> float:
        return self.pmirror_load * self.unit_ua

    @property
    def tail_ua(self) -> float:
        return self.nmirror_tail * self.unit_ua

    @property
    def boost_ua(self) -> float:
        return self.tail_ua / 2 - self.load_ua

    @property
    def cm_tail_ua(self) -> float:
        return self.pmirror_cm_tail * self.unit_ua

    @property
    def out_fet(self) -> Fet:
        return Fet(self.boost.device, self.boost.w_um, self.boost.l_um, self.boost.fingers * self.k)

    @property
    def ladder_quarters(self) -> int:
        return self.taps_quarters[-1]


@dataclass(frozen=True)
class VgaDesign:
    """One VGA: its input pair and, once sized, the rest of the block."""

    name: str
    kit: str
    pair: PairDesign
    ports: tuple[str, ...] = field(default=("inp", "inn", "dp", "dn", "sp", "sn", "vss"))
    block: BlockDesign | None = None

    def __post_init__(self) -> None:
        _require(isinstance(self.name, str) and self.name.isidentifier(), "name",
                 f"must be a plain cell name, got {self.name!r}")
        _require(self.kit in kit.KITS, "kit", f"unknown kit {self.kit!r}; known: {', '.join(kit.KITS)}")
        _require(isinstance(self.pair, PairDesign), "pair", "must be a pair record")
        _require(self.block is None or isinstance(self.block, BlockDesign), "block", "must be a block table")
        _require(isinstance(self.ports, tuple) and all(isinstance(port, str) for port in self.ports),
                 "ports", f"must be a list of names, got {self.ports!r}")
        expected = PAIR_PORTS if self.block is None else VGA_PORTS
        what = "pair cell" if self.block is None else "VGA"
        _require(self.ports == expected, "ports",
                 f"the {what}'s ports are {' '.join(expected)}, got {' '.join(self.ports)}")


PAIR_PORTS = ("inp", "inn", "dp", "dn", "sp", "sn", "vss")
VGA_PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "ibias", "g6", "g12", "g18", "g24")


def _fields_of(cls) -> list[str]:
    return [item.name for item in fields(cls)]


def _required_of(cls) -> list[str]:
    return [item.name for item in fields(cls)
            if item.default is dataclasses.MISSING and item.default_factory is dataclasses.MISSING]


def _build(cls, table: dict, where: str):
    if not isinstance(table, dict):
        raise RecordError(f"{where}: must be a table")
    unknown = sorted(set(table) - set(_fields_of(cls)))
    if unknown:
        raise RecordError(f"{where}.{unknown[0]}: unknown field")
    missing = [name for name in _required_of(cls) if name not in table]
    if missing:
        raise RecordError(f"{where}.{missing[0]}: missing field")
    try:
        return cls(**table)
    except RecordError as error:
        raise RecordError(f"{where}.{error}") from None


_BLOCK_PARTS = {"unit": Resistor, "sense": Resistor, "nmirror": Fet, "pmirror": Fet, "boost": Fet, "sink": Fet,
                "cm_pair": Fet, "switch": Fet}
_BLOCK_BANKS = ("comp", "cm_comp")


def _bank(data, where: str) -> CompBank:
    if not isinstance(data, dict):
        raise RecordError(f"{where}: must be a table")
    table = dict(data)
    for name in BANK_DEVICES:
        if name in table:
            table[name] = _build(Fet, table[name], f"{where}.{name}")
    if "on" in table:
        if not isinstance(table["on"], dict):
            raise RecordError(f"{where}.on: must be a table of unit counts by gain pin")
        unknown = sorted(set(table["on"]) - set(GAIN_PINS))
        if unknown:
            raise RecordError(f"{where}.on.{unknown[0]}: names no gain pin; the pins are {', '.join(GAIN_PINS)}")
        missing = [pin for pin in GAIN_PINS if pin not in table["on"]]
        if missing:
            raise RecordError(f"{where}.on.{missing[0]}: missing field")
        table["on"] = tuple((pin, table["on"][pin]) for pin in GAIN_PINS)
    return _build(CompBank, table, where)


def _block(data, where: str = "block") -> BlockDesign:
    if not isinstance(data, dict):
        raise RecordError(f"{where}: must be a table")
    table = dict(data)
    for name, cls in _BLOCK_PARTS.items():
        if name in table:
            table[name] = _build(cls, table[name], f"{where}.{name}")
    for name in _BLOCK_BANKS:
        if name in table:
            table[name] = _bank(table[name], f"{where}.{name}")
    if isinstance(table.get("taps_quarters"), list):
        table["taps_quarters"] = tuple(table["taps_quarters"])
    return _build(BlockDesign, table, where)


def from_dict(data: dict) -> VgaDesign:
    if not isinstance(data, dict):
        raise RecordError("design: must be a table")
    top = {key: value for key, value in data.items() if key not in ("pair", "block")}
    if "pair" not in data:
        raise RecordError("design.pair: missing field")
    top["pair"] = _build(PairDesign, data["pair"], "pair")
    if "block" in data:
        top["block"] = _block(data["block"])
    if isinstance(top.get("ports"), list):
        top["ports"] = tuple(top["ports"])
    return _build(VgaDesign, top, "design")


def to_dict(design: VgaDesign) -> dict:
    data = dataclasses.asdict(design)
    data["ports"] = list(design.ports)
    if design.block is None:
        del data["block"]
    else:
        data["block"]["taps_quarters"] = list(design.block.taps_quarters)
        for name in _BLOCK_BANKS:
            data["block"][name]["on"] = dict(getattr(design.block, name).on)
    return data


def loads(text: str) -> VgaDesign:
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"not a readable TOML file: {error}") from None
    return from_dict(data)


def load(path: str | Path) -> VgaDesign:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path}: not a UTF-8 text file") from None
    try:
        return loads(text)
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from None


def _toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    raise RecordError(f"cannot write {value!r} to TOML")


WRITER = "davga-sizer record (make records)"


def _table_lines(name: str, values: dict) -> list[str]:
    lines = ["", f"[{name}]"]
    nested = {key: value for key, value in values.items() if isinstance(value, dict)}
    lines += [f"{key} = {_toml_value(value)}" for key, value in values.items() if key not in nested]
    for key, value in nested.items():
        lines += _table_lines(f"{name}.{key}", value)
    return lines


def dumps(design: VgaDesign, writer: str = WRITER, preamble: str = "") -> str:
    data = to_dict(design)
    lines = [f"# VGA design record, written by {writer}"]
    lines += [f"# {line}" if line else "#" for line in preamble.splitlines()]
    tables = {key: value for key, value in data.items() if isinstance(value, dict)}
    for key, value in data.items():
        if key not in tables:
            lines.append(f"{key} = {_toml_value(value)}")
    for table, values in tables.items():
        lines += _table_lines(table, values)
    return "\n".join(lines) + "\n"


def save(design: VgaDesign, path: str | Path, writer: str = WRITER, preamble: str = "") -> None:
    text = dumps(design, writer, preamble)
    if loads(text) != design:
        raise RecordError("the record does not survive its own TOML form")
    Path(path).write_text(text)
