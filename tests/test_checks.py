# Wiring symmetry check tests

from pathlib import Path

import pytest

from davga_sizer import checks, cli
from davga_sizer.checks import CheckError, TwinResult

CASES = Path(__file__).resolve().parent / "cases"
FEMTO = 1e-15


def say(message: str) -> None:
    print(f"checks: {message}")


def run_case(name: str, cell: str | None = None) -> tuple[bool, list[str]]:
    return checks.check_symmetry(CASES / name, cell)


def case_couplings(name: str, cell: str | None = None) -> dict[frozenset, float]:
    return checks.read_couplings((CASES / name).read_text(), cell)


def coupling_ff(couplings: dict[frozenset, float], first: str, second: str) -> float:
    return couplings[frozenset((first, second))] / FEMTO


def worst_pct(lines: list[str]) -> float:
    label, value = lines[-1].split(" = ")
    assert label == "symmetry_worst_pct"
    return float(value)


def verdict_line(lines: list[str], coupling: str) -> str:
    found = [line for line in lines if line.split()[:2] in (["pass", coupling], ["FAIL", coupling])]
    assert len(found) == 1, lines
    return found[0]


def twin_result(value_ff: float, twin_ff: float) -> TwinResult:
    return TwinResult(("dp", "vss"), ("dn", "vss"), value_ff * FEMTO, twin_ff * FEMTO)


# SPICE numbers
VALUE_CASES = [
    ("1.8737e-14", 1.8737e-14),
    ("2E-15", 2e-15),
    ("+4.5e+2", 450.0),
    (".5", 0.5),
    ("3.", 3.0),
    ("18.7f", 18.7e-15),
    ("2.2p", 2.2e-12),
    ("3n", 3e-9),
    ("4u", 4e-6),
    ("5m", 5e-3),
    ("5M", 5e-3),
    ("6k", 6e3),
    ("7meg", 7e6),
    ("7MEG", 7e6),
    ("7Meg", 7e6),
    ("1.5fF", 1.5e-15),
    ("10pF", 10e-12),
    ("500aF", 500e-18),
    ("1mil", 25.4e-6),
    ("2mil", 50.8e-6),
    ("1MIL", 25.4e-6),
    ("0.5Mil", 12.7e-6),
]


@pytest.mark.parametrize("text, expected", VALUE_CASES, ids=[case[0] for case in VALUE_CASES])
def test_spice_value(text, expected):
    say(f"{text} reads as {expected:g}")
    assert checks.spice_value(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ("", "f", "abc", "1.2.3", "1,5f", "nan", "inf", "0x10", "--1f", "1f5"))
def test_spice_value_garbage_refused(text):
    say(f"{text!r} is refused as a SPICE number")
    with pytest.raises(CheckError):
        checks.spice_value(text)


# Tolerance and floor
def test_symmetric_pair_passes():
    say("the symmetric pair passes with a worst mismatch of 0 %")
    passed, lines = run_case("symmetric_pair.spice")
    assert passed
    assert worst_pct(lines) == 0.0
    assert not any(line.startswith("FAIL") for line in lines)


def test_just_past_tolerance_fails():
    say("20.000 fF against 20.410 fF (2.009 %) fails")
    passed, lines = run_case("tolerance_past.spice")
    assert not passed
    assert verdict_line(lines, "dn-vss").startswith("FAIL")
    assert worst_pct(lines) == pytest.approx(100 * 0.41 / 20.41, abs=1e-3)


def test_just_inside_tolerance_passes():
    say("20.000 fF against 20.408 fF (1.999 %) passes")
    passed, lines = run_case("tolerance_inside.spice")
    assert passed
    assert worst_pct(lines) == pytest.approx(100 * 0.408 / 20.408, abs=1e-3)


def test_at_tolerance_passes():
    say("9.8 fF against 10 fF, exactly 2 % of the larger, passes")
    passed, lines = run_case("tolerance_at.spice")
    assert passed
    assert worst_pct(lines) == pytest.approx(2.0, abs=1e-3)


def test_under_floor_passes():
    say("0.040 fF against 0.010 fF (75 %, 0.03 fF apart) passes")
    passed, lines = run_case("floor_under.spice")
    assert passed
    assert "(75.00 %)" in verdict_line(lines, "dn-inp")


def test_at_floor_passes():
    say("1 fF against 1.05 fF, exactly 0.05 fF apart, passes")
    passed, lines = run_case("floor_at.spice")
    assert passed


def test_just_over_floor_fails():
    say("0.061 fF against 0.010 fF (0.051 fF apart) fails")
    passed, lines = run_case("floor_over.spice")
    assert not passed
    assert verdict_line(lines, "dn-inp").startswith("FAIL")
    assert worst_pct(lines) == pytest.approx(100 * 0.051 / 0.061, abs=1e-3)


def test_hand_calculation():
    say("10.0 fF against 10.3 fF is a 2.913 % mismatch and fails")
    # 0.3 fF / 10.3 fF = 0.029126, reported as 2.913 % against the 2 % limit
    passed, lines = run_case("hand_calc.spice")
    assert not passed
    assert lines[-1] == "symmetry_worst_pct = 2.913"
    assert verdict_line(lines, "dn-vss") == "FAIL dn-vss 10.300 fF against dp-vss 10.000 fF (2.91 %)"


