"""Frozen design record"""

from __future__ import annotations

import dataclasses
import math
import tomllib
from dataclasses import dataclass, field, fields
from pathlib import Path

from davga_sizer import kit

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
        from davga_sizer.layout.pair import tap_distance_nm
        from davga_sizer.layout.rules import TAP_REACH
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


@dataclass(frozen=True)
class VgaDesign:
    """One VGA, as far as it is sized."""

    name: str
    kit: str
    pair: PairDesign
    ports: tuple[str, ...] = field(default=("inp", "inn", "dp", "dn", "sp", "sn", "vss"))

    def __post_init__(self) -> None:
        _require(isinstance(self.name, str) and self.name.isidentifier(), "name",
                 f"must be a plain cell name, got {self.name!r}")
        _require(self.kit in kit.KITS, "kit", f"unknown kit {self.kit!r}; known: {', '.join(kit.KITS)}")
        _require(isinstance(self.pair, PairDesign), "pair", "must be a pair record")
        _require(isinstance(self.ports, tuple) and all(isinstance(port, str) for port in self.ports),
                 "ports", f"must be a list of names, got {self.ports!r}")
        _require(self.ports == PAIR_PORTS, "ports",
                 f"the pair cell's ports are {' '.join(PAIR_PORTS)}, got {' '.join(self.ports)}")


PAIR_PORTS = ("inp", "inn", "dp", "dn", "sp", "sn", "vss")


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


def from_dict(data: dict) -> VgaDesign:
    if not isinstance(data, dict):
        raise RecordError("design: must be a table")
    top = {key: value for key, value in data.items() if key != "pair"}
    if "pair" not in data:
        raise RecordError("design.pair: missing field")
    pair = _build(PairDesign, data["pair"], "pair")
    if "ports" in top:
        if isinstance(top["ports"], list):
            top["ports"] = tuple(top["ports"])
    return _build(VgaDesign, {**top, "pair": pair}, "design")


def to_dict(design: VgaDesign) -> dict:
    data = dataclasses.asdict(design)
    data["ports"] = list(design.ports)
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


def dumps(design: VgaDesign, writer: str = WRITER) -> str:
    data = to_dict(design)
    lines = [f"# VGA design record, written by {writer}"]
    tables = {key: value for key, value in data.items() if isinstance(value, dict)}
    for key, value in data.items():
        if key not in tables:
            lines.append(f"{key} = {_toml_value(value)}")
    for table, values in tables.items():
        lines.append("")
        lines.append(f"[{table}]")
        for key, value in values.items():
            lines.append(f"{key} = {_toml_value(value)}")
    return "\n".join(lines) + "\n"


def save(design: VgaDesign, path: str | Path, writer: str = WRITER) -> None:
    text = dumps(design, writer)
    if loads(text) != design:
        raise RecordError("the record does not survive its own TOML form")
    Path(path).write_text(text)
