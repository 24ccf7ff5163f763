# Headroom margin tests

import contextlib
import io
import re
import shutil
from pathlib import Path

import pytest

from davga_sizer import cli, margins, record, spice, tables

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "vga.toml"
CASES = Path(__file__).resolve().parent / "cases"
REAL_OP = CASES / "op_block_tt.txt"

# Each real operating point with the corner it was run at
REAL_OPS = {"op_block_tt.txt": ("tt", 27), "op_block_ss_125.txt": ("ss", 125), "op_block_ff_m40.txt": ("ff", -40),
            "op_block_ff_125.txt": ("ff", 125)}

# Operating points from the op bench at gset 6 are written by tests/cases/op_block_runs.py. The other op cases
# are op_block_tt.txt with a few nodes moved or one fault planted, written by tests/cases/op_cases.py. Rebuild
# them whenever the tt op or a device length changes, because the margins they aim at move with both.

FIGURE = re.compile(r"^(headroom_\w+_mv) = (\S+)$", re.MULTILINE)
FIGURE_NAMES = ("headroom_min_mv", "headroom_mld_mv", "headroom_tail_mv", "headroom_snk_mv", "headroom_cmfb_mv")
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_TEMP")
SUPPLY_V = 1.8

# Printed figures carry one decimal
PRINT_TOLERANCE_MV = 0.05 + 1e-9
VDSAT_TOLERANCE = 0.10


def say(message: str) -> None:
    print(f"margins: {message}", flush=True)


@pytest.fixture(autouse=True)
def clean_environment(monkeypatch):
    for name in ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)


def margins_command(*arguments: str) -> tuple[int, str, str]:
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = cli.main(["margins", str(DESIGN), *arguments])
    return status, out.getvalue(), err.getvalue()


def printed_figures(out: str) -> dict[str, float]:
    return {name: float(value) for name, value in FIGURE.findall(out)}


def assert_refused(status: int, out: str, err: str, *fragments: str) -> None:
    assert status != 0, f"exit status 0 for a bad input; printed:\n{out}"
    assert not FIGURE.search(out), f"a headroom figure was printed for a bad input:\n{out}"
    for fragment in fragments:
        assert fragment in err, f"the message does not name {fragment!r}: {err.strip()}"


# Independent reading of the op file and the devices

def read_case(path: Path) -> dict[str, float]:
    names, values = path.read_text().splitlines()[:2]
    return dict(zip(names.split(), (float(value) for value in values.split())))


def sizes() -> dict[str, tuple[float, float]]:
    """Finger width and length of each part of the record."""
    design = record.load(DESIGN)
    block = design.block
    found = {name: (getattr(block, name).w_um, getattr(block, name).l_um)
             for name in ("pmirror", "nmirror", "sink", "cm_pair")}
    return dict(found, pair=(design.pair.finger_w_um, design.pair.l_um))


# Drain, gate, source and body of each half, with "0" for ground
DEVICES = {
    "headroom_min_mv": ("nfet_01v8", "pair", {
        "MIN p": ("v(xdut.dp)", "v(inp)", "v(xdut.sp)", "0"),
        "MIN n": ("v(xdut.dn)", "v(inn)", "v(xdut.sn)", "0")}),
    "headroom_mld_mv": ("pfet_01v8", "pmirror", {
        "MLD p": ("v(xdut.dp)", "v(xdut.pbias)", "v(vdd)", "v(vdd)"),
        "MLD n": ("v(xdut.dn)", "v(xdut.pbias)", "v(vdd)", "v(vdd)")}),
    "headroom_tail_mv": ("nfet_01v8", "nmirror", {
        "MTAIL": ("v(xdut.c)", "v(ibias)", "0", "0")}),
    "headroom_snk_mv": ("nfet_01v8", "sink", {
        "MSNK p": ("v(outp)", "v(xdut.cmfb)", "0", "0"),
        "MSNK n": ("v(outn)", "v(xdut.cmfb)", "0", "0")}),
    "headroom_cmfb_mv": ("pfet_01v8_lvt", "cm_pair", {
        "MCO": ("v(xdut.xo)", "v(xdut.mo)", "v(xdut.cmtail)", "v(xdut.cmtail)"),
        "MCS": ("v(xdut.cmfb)", "v(xdut.ms)", "v(xdut.cmtail)", "v(xdut.cmtail)")}),
}