# Worst pair
@pytest.mark.parametrize("case", ("two_failures.spice", "two_failures_reversed.spice"))
def test_worst_of_two_failures(case):
    say(f"{case}: inn-vss at 5.882 % is worst, over dn-vss at 4.762 %")
    passed, lines = run_case(case)
    assert not passed
    assert lines[-2] == "worst: inn-vss against inp-vss"
    assert lines[-1] == "symmetry_worst_pct = 5.882"


def test_worst_either_order():
    say("worst() picks the larger of two failures in either list order")
    smaller, larger = twin_result(20.0, 21.0), twin_result(8.0, 8.5)
    assert checks.worst([smaller, larger]) is larger
    assert checks.worst([larger, smaller]) is larger


def test_worst_skips_pair_under_floor():
    say("a 75 % pair under the floor is not worst next to a 0.99 % pair")
    passed, lines = run_case("floor_under.spice")
    assert passed
    assert lines[-2] == "worst: dn-vss against dp-vss"
    assert lines[-1] == "symmetry_worst_pct = 0.990"


def test_worst_skips_pair_under_floor_on_tie():
    say("a 75 % pair under the floor is not worst when every other pair is equal")
    passed, lines = run_case("floor_tie.spice")
    assert passed
    assert lines[-1] == "symmetry_worst_pct = 0.000"
    assert lines[-2] != "worst: dn-inp against dp-inn"


# Net bookkeeping
def test_one_sided_coupling_fails():
    say("dp-vdd with no dn-vdd fails as 2 fF against 0")
    passed, lines = run_case("one_sided.spice")
    assert not passed
    assert verdict_line(lines, "dp-vdd") == "FAIL dp-vdd 2.000 fF against dn-vdd 0.000 fF (100.00 %)"
    assert lines[-1] == "symmetry_worst_pct = 100.000"


def test_rc_pieces_summed():
    say("dp__1, dp__2 and dp add up to 20 fF to vss and match dn")
    couplings = checks.read_couplings((CASES / "rc_pieces.spice").read_text())
    assert couplings[frozenset(("dp", "vss"))] == pytest.approx(20.0 * FEMTO)
    assert not any(net.startswith("dp__") for pair in couplings for net in pair)
    passed, lines = run_case("rc_pieces.spice")
    assert passed


def test_mixed_case_nets_summed():
    say("a capacitor from DP to VSS counts into dp-vss, so the pair fails")
    couplings = checks.read_couplings((CASES / "mixed_case.spice").read_text())
    assert couplings[frozenset(("dp", "vss"))] == pytest.approx(25.0 * FEMTO)
    passed, lines = run_case("mixed_case.spice")
    assert not passed


# Unreadable input
BAD_CASES = [
    ("garbled.spice", "not a SPICE number"),
    ("no_capacitors.spice", "no wiring capacitance"),
    ("truncated.spice", "cut short"),
    ("non_numeric.spice", "not a SPICE number"),
    ("negative.spice", "negative capacitance"),
    ("missing_net.spice", "nets missing from the netlist: sn"),
    ("not_utf8.spice", "cannot read"),
    ("absent.spice", "cannot read"),
    ("symmetry_continuation_garbled.spice", "lines 9-10: not a SPICE number: '1.1q5f'"),
    ("symmetry_continuation_no_value.spice", "lines 9-10: capacitor line cut short"),
    ("symmetry_orphan_continuation.spice", "line 4: continuation with no line before it"),
    ("symmetry_two_cells.spice", "holds 2 subcircuits .*--cell"),
    ("symmetry_two_cells_reversed.spice", "holds 2 subcircuits .*--cell"),
    ("symmetry_unclosed_cell.spice", "line 3: subcircuit vga_pair has no .ends"),
    ("symmetry_unknown_parameter.spice", "line 3: capacitor parameter 'tc1=0.001' is not read"),
    ("symmetry_stray_ends.spice", "line 11: .ends with no .subckt open"),
    ("symmetry_ends_mismatch.spice", "line 10: .ends vga_pair_4row closes subcircuit vga_pair"),
]


@pytest.mark.parametrize("case, message", BAD_CASES, ids=[case[0] for case in BAD_CASES])
def test_bad_input_refused(case, message):
    say(f"{case} raises CheckError mentioning '{message}'")
    with pytest.raises(CheckError, match=message):
        run_case(case)


def test_truncated_exponent_refused():
    say("a value cut to 1.2e raises CheckError")
    with pytest.raises(CheckError):
        run_case("truncated_exponent.spice")


