"""Loop-gain probes"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from davga_sizer import loop

CASES = Path(__file__).parent / "cases"
PIECES = CASES / "loop_block_pieces.spice"


def say(message: str) -> None:
    print(f"  loop: {message}")


def circuit(text: str) -> loop.Circuit:
    return loop.flatten(loop.read_cells(text), "vga")


def where(found: loop.Circuit, breaks: list[loop.Break]) -> dict[str, set[str]]:
    """Break pieces with the device lines moved onto each, by the nodes they join rather than by name."""
    result: dict[str, set[str]] = {}
    for item in breaks:
        for index, position in item.terminals:
            nodes = found.devices[index].nodes
            result.setdefault(item.net, set()).add(f"{' '.join(nodes)}@{position}")
    return result


# Netlist reading

@pytest.mark.parametrize("text, message", [
    (".subckt vga a b\nx1 a\n.ends\n", "names no nodes and subcircuit"),
    (".subckt vga a b\nv1 a b 1\n.ends\n", "is not a subcircuit instance"),
    (".subckt vga a b\nr1 a b 1k\n", "has no .ends"),
    (".param x = 1\n.subckt vga a b\nr1 a b 1k\n.ends\n", ".param is not read"),
    (".subckt vga a b\nx1 a b w=1 sky130_fd_pr__nfet_01v8\n.ends\n", "parameter before its subcircuit"),
    ("* nothing\n", "holds no subcircuit"),
])
def test_garbled_netlists_fail(text, message):
    say(f"refuses: {message}")
    with pytest.raises(loop.LoopError, match=message):
        loop.read_cells(text)


def test_unknown_subcircuit_fails():
    say("an instance of a subcircuit that neither the netlist nor the kit holds")
    with pytest.raises(loop.LoopError, match="neither in the netlist nor in the kit"):
        loop.flatten(loop.read_cells(".subckt vga a b\nx1 a b nokit_fet\n.ends\n"), "vga")


def test_hierarchy_names_inner_nets_by_path():
    say("a subcircuit's inner net takes its instance's path")
    text = (".subckt inner a\nr1 a mid 1\nr2 mid 0 1\n.ends\n.subckt vga p\nxone p inner\nxtwo p inner\n.ends\n")
    found = loop.flatten(loop.read_cells(text), "vga")
    assert sorted({node for device in found.devices for node in device.nodes}) == ["0", "p", "xone.mid", "xtwo.mid"]


# Break finder

def test_breaks_found_on_every_piece():
    found = circuit(PIECES.read_text())
    main = where(found, loop.main_breaks(found))
    say(f"main-loop breaks on {sorted(main)}")
    assert sorted(main) == ["net__2", "sn", "sp"]
    assert main["net__2"] == {"t6p g6 net__2 vss@2"} and main["sp"] == {"sp g12 t12p vss@0"}
    boost = where(found, loop.boost_breaks(found))
    say(f"boosting-loop breaks on {sorted(boost)}")
    assert boost == {"net__1": {"vdd dp net__1 vdd@2"}, "sp": {"sp dp vdd vdd@0"}, "sn": {"sn dn vdd vdd@0"}}
    drain = where(found, loop.drain_breaks(found))
    say(f"MIN drain breaks on {sorted(drain)}")
    assert drain == {"dp": {"dp inp sp vss@0", "net__3 inp dp vss@2"}, "dn": {"dn inn sn vss@0"}}
    cm = where(found, loop.cm_breaks(found))
    say(f"common-mode break on {sorted(cm)}")
    assert cm == {"cmfb": {"outp cmfb vss vss@1", "outn cmfb vss vss@1"}}


def test_breaks_do_not_follow_device_names():
    text = PIECES.read_text()
    renamed = text.replace("X13 ", "XQ913 ").replace("X4 ", "XMOUT7 ").replace("X20 ", "XZ ")
    say("the same breaks with three devices renamed")
    for finder in (loop.main_breaks, loop.boost_breaks, loop.cm_breaks):
        assert where(circuit(text), finder(circuit(text))) == where(circuit(renamed), finder(circuit(renamed)))


def test_boost_break_not_found_fails():
    text = PIECES.read_text().replace("X4 sp dp vdd", "X4 sp pbias vdd")
    text = text.replace("X5 vdd dp NET__1", "X5 vdd pbias NET__1")
    say("no pfet with its gate on d and its drain on s in the p half")
    with pytest.raises(loop.LoopError, match="no pfet has its gate on d and its drain on s in half p"):
        loop.boost_breaks(circuit(text))


def test_main_break_not_found_fails():
    text = PIECES.read_text().replace("X16 t6n g6 sn", "X16 t6n g6 floating")
    say("no device joins sn to the n ladder")
    with pytest.raises(loop.LoopError, match="no device joins s to the ladder at outn"):
        loop.main_breaks(circuit(text))


def test_wrong_ports_fail():
    text = PIECES.read_text().replace("ibias g6", "bias g6", 1)
    say("a cell without the block's ports")
    with pytest.raises(loop.LoopError, match="ports"):
        loop.main_breaks(circuit(text))


# Margins

FREQUENCIES = numpy.logspace(3, 10, 281)


def poles(gain: float, *hertz: float) -> numpy.ndarray:
    values = numpy.full(len(FREQUENCIES), gain, dtype=complex)
    for pole in hertz:
        values /= 1 + 1j * FREQUENCIES / pole
    return values


def test_no_unity_crossing_fails():
    say("a loop whose gain stays under 1")
    with pytest.raises(loop.LoopError, match="never crosses unity"):
        loop.margins(FREQUENCIES, poles(0.9, 1e6))


def test_positive_feedback_fails():
    say("a return ratio that starts at 180 deg")
    with pytest.raises(loop.LoopError, match="feeds back positively"):
        loop.margins(FREQUENCIES, -poles(100, 1e4, 1e7))


def test_lesser_margin_wins_in_both_orders():
    # Two crossings built by hand, at 60 deg and then 40 deg, and the reverse
    frequencies = numpy.array([1e3, 1e4, 2e4, 1e5, 2e5])
    magnitudes = numpy.array([10, 2, 0.5, 2, 3])
    for phases, first in (([0, -110, -130, -150, -160], 60.0), ([0, -130, -150, -90, -80], 40.0)):
        values = magnitudes * numpy.exp(1j * numpy.radians(phases))
        found = loop.margins(frequencies, values)
        say(f"first crossing at {first:.0f} deg: least margin {found.phase_deg:.1f} deg "
            f"over {found.crossings} crossings")
        assert found.crossings == 2
        assert found.phase_deg == pytest.approx(40.0, abs=1e-9)


def test_gain_margin_lesser_of_two():
    frequencies = numpy.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    for magnitudes, least in (([10, 1, 0.5, 0.5, 0.1, 0.1], -20 * math.log10(0.5)),
                              ([10, 1, 0.1, 0.1, 0.5, 0.5], -20 * math.log10(0.5))):
        phases = [0, -90, -180, -170, -180, -200]
        values = numpy.array(magnitudes) * numpy.exp(1j * numpy.radians(phases))
        found = loop.margins(frequencies, values)
        say(f"magnitudes {magnitudes}: gain margin {found.gain_db:.2f} dB")
        assert found.gain_db == pytest.approx(least, abs=1e-6)


def test_garbled_ratio_fails():
    say("a return ratio with a NaN")
    values = poles(100, 1e4)
    values[5] = numpy.nan
    with pytest.raises(loop.LoopError, match="not finite"):
        loop.margins(FREQUENCIES, values)


# Probe runs on ideal loops, against a hand calculation

def two_pole_hand() -> tuple[float, float]:
    gain, first, second = 1000.0, 1e4, 1e7
    # |T| = 1: (1 + u^2/first^2)(1 + u^2/second^2) = gain^2, a quadratic in u^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second)), crossing


def ideal_run(case: str, cell: str, moved: list[str], tmp_path: Path, swapped: bool = False) -> loop.Margins:
    found = loop.flatten(loop.read_cells((CASES / case).read_text(), ideal=True), cell)
    terminals = [(index, position) for index, device in enumerate(found.devices)
                 if device.origin in moved for position, node in enumerate(device.nodes) if node == "n"]
    breaks = [loop.Break("case", 1, "n", tuple(terminals), forward=False)]
    lines = loop._device_lines(found, loop.moved_terminals(breaks))
    ratios = loop.run_probes(lines, breaks, [loop.Probe("case", (1,))], tmp_path, f"{case} probe", swapped)
    return loop.margins(*ratios["case"])


def test_two_pole_loop_against_hand(tmp_path):
    margin, crossing = two_pole_hand()
    found = ideal_run("loop_two_pole.spice", "two_pole", ["g2", "r2", "c2"], tmp_path)
    say(f"two-pole loop: {found.phase_deg:.2f} deg at {found.crossing_hz / 1e6:.3f} MHz, "
        f"by hand {margin:.2f} deg at {crossing / 1e6:.3f} MHz")
    assert found.phase_deg == pytest.approx(margin, abs=1.0)
    assert found.crossing_hz == pytest.approx(crossing, rel=0.02)
    assert found.gain_db is None


def test_swapped_injection_gives_the_same_margin(tmp_path):
    plain = ideal_run("loop_two_pole.spice", "two_pole", ["g2", "r2", "c2"], tmp_path / "plain")
    swapped = ideal_run("loop_two_pole.spice", "two_pole", ["g2", "r2", "c2"], tmp_path / "swapped", swapped=True)
    say(f"margin {plain.phase_deg:.4f} deg, swapped {swapped.phase_deg:.4f} deg")
    assert swapped.phase_deg == pytest.approx(plain.phase_deg, abs=1e-3)


def test_three_pole_gain_margin_against_hand(tmp_path):
    # |T| = 1 where (1 + u^2)^(3/2) = 4, and -180 deg at u = sqrt(3), where |T| = 4/8
    unity = math.sqrt(4 ** (2 / 3) - 1)
    margin = 180 - 3 * math.degrees(math.atan(unity))
    gain = 20 * math.log10(8 / 4)
    found = ideal_run("loop_three_pole.spice", "three_pole", ["g3", "r3", "c3"], tmp_path)
    say(f"three-pole loop: {found.phase_deg:.2f} deg (hand {margin:.2f}), gain margin {found.gain_db:.3f} dB "
        f"at {found.gain_hz / 1e6:.3f} MHz (hand {gain:.3f} dB at {math.sqrt(3):.3f} MHz)")
    assert found.phase_deg == pytest.approx(margin, abs=1.0)
    assert found.gain_db == pytest.approx(gain, abs=0.5)
    assert found.gain_hz == pytest.approx(math.sqrt(3) * 1e6, rel=0.02)


# The command

def command(arguments: list[str], environment: dict[str, str]) -> subprocess.CompletedProcess:
    clean = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", "davga_sizer.cli"] + arguments, env=dict(clean, **environment),
                          capture_output=True, text=True)


def test_missing_netlist_fails(tmp_path):
    say("no SIGNOFF_NETLIST")
    result = command(["loop"], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_GSET": "6"})
    assert result.returncode != 0 and "SIGNOFF_NETLIST is not set" in result.stderr
    assert " = " not in result.stdout


def test_garbled_netlist_fails(tmp_path):
    netlist, header = tmp_path / "cells.spice", tmp_path / "header.spice"
    netlist.write_text(PIECES.read_text().replace("X9 dp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1", "X9 w=5"))
    header.write_text("* empty\n")
    say("a garbled device line")
    result = command(["cmloop", "--netlist", str(netlist), "--header", str(header), "--dir", str(tmp_path),
                      "--gset", "6"], {})
    assert result.returncode != 0 and "names no nodes" in result.stderr
    assert " = " not in result.stdout


def test_ngspice_failure_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /nonexistent/models.spice\n")
    say("a header whose models ngspice cannot load")
    result = command(["cmloop", "--netlist", str(PIECES), "--header", str(header), "--dir", str(tmp_path),
                      "--gset", "6"], {})
    assert result.returncode != 0 and "ngspice" in result.stderr
    assert " = " not in result.stdout


def test_unknown_setting_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    say("gset = 9")
    result = command(["loop", "--netlist", str(PIECES), "--header", str(header), "--dir", str(tmp_path),
                      "--gset", "9"], {})
    assert result.returncode != 0 and "selects no gain pin" in result.stderr