def half_margins(op: dict[str, float], figure: str, corner: str, temperature: float) -> dict[str, float]:
    device, part, halves = DEVICES[figure]
    w_um, l_um = sizes()[part]
    sign = -1.0 if device.startswith("pfet") else 1.0
    found = {}
    for label, nets in halves.items():
        drain, gate, source, body = (0.0 if net == "0" else op[net] for net in nets)
        vgs, vds, vsb = sign * (gate - source), sign * (drain - source), sign * (source - body)

        # Read a bias past an axis at the axis' end, as the script does
        held_vds = min(max(vds, tables.VDS_VALUES[0]), tables.VDS_VALUES[-1])
        held_vsb = min(max(vsb, tables.VSB_VALUES[device][0]), tables.VSB_VALUES[device][-1])
        vdsat = tables.at_vgs(device, corner, temperature, l_um, held_vds, held_vsb, vgs, w_um=w_um).vdsat
        found[label] = 1000 * (vds - vdsat)
    return found


# Missing or garbled operating point

BAD_FILES = [
    pytest.param("op_missing.txt", ("no operating-point file",), id="missing"),
    pytest.param("op_empty.txt", ("op_empty.txt", "unreadable"), id="empty"),
    pytest.param("op_two_rows.txt", ("op_two_rows.txt", "2 rows"), id="two-rows"),
    pytest.param("op_nan.txt", ("op_nan.txt", "v(xdut.dp)", "nan"), id="nan"),
    pytest.param("op_garbled_number.txt", ("op_garbled_number.txt", "v(outn)", "1.2.3"), id="garbled-number"),
    pytest.param("op_short_header.txt", ("op_short_header.txt", "header"), id="short-header"),
    pytest.param("op_no_cmfb.txt", ("v(xdut.cmfb)",), id="no-cmfb"),
    pytest.param("op_no_cmtail.txt", ("v(xdut.cmtail)", "MCO"), id="no-cmtail"),
    pytest.param("op_no_ms.txt", ("v(xdut.ms)", "MCS"), id="no-ms"),
]


@pytest.mark.parametrize("name, fragments", BAD_FILES)
def test_bad_op_file_is_refused(name, fragments):
    say(f"{name}: must fail naming {', '.join(fragments)}")
    status, out, err = margins_command("--op", str(CASES / name), "--process", "tt", "--temp", "27")
    say(f"{name}: exit {status}, {err.strip()}")
    assert_refused(status, out, err, *fragments)


def test_op_file_from_signoff_dir(monkeypatch, tmp_path):
    say("op.txt is read from SIGNOFF_DIR, and an empty SIGNOFF_DIR fails")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, out, err = margins_command()
    assert_refused(status, out, err, str(tmp_path), "no operating-point file")

    shutil.copy(REAL_OP, tmp_path / "op.txt")
    status, out, err = margins_command()
    assert status == 0, err
    assert tuple(printed_figures(out)) == FIGURE_NAMES


def test_no_op_file_given():
    say("neither --op nor SIGNOFF_DIR must fail")
    status, out, err = margins_command("--process", "tt", "--temp", "27")
    assert_refused(status, out, err, "SIGNOFF_DIR")


# Process and temperature

