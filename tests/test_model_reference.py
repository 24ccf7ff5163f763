# Small-signal model against the pure-Python reference

import importlib.util
import json
import math
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
FIXTURE = json.loads((CASES / "model_reference.json").read_text())

_spec = importlib.util.spec_from_file_location("model_reference", CASES / "model_reference.py")
reference = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(reference)

# Every figure must agree to 1e-9 relative. Figures in dB, degrees and percent can sit at zero (a response with no
# peaking, a step with no overshoot), so they also pass within 1e-12 of their unit. The step's samples are held
# to 1e-9 of their largest magnitude, because the first samples lie near zero.
RELATIVE = 1e-9
FLOOR = 1e-12
FLOORED = {"degrees", "decibels", "gain_100k_degrees", "peaking_db", "overshoot_pct"}


def say(message: str) -> None:
    print(f"model reference: {message}", flush=True)


def differences(found, stored, name: str = "") -> list[tuple[str, float]]:
    """Relative difference of each figure, walking the stored tree; a changed shape or text fails at once."""
    if isinstance(stored, dict):
        assert isinstance(found, dict) and set(found) == set(stored), name
        return [item for key in stored for item in differences(found[key], stored[key], f"{name}.{key}")]
    if isinstance(stored, list):
        assert len(found) == len(stored), name
        scale = max(abs(value) for value in stored)
        return [(f"{name}[{index}]", abs(new - old) / scale) for index, (new, old) in enumerate(zip(found, stored))]
    if stored is None or isinstance(stored, (str, bool, int)):
        assert found == stored, name
        return []
    floor = FLOOR if name.rsplit(".", 1)[-1] in FLOORED else 0.0
    excess = max(0.0, abs(found - stored) - floor)
    return [(name, 0.0 if excess == 0 else excess / abs(stored) if stored else math.inf)]


def test_fixture_names_its_generator():
    say(f"fixture {FIXTURE['generated']}")
    assert list(FIXTURE)[0] == "generated"
    assert FIXTURE["commit"].startswith(reference.COMMIT)
    assert len(FIXTURE["cases"]) == len(reference.CORNERS) * 4


@pytest.mark.parametrize("case", FIXTURE["cases"], ids=lambda case: f"{case['corner']}-{case['setting']}db")
def test_figures_match_the_reference(case):
    half = reference.half_from(case["half"])
    found = differences(reference.figures(half), case["figures"])
    name, largest = max(found, key=lambda item: item[1])
    say(f"{case['corner']} {case['setting']} dB: {len(found)} figures, largest relative difference "
        f"{largest:.2e} in {name.lstrip('.')}")
    assert largest <= RELATIVE, name
