"""Own layout checks on extracted netlists"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

# Each net of half A and its twin in half B
PAIR_TWINS = {"dp": "dn", "inp": "inn", "sp": "sn"}

# A twin coupling may differ by this share of the larger one, or by the floor where both are small
SYMMETRY_TOLERANCE = 0.02
SYMMETRY_FLOOR_F = 0.05e-15

# Decimal values exactly at a limit can land a rounding error past it, so both limits allow that much
_ROUNDING = 1e-9

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "mil": 25.4e-6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?(?:[a-df-z][a-z]*)?$",
                     re.IGNORECASE)

# ngspice ends a line at $ or ; after whitespace, and drops a line that begins with either
_END_COMMENT = re.compile(r"(?:^|\s)[$;].*")


class CheckError(ValueError):
    """The check could not read its input, so it has no verdict."""


def spice_value(text: str) -> float:
    match = _NUMBER.match(text.strip())
    if not match:
        raise CheckError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * _SUFFIX.get(suffix, 1.0)


def _base_net(name: str) -> str:
    # Pieces of an RC-extracted net are named NET__N, and SPICE names ignore case
    return name.split("__", 1)[0].lower()


class _Card(NamedTuple):
    first: int
    last: int
    words: list[str]

    @property
    def where(self) -> str:
        return f"line {self.first}" if self.first == self.last else f"lines {self.first}-{self.last}"


def _cards(text: str) -> list[_Card]:
    """Join the lines after the title into cards, without comments."""
    cards: list[_Card] = []

    # Skip the title on line 1, whatever it holds
    for number, line in enumerate(text.splitlines()[1:], 2):
        # Drop comments and blank lines
        line = _END_COMMENT.sub("", line).strip()
        if not line or line.startswith("*"):
            continue

        # Append a continuation to the card before it, past any comments
        if line.startswith("+"):
            if not cards:
                raise CheckError(f"line {number}: continuation with no line before it: {line!r}")
            first, _, words = cards[-1]
            cards[-1] = _Card(first, number, words + line[1:].split())
        else:
            cards.append(_Card(number, number, line.split()))
    return cards


def _capacitor(card: _Card) -> tuple[frozenset, float] | None:
    """The nets and value of a capacitor card, or None for any other card."""
    words = card.words
    if words[0][0] not in "cC":
        return None
    if len(words) < 4:
        raise CheckError(f"{card.where}: capacitor line cut short: {' '.join(words)!r}")
    try:
        value = spice_value(words[3])
    except CheckError as error:
        raise CheckError(f"{card.where}: {error}") from None
    if value < 0:
        raise CheckError(f"{card.where}: negative capacitance {words[3]}")

    # Scale by a multiplier, and refuse any other instance parameter rather than guess its effect
    for word in words[4:]:
        name, equals, setting = word.partition("=")
        if name.lower() != "m" or not equals:
            raise CheckError(f"{card.where}: capacitor parameter {word!r} is not read")
        try:
            value *= spice_value(setting)
        except CheckError as error:
            raise CheckError(f"{card.where}: {error}") from None
    return frozenset((_base_net(words[1]), _base_net(words[2]))), value


def _cell_cards(cards: list[_Card], cell: str | None) -> tuple[str, list[_Card]]:
    """Pick the cards of the subcircuit asked about, or of the top level when the netlist has none."""
    bodies: dict[str, list[_Card]] = {}
    top: list[_Card] = []
    open_cells: list[tuple[str, _Card]] = []
    for card in cards:
        keyword = card.words[0].lower()

        # Stop at the end of the deck
        if keyword == ".end":
            break

        # Open a subcircuit
        if keyword == ".subckt":
            if len(card.words) < 2:
                raise CheckError(f"{card.where}: .subckt with no name")
            name = card.words[1].lower()
            if name in bodies:
                raise CheckError(f"{card.where}: subcircuit {name} defined twice")
            bodies[name] = []
            open_cells.append((name, card))
            continue

        # Close the innermost one
        if keyword == ".ends":
            if not open_cells:
                raise CheckError(f"{card.where}: .ends with no .subckt open")
            name, _ = open_cells.pop()
            if len(card.words) > 1 and card.words[1].lower() != name:
                raise CheckError(f"{card.where}: .ends {card.words[1]} closes subcircuit {name}")
            continue

        # File the card under its innermost subcircuit only
        (bodies[open_cells[-1][0]] if open_cells else top).append(card)

    # Name a line cut short before the missing .ends, since a truncated file shows both
    if open_cells:
        name, header = open_cells[-1]
        for card in bodies[name]:
            _capacitor(card)
        raise CheckError(f"{header.where}: subcircuit {name} has no .ends")

    # Take the cell named, the only one, or the top level
    if cell is not None:
        if cell.lower() not in bodies:
            raise CheckError(f"no subcircuit {cell} in the netlist")
        return f"subcircuit {cell.lower()}", bodies[cell.lower()]
    if len(bodies) > 1:
        raise CheckError(f"the netlist holds {len(bodies)} subcircuits ({', '.join(bodies)}); "
                         f"name one with --cell")
    if bodies:
        name, body = next(iter(bodies.items()))
        return f"subcircuit {name}", body
    return "the netlist", top


def read_couplings(text: str, cell: str | None = None) -> dict[frozenset, float]:
    """Sum every capacitor of one cell of an extracted netlist by the pair of nets it joins."""
    scope, cards = _cell_cards(_cards(text), cell)
    couplings: dict[frozenset, float] = {}
    count = 0
    for card in cards:
        found = _capacitor(card)
        if found is None:
            continue
        nets, value = found
        if len(nets) == 1:
            continue
        couplings[nets] = couplings.get(nets, 0.0) + value
        count += 1
    if not count:
        raise CheckError(f"{scope} holds no wiring capacitance")
    return couplings


@dataclass(frozen=True)
class TwinResult:
    coupling: tuple[str, str]
    twin: tuple[str, str]
    value_f: float
    twin_value_f: float

    @property
    def mismatch(self) -> float:
        larger = max(self.value_f, self.twin_value_f)
        return abs(self.value_f - self.twin_value_f) / larger if larger else 0.0

    @property
    def judged_mismatch(self) -> float:
        """The mismatch, or zero where both couplings lie within the floor of each other."""
        if abs(self.value_f - self.twin_value_f) <= SYMMETRY_FLOOR_F * (1 + _ROUNDING):
            return 0.0
        return self.mismatch

    @property
    def passed(self) -> bool:
        return self.judged_mismatch <= SYMMETRY_TOLERANCE * (1 + _ROUNDING)


def wiring_symmetry(couplings: dict[frozenset, float], twins: dict[str, str] = PAIR_TWINS) -> list[TwinResult]:
    """Compare every coupling of half A's nets with its mirror image in half B."""
    swap = {**twins, **{b: a for a, b in twins.items()}}
    nets = set().union(*couplings)
    absent = sorted(net for net in swap if net not in nets)
    if absent:
        raise CheckError(f"nets missing from the netlist: {', '.join(absent)}")
    results = []
    seen = set()
    for nets_pair in sorted(couplings, key=sorted):
        first, second = sorted(nets_pair)
        twin = frozenset((swap.get(first, first), swap.get(second, second)))
        if twin == nets_pair or nets_pair in seen or not (set(nets_pair) & set(swap)):
            continue
        seen.update((nets_pair, twin))
        results.append(TwinResult((first, second), tuple(sorted(twin)), couplings[nets_pair],
                                  couplings.get(twin, 0.0)))
    if not results:
        raise CheckError("no coupling of the paired nets was found")
    return results


def worst(results: list[TwinResult]) -> TwinResult:
    # Break a tie by the larger coupling, so a pair under the floor is never named
    return max(results, key=lambda result: (result.judged_mismatch, max(result.value_f, result.twin_value_f)))


def check_symmetry(path: str | Path, cell: str | None = None) -> tuple[bool, list[str]]:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read: {error}") from None
    results = wiring_symmetry(read_couplings(text, cell))
    lines = []
    for result in results:
        verdict = "pass" if result.passed else "FAIL"
        lines.append(f"{verdict} {result.coupling[0]}-{result.coupling[1]} "
                     f"{result.value_f * 1e15:.3f} fF against {result.twin[0]}-{result.twin[1]} "
                     f"{result.twin_value_f * 1e15:.3f} fF ({result.mismatch * 100:.2f} %)")
    bad = worst(results)
    lines.append(f"worst: {bad.coupling[0]}-{bad.coupling[1]} against {bad.twin[0]}-{bad.twin[1]}")
    lines.append(f"symmetry_worst_pct = {bad.judged_mismatch * 100:.3f}")
    return all(result.passed for result in results), lines
