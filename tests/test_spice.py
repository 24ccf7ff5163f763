# ngspice runner tests

import pytest

from davga_sizer import spice
from davga_sizer.spice import Job, SpiceError

GOOD_DECK = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
.endc
.end
"""


def say(message: str) -> None:
    print(f"spice: {message}")


def test_run_reads_a_value(tmp_path):
    output = spice.run(Job("divider", tmp_path / "divider", GOOD_DECK))
    found = spice.values(output)
    say(f"v(b) = {found['v(b)']}")
    assert found["v(b)"] == pytest.approx(0.75)
    assert (tmp_path / "divider" / ".spiceinit").read_text().count("num_threads=1") == 1


def test_run_fails_on_an_ngspice_error(tmp_path):
    say("printing a vector that does not exist fails")
    deck = GOOD_DECK.replace("print v(b)", "print v(nowhere)")
    with pytest.raises(SpiceError, match="reported"):
        spice.run(Job("divider", tmp_path / "divider", deck))


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    say("an empty PATH fails")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on the PATH"):
        spice.run(Job("divider", tmp_path / "divider", GOOD_DECK))


def test_values_refuse_garbled_and_infinite_numbers():
    say("'1.2e-0x4' and 'inf' refused")
    with pytest.raises(SpiceError, match="unreadable"):
        spice.values("gm = 1.2e-0x4\n")
    with pytest.raises(SpiceError, match="non-finite"):
        spice.values("gm = inf\n")


def test_sections_split_at_markers():
    text = "point a\nx = 1\npoint b\nx = 2\ny = 3\n"
    parts = spice.sections(text, "point")
    say(f"{parts}")
    assert parts == {"a": {"x": 1.0}, "b": {"x": 2.0, "y": 3.0}}


def test_run_all_refuses_no_workers():
    say("zero workers refused")
    with pytest.raises(SpiceError, match="at least 1"):
        spice.run_all([], 0)