BAD_CORNERS = [
    pytest.param({"SIGNOFF_TEMP": "27"}, ("SIGNOFF_PROCESS",), id="no-process"),
    pytest.param({"SIGNOFF_PROCESS": "", "SIGNOFF_TEMP": "27"}, ("SIGNOFF_PROCESS",), id="empty-process"),
    pytest.param({"SIGNOFF_PROCESS": "tt"}, ("SIGNOFF_TEMP",), id="no-temperature"),
    pytest.param({"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "warm"}, ("SIGNOFF_TEMP", "warm"), id="word"),
    pytest.param({"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "nan"}, ("temperature",), id="nan"),
    pytest.param({"SIGNOFF_PROCESS": "nokit", "SIGNOFF_TEMP": "27"}, ("nokit",), id="nokit"),
    pytest.param({"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "-40.1"}, ("temperature", "-40.1"), id="below"),
    pytest.param({"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "125.1"}, ("temperature", "125.1"), id="above"),
]


@pytest.mark.parametrize("environment, fragments", BAD_CORNERS)
def test_bad_corner_is_refused(monkeypatch, environment, fragments):
    say(f"{environment}: must fail naming {', '.join(fragments)}")
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    status, out, err = margins_command("--op", str(REAL_OP))
    say(f"exit {status}, {err.strip()}")
    assert_refused(status, out, err, *fragments)


@pytest.mark.parametrize("arguments", [("--process", "tt"), ("--temp", "27")], ids=["process-only", "temp-only"])
def test_half_a_corner_on_the_command_line(monkeypatch, arguments):
    say(f"{' '.join(arguments)} alone must fail")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    status, out, err = margins_command("--op", str(REAL_OP), *arguments)
    assert_refused(status, out, err, "--process", "--temp")


# Read each limit from an op taken at that temperature, because a bias from 27 C can fall outside the range
# of the -40 C tables
@pytest.mark.parametrize("temperature, name", [("-40", "op_block_ff_m40.txt"), ("125", "op_block_ss_125.txt")])
def test_temperature_at_the_limits_is_read(monkeypatch, temperature, name):
    say(f"{name} at tt {temperature} C is inside the tables")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    status, out, err = margins_command("--op", str(CASES / name))
    assert status == 0, err
    assert tuple(printed_figures(out)) == FIGURE_NAMES


# Least margin over the halves

UNEQUAL = {
    "op_unequal_p_low.txt": {"headroom_min_mv": "MIN p", "headroom_mld_mv": "MLD n", "headroom_snk_mv": "MSNK p"},
    "op_unequal_n_low.txt": {"headroom_min_mv": "MIN n", "headroom_mld_mv": "MLD p", "headroom_snk_mv": "MSNK n"},
    "op_cmfb_mco_low.txt": {"headroom_cmfb_mv": "MCO"},
    "op_cmfb_mcs_low.txt": {"headroom_cmfb_mv": "MCS"},
}


@pytest.mark.parametrize("name", list(UNEQUAL))
def test_least_half_is_printed(name):
    op = read_case(CASES / name)
    status, out, err = margins_command("--op", str(CASES / name), "--process", "tt", "--temp", "27")
    assert status == 0, err
    printed = printed_figures(out)
    for figure, least in UNEQUAL[name].items():
        halves = half_margins(op, figure, "tt", 27)
        other = next(label for label in halves if label != least)
        say(f"{name}: {figure} printed {printed[figure]:.1f}, {least} {halves[least]:.2f}, "
            f"{other} {halves[other]:.2f} mV")
        assert halves[least] < halves[other] - 10, f"{name} does not put {least} clearly lowest"
        assert abs(printed[figure] - halves[least]) <= PRINT_TOLERANCE_MV


# The tt point read with each sign-off corner's tables, and every other point at its own corner
REAL_CASES = [(REAL_OP.name, "tt", 27), (REAL_OP.name, "ss", 125), (REAL_OP.name, "ff", -40)]
REAL_CASES += [(name, corner, temperature) for name, (corner, temperature) in REAL_OPS.items() if name != REAL_OP.name]


@pytest.mark.parametrize("name, corner, temperature", REAL_CASES)
def test_every_figure_at_the_real_op(name, corner, temperature):
    op = read_case(CASES / name)
    status, out, err = margins_command("--op", str(CASES / name), "--process", corner, "--temp", str(temperature))
    assert status == 0, err
    printed = printed_figures(out)
    assert tuple(printed) == FIGURE_NAMES
    for figure in FIGURE_NAMES:
        expected = min(half_margins(op, figure, corner, temperature).values())
        say(f"{name} at {corner} {temperature} C: {figure} printed {printed[figure]:.1f}, expected {expected:.2f} mV")
        assert abs(printed[figure] - expected) <= PRINT_TOLERANCE_MV


# Sink and CMFB pair margins around 100 mV, and below zero

@pytest.mark.parametrize("name, line", [("op_snk_99mv.txt", "headroom_snk_mv = 99.0"),
                                        ("op_snk_101mv.txt", "headroom_snk_mv = 101.0"),
                                        ("op_cmfb_99mv.txt", "headroom_cmfb_mv = 99.0"),
                                        ("op_cmfb_101mv.txt", "headroom_cmfb_mv = 101.0")])
def test_margin_near_100_mv(name, line):
    say(f"{name}: must print {line!r} and exit 0")
    status, out, err = margins_command("--op", str(CASES / name), "--process", "tt", "--temp", "27")
    assert status == 0, err
    assert line in out.splitlines(), out


def test_negative_sink_margin():
    name = "op_snk_negative.txt"
    status, out, err = margins_command("--op", str(CASES / name), "--process", "tt", "--temp", "27")
    assert status == 0, err
    expected = min(half_margins(read_case(CASES / name), "headroom_snk_mv", "tt", 27).values())
    printed = printed_figures(out)["headroom_snk_mv"]
    say(f"{name}: printed {printed:.1f}, expected {expected:.2f} mV")
    assert printed < 0
    assert abs(printed - expected) <= PRINT_TOLERANCE_MV
    assert "note:" not in out


# Lookup by gate voltage

END_POINTS = [
    pytest.param("nfet_01v8", "tt", 27, 2.0, 0.5, 0.0, id="nfet-grid"),
    pytest.param("nfet_01v8", "ss", 125, 2.0, 0.6191, 0.5517, id="nfet-between"),
    pytest.param("pfet_01v8", "tt", 80, 4.0, 0.6292, 0.0, id="pfet-between"),
]


@pytest.mark.parametrize("device, corner, temperature, l_um, vds, vsb", END_POINTS)
def test_at_vgs_curve_ends(device, corner, temperature, l_um, vds, vsb):
    low, high = tables.gm_id_span(device, corner, temperature, l_um, vds, vsb, w_um=5.0)
    strongest = tables.lookup(device, corner, temperature, l_um, vds, vsb, low, w_um=5.0).vgs
    weakest = tables.lookup(device, corner, temperature, l_um, vds, vsb, high, w_um=5.0).vgs
    say(f"{device} {corner} {temperature} C L {l_um:g} VDS {vds:g} VSB {vsb:g}: "
        f"VGS {weakest:.4f} to {strongest:.4f} V")

    # Accept both ends
    for vgs, gm_id in ((strongest, low), (weakest, high)):
        point = tables.at_vgs(device, corner, temperature, l_um, vds, vsb, vgs, w_um=5.0)
        assert point.vgs == pytest.approx(vgs, abs=1e-9)
        assert point.gm_id == pytest.approx(gm_id, rel=1e-9)

    # Refuse 1 mV past either end
    for vgs in (strongest + 0.001, weakest - 0.001):
        with pytest.raises(tables.TableError, match="vgs"):
            tables.at_vgs(device, corner, temperature, l_um, vds, vsb, vgs, w_um=5.0)


def test_at_vgs_interpolates_in_vds():
    # Take a short device, whose current moves with VDS, because VDSAT alone hardly does
    l_um, vgs, vds = 0.15, 0.8, 0.6
    point = tables.at_vgs("nfet_01v8", "tt", 27, l_um, vds, 0.0, vgs, w_um=5.0)
    at_below = tables.at_vgs("nfet_01v8", "tt", 27, l_um, 0.5, 0.0, vgs, w_um=5.0)
    at_above = tables.at_vgs("nfet_01v8", "tt", 27, l_um, 0.9, 0.0, vgs, w_um=5.0)

    # Blend the 0.5 V and 0.9 V curves by hand at the gm/ID found
    table = tables.table("nfet_01v8", "tt", 27, 5.0)
    weight = (vds - 0.5) / (0.9 - 0.5)
    below = table.curve_point((l_um, 0.5, 0.0), point.gm_id)
    above = table.curve_point((l_um, 0.9, 0.0), point.gm_id)
    blended_vgs = (1 - weight) * below["vgs"] + weight * above["vgs"]
    blended_vdsat = (1 - weight) * below["vdsat"] + weight * above["vdsat"]
    blended_id_w = below["id_w"] ** (1 - weight) * above["id_w"] ** weight
    say(f"L {l_um} um, VGS {vgs} V, VDS {vds} V: VDSAT {point.vdsat:.5f} V (by hand {blended_vdsat:.5f}), "
        f"ID/W {point.id_w:.4e} A/um (by hand {blended_id_w:.4e}); at 0.5 V {at_below.vdsat:.5f} V "
        f"{at_below.id_w:.4e} A/um, at 0.9 V {at_above.vdsat:.5f} V {at_above.id_w:.4e} A/um")
    assert point.vgs == pytest.approx(vgs, abs=1e-6)
    assert blended_vgs == pytest.approx(vgs, abs=1e-6)
    assert point.vdsat == pytest.approx(blended_vdsat, rel=1e-6)
    assert point.id_w == pytest.approx(blended_id_w, rel=1e-6)
    for name in ("vdsat", "id_w", "gm_id"):
        low, high = sorted((getattr(at_below, name), getattr(at_above, name)))
        assert low < getattr(point, name) < high, f"{name} is not between the 0.5 V and 0.9 V readings"


def test_vds_below_the_axis_is_read_at_its_edge():
    name = "op_snk_below_axis.txt"
    status, out, err = margins_command("--op", str(CASES / name), "--process", "tt", "--temp", "27")
    assert status == 0, err
    notes = [line for line in out.splitlines() if line.startswith("note:")]
    say(f"{name}: {notes}")
    assert any("MSNK p VDS 0.150 V" in note and "0.2 V" in note for note in notes), out
    op = read_case(CASES / name)
    vgs = op["v(xdut.cmfb)"]
    sink_w, sink_l = sizes()["sink"]
    edge = tables.at_vgs("nfet_01v8", "tt", 27, sink_l, 0.2, 0.0, vgs, w_um=sink_w).vdsat
    expected = 1000 * (op["v(outp)"] - edge)
    printed = printed_figures(out)["headroom_snk_mv"]
    say(f"{name}: printed {printed:.1f}, VDS 0.150 V less VDSAT {edge:.4f} V at 0.2 V is {expected:.2f} mV")
    assert abs(printed - expected) <= PRINT_TOLERANCE_MV


# Second opinion: one device in ngspice at the op point's terminal voltages

# MSNK and MCO at their bias in op_block_ss_125.txt
SECOND_OPINION = [
    pytest.param("MIN", "nfet_01v8", 2.0, 5.0, "tt", 27, 0.7483, 0.6191, 0.5517, id="min-tt"),
    pytest.param("MLD", "pfet_01v8", 4.0, 7.0, "tt", 27, 1.2175, 0.6292, 0.0, id="mld-tt"),
    pytest.param("MSNK", "nfet_01v8", 1.0, 7.0, "ss", 125, 0.6611, 0.5848, 0.0, id="msnk-ss"),
    pytest.param("MCO", "pfet_01v8_lvt", 1.0, 5.0, "ss", 125, 0.5667, 0.5621, 0.0, id="mco-ss"),
]


def device_deck(device: str, l_um: float, w_um: float, corner: str, temperature: int,
                vgs: float, vds: float, vsb: float) -> str:
    if device.startswith("pfet"):
        source = body = SUPPLY_V
        gate, drain = SUPPLY_V - vgs, SUPPLY_V - vds
    else:
        source, body = vsb, 0.0
        gate, drain = vsb + vgs, vsb + vds
    names = " ".join(spice.device_param("xm1", device, name) for name in ("vdsat", "id"))
    return "\n".join([
        f"* VDSAT of {device} W {w_um:g} um L {l_um:g} um at {corner} {temperature} C",
        spice.library_line(corner),
        f".temp {temperature}",
        ".option seed=1",
        f"vd d 0 {drain:.4f}",
        f"vg g 0 {gate:.4f}",
        f"vs s 0 {source:.4f}",
        f"vb b 0 {body:.4f}",
        f"xm1 d g s b {spice.MODEL_NAMES[device]} w={w_um:g} l={l_um:g} nf=1",
        ".control",
        "set num_threads=1",
        "op",
        f"print {names}",
        ".endc",
        ".end",
        "",
    ])


@pytest.mark.parametrize("label, device, l_um, w_um, corner, temperature, vgs, vds, vsb", SECOND_OPINION)
def test_vdsat_against_ngspice(tmp_path, label, device, l_um, w_um, corner, temperature, vgs, vds, vsb):
    say(f"{label}: {device} W {w_um:g} L {l_um:g} um at {corner} {temperature} C, "
        f"VGS {vgs} V, VDS {vds} V, VSB {vsb} V")
    deck = device_deck(device, l_um, w_um, corner, temperature, vgs, vds, vsb)
    found = spice.values(spice.run(spice.Job(f"vdsat_{label.lower()}", tmp_path, deck)))
    key = spice.device_param("xm1", device, "vdsat").lower()
    assert key in found, f"ngspice printed no {key}"
    assert abs(found[spice.device_param("xm1", device, "id").lower()]) > 0
    direct = abs(found[key])
    table = tables.at_vgs(device, corner, temperature, l_um, vds, vsb, vgs, w_um=w_um).vdsat
    say(f"{label}: VDSAT table {table:.4f} V, ngspice {direct:.4f} V, difference "
        f"{(table - direct) * 1e3:+.1f} mV ({100 * (table / direct - 1):+.1f} %)")
    assert abs(table / direct - 1) <= VDSAT_TOLERANCE


# Bench and script agree

def test_op_bench_writes_every_net_the_script_reads():
    deck = (ROOT / "benches" / "op.sp").read_text()
    written = [line.split()[2:] for line in deck.splitlines() if line.startswith("wrdata op.txt")]
    assert len(written) == 1, "the op bench must write op.txt once"
    missing = [net for net in margins.columns() if net not in written[0]]
    say(f"op.txt holds {len(written[0])} nets; the script reads {len(margins.columns())}")
    assert missing == []
