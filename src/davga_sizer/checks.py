"""Own layout checks on extracted netlists"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

# Each net of half A and its twin in half B
PAIR_TWINS = {"dp": "dn", "inp": "inn", "sp": "sn"}

# A twin coupling may differ by this share of the larger one, or by the floor where both are small
SYMMETRY_TOLERANCE = 0.02
SYMMETRY_FLOOR_F = 0.05e-15

# Decimal values exactly at a limit can land a rounding error past it, so both limits allow that much
_ROUNDING = 1e-9

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
           "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?(?:[a-df-z][a-z]*)?$", re.IGNORECASE)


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


def read_couplings(text: str) -> dict[frozenset, float]:
    """Sum every capacitor of an extracted netlist by the pair of nets it joins."""
    couplings: dict[frozenset, float] = {}
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise CheckError(f"line {number}: capacitor line cut short: {line.strip()!r}")
        value = spice_value(words[3])
        if value < 0:
            raise CheckError(f"line {number}: negative capacitance {words[3]}")
        nets = frozenset((_base_net(words[1]), _base_net(words[2])))
        if len(nets) == 1:
            continue
        couplings[nets] = couplings.get(nets, 0.0) + value
        count += 1
    if not count:
        raise CheckError("the netlist holds no wiring capacitance")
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


def check_symmetry(path: str | Path) -> tuple[bool, list[str]]:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read: {error}") from None
    results = wiring_symmetry(read_couplings(text))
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