# Netlist lines, comments and title
READ_CASES = [
    ("symmetry_continuation.spice", "11.1 fF on continuation lines adds in past a comment and a blank line",
     ("dp", "vss"), 31.1e-15),
    ("symmetry_continuation.spice", "11.1 fF on continuation lines adds in past a comment and a blank line",
     ("dn", "vss"), 31.1e-15),
    ("symmetry_continuation.spice", "a value on its own continuation line is read", ("sn", "vss"), 12e-15),
    ("symmetry_end_of_line_comments.spice", "a value after a ; comment on the line before is read",
     ("sn", "vss"), 12e-15),
    ("symmetry_end_of_line_comments.spice", "capacitors behind $ and ; count nothing", ("dp", "vss"), 20e-15),
    ("symmetry_end_of_line_comments.spice", "capacitors behind $ and ; count nothing", ("dn", "vss"), 20e-15),
    ("symmetry_title_c.spice", "a title that reads as C1 dp vss 5f is not counted", ("dp", "vss"), 20e-15),
    ("symmetry_mil.spice", "1mil reads as 25.4u", ("dp", "vss"), 25.4e-6),
    ("symmetry_mil.spice", "2MIL reads as 50.8u", ("sp", "vss"), 50.8e-6),
    ("symmetry_multiplier.spice", "10f m=2 reads as 20 fF", ("dp", "vss"), 20e-15),
    ("symmetry_top_level.spice", "a netlist with no subcircuit reads its top level up to .end",
     ("dp", "vss"), 20e-15),
]


@pytest.mark.parametrize("case, message, nets, farads", READ_CASES,
                         ids=[f"{row[0]} {'-'.join(row[2])}" for row in READ_CASES])
def test_case_read(case, message, nets, farads):
    say(f"{case}: {message}, so {'-'.join(nets)} is {farads:g} F and the case passes")
    couplings = case_couplings(case)
    assert couplings[frozenset(nets)] == pytest.approx(farads, rel=1e-12)
    passed, lines = run_case(case)
    assert passed
    assert lines[-1] == "symmetry_worst_pct = 0.000"


# Choice of subcircuit
TWO_CELLS = ("symmetry_two_cells.spice", "symmetry_two_cells_reversed.spice")


CELL_READS = [
    ("vga_pair", (20.0, 20.0, 8.0), True),
    ("VGA_PAIR_4ROW", (40.0, 42.0, 16.0), False),
]


@pytest.mark.parametrize("case", TWO_CELLS)
@pytest.mark.parametrize("cell, expected, passes", CELL_READS, ids=[row[0] for row in CELL_READS])
def test_named_cell_read(case, cell, expected, passes):
    say(f"{case}: {cell} reads dp-vss, dn-vss and inp-vss as {expected} fF, without its instances "
        f"or the top level")
    couplings = case_couplings(case, cell)
    assert tuple(coupling_ff(couplings, net, "vss") for net in ("dp", "dn", "inp")) == pytest.approx(expected)
    passed, lines = run_case(case, cell)
    assert passed == passes
    if not passes:
        assert verdict_line(lines, "dn-vss") == "FAIL dn-vss 42.000 fF against dp-vss 40.000 fF (4.76 %)"


def test_only_cell_read():
    say("a netlist holding only vga_pair_4row reads it when no cell is named")
    couplings = case_couplings("symmetry_cell_missing.spice")
    assert coupling_ff(couplings, "dn", "vss") == pytest.approx(42.0)


@pytest.mark.parametrize("case, cell", [("symmetry_cell_missing.spice", "vga_pair"),
                                        ("symmetry_two_cells.spice", "vga_pair_wide")])
def test_missing_cell_refused(case, cell):
    say(f"{case}: asking for {cell} raises CheckError")
    with pytest.raises(CheckError, match=f"no subcircuit {cell} in the netlist"):
        run_case(case, cell)


# Command line
@pytest.mark.parametrize("case", [case[0] for case in BAD_CASES])
def test_cli_bad_input_exits_2(case, capsys):
    say(f"symmetry {case} exits 2")
    assert cli.main(["symmetry", str(CASES / case)]) == 2
    assert "davga-sizer:" in capsys.readouterr().err


def test_cli_asymmetric_exits_1(capsys):
    say("symmetry hand_calc.spice exits 1")
    assert cli.main(["symmetry", str(CASES / "hand_calc.spice")]) == 1
    assert "symmetry: FAIL" in capsys.readouterr().out


def test_cli_symmetric_exits_0(capsys):
    say("symmetry symmetric_pair.spice exits 0")
    assert cli.main(["symmetry", str(CASES / "symmetric_pair.spice")]) == 0
    out = capsys.readouterr().out
    assert "symmetry_worst_pct = 0.000" in out
    assert "symmetry: PASS" in out


@pytest.mark.parametrize("cell, status", [("vga_pair", 0), ("vga_pair_4row", 1), ("vga_pair_wide", 2)])
def test_cli_cell_option(cell, status, capsys):
    say(f"symmetry symmetry_two_cells.spice --cell {cell} exits {status}")
    assert cli.main(["symmetry", str(CASES / "symmetry_two_cells.spice"), "--cell", cell]) == status
    captured = capsys.readouterr()
    if status == 2:
        assert f"no subcircuit {cell}" in captured.err
    else:
        assert ("symmetry: PASS" if status == 0 else "symmetry: FAIL") in captured.out
