# Design record tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

from davga_sizer import cli, kit, record
from davga_sizer.record import PairDesign, RecordError, VgaDesign

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
DEFAULT_DESIGN = ROOT / "designs" / "vga_pair.toml"

PAIR_FIELDS = dict(w_um=200.0, l_um=2.0, fingers=40, rows=2, dummies=1, guard_ring=True)
PAIR_REQUIRED = ("w_um", "l_um", "fingers", "rows", "dummies", "guard_ring")


def say(message: str) -> None:
    print(f"record: {message}")


def pair_table(**changes) -> dict:
    return {**PAIR_FIELDS, **changes}


def design_table(**pair_changes) -> dict:
    return {"name": "vga_pair", "kit": "sky130A",
            "ports": ["inp", "inn", "dp", "dn", "sp", "sn", "vss"],
            "pair": pair_table(**pair_changes)}


def refused_field(**changes) -> str:
    with pytest.raises(RecordError) as error:
        PairDesign(**pair_table(**changes))
    return str(error.value)


def load_then_save(source: Path, target: Path) -> None:
    record.save(record.load(source), target)


# Size limits, just past, at and just inside each one
LIMIT_CASES = [
    ("l_um under minimum", dict(l_um=0.145), "l_um"),
    ("l_um over maximum", dict(l_um=20.005), "l_um"),
    ("finger width under minimum", dict(w_um=1.66, fingers=4), "w_um"),
    ("finger width over the kit's maximum", dict(w_um=400.02, fingers=4), "w_um"),
    ("finger width one step past the tap reach", dict(w_um=49.0, fingers=4), "w_um"),
]
INSIDE_CASES = [
    ("l_um at minimum", dict(l_um=0.15)),
    ("l_um just over minimum", dict(l_um=0.155)),
    ("l_um at maximum", dict(l_um=20.0)),
    ("l_um just under maximum", dict(l_um=19.995)),
    ("finger width at minimum", dict(w_um=1.68, fingers=4)),
    ("finger width just over minimum", dict(w_um=1.70, fingers=4)),
    ("finger width at the tap reach", dict(w_um=48.98, fingers=4)),
    ("finger width just under the tap reach", dict(w_um=48.96, fingers=4)),
]


@pytest.mark.parametrize("title, changes, field_name", LIMIT_CASES, ids=[case[0] for case in LIMIT_CASES])
def test_limit_refused(title, changes, field_name):
    say(f"{title} {changes} is refused naming {field_name}")
    assert refused_field(**changes).startswith(f"{field_name}:")


@pytest.mark.parametrize("title, changes", INSIDE_CASES, ids=[case[0] for case in INSIDE_CASES])
def test_limit_accepted(title, changes):
    say(f"{title} {changes} is accepted")
    pair = PairDesign(**pair_table(**changes))
    assert pair.finger_w_um * pair.fingers == pytest.approx(pair.w_um)


# Grid and common-centroid arrangement
ARRANGEMENT_CASES = [
    ("width off the 5 nm grid", dict(w_um=200.002), "w_um"),
    ("length off the 5 nm grid", dict(l_um=2.001), "l_um"),
    ("fingers leave a finger width off the grid", dict(w_um=10.01, fingers=4), "fingers"),
    ("fingers do not divide the width", dict(fingers=48), "fingers"),
    ("odd row count", dict(rows=3, fingers=12, w_um=60.0), "rows"),
    ("one row", dict(rows=1, fingers=4, w_um=20.0), "rows"),
    ("no rows", dict(rows=0), "rows"),
    ("fingers not a multiple of 2*rows", dict(fingers=42, w_um=210.0), "fingers"),
    ("zero fingers", dict(fingers=0), "fingers"),
    ("zero dummies", dict(dummies=0), "dummies"),
]


@pytest.mark.parametrize("title, changes, field_name", ARRANGEMENT_CASES,
                         ids=[case[0] for case in ARRANGEMENT_CASES])
def test_arrangement_refused(title, changes, field_name):
    say(f"{title} {changes} is refused naming {field_name}")
    assert refused_field(**changes).startswith(f"{field_name}:")


# Wrong value types
TYPE_CASES = [
    ("bool for fingers", dict(fingers=True), "fingers"),
    ("bool for rows", dict(rows=True), "rows"),
    ("bool for dummies", dict(dummies=True), "dummies"),
    ("float for fingers", dict(fingers=40.0), "fingers"),
    ("string for w_um", dict(w_um="200.0"), "w_um"),
    ("string for l_um", dict(l_um="2.0"), "l_um"),
    ("bool for w_um", dict(w_um=True), "w_um"),
    ("nan for l_um", dict(l_um=float("nan")), "l_um"),
    ("string for guard_ring", dict(guard_ring="yes"), "guard_ring"),
    ("no guard ring", dict(guard_ring=False), "guard_ring"),
]


@pytest.mark.parametrize("title, changes, field_name", TYPE_CASES, ids=[case[0] for case in TYPE_CASES])
def test_wrong_type_refused(title, changes, field_name):
    say(f"{title} is refused naming pair.{field_name}")
    with pytest.raises(RecordError) as error:
        record.from_dict(design_table(**changes))
    assert str(error.value).startswith(f"pair.{field_name}:")


# Missing fields
@pytest.mark.parametrize("field_name", PAIR_REQUIRED)
def test_missing_pair_field_refused(field_name):
    say(f"a pair table without {field_name} is refused naming it")
    data = design_table()
    del data["pair"][field_name]
    with pytest.raises(RecordError) as error:
        record.from_dict(data)
    assert str(error.value) == f"pair.{field_name}: missing field"


@pytest.mark.parametrize("field_name", ("pair", "name", "kit"))
def test_missing_top_field_refused(field_name):
    say(f"a record without {field_name} is refused naming it")
    data = design_table()
    del data[field_name]
    with pytest.raises(RecordError) as error:
        record.from_dict(data)
    assert str(error.value) == f"design.{field_name}: missing field"


def test_unknown_field_refused():
    say("an unknown pair field is refused naming it")
    with pytest.raises(RecordError, match=r"^pair\.width: unknown field"):
        record.from_dict(design_table(width=200.0))


def test_wrong_port_order_refused():
    say("a port list in another order is refused naming ports")
    data = design_table()
    data["ports"] = ["inn", "inp", "dp", "dn", "sp", "sn", "vss"]
    with pytest.raises(RecordError, match=r"^design\.ports:"):
        record.from_dict(data)


# Cases found by probing the record
def test_unknown_device_refused():
    say("an unknown device name is refused as a RecordError naming pair.device")
    with pytest.raises(RecordError, match=r"^pair\.device:"):
        record.from_dict(design_table(device="nofet"))


@pytest.mark.parametrize("device", ["pfet_01v8", "pfet_01v8_lvt"])
def test_pair_of_pmos_refused(device):
    say(f"a pair of {device} is refused naming pair.device, because the pair cell draws nfet_01v8 only")
    with pytest.raises(RecordError, match=r"^pair\.device:.*nfet_01v8"):
        record.from_dict(design_table(device=device))


def test_tap_reach_refusal_names_distance():
    say("a 12.25 um finger is refused with its distance of 15.005 um from a tap contact's centre")
    message = refused_field(w_um=49.0, fingers=4)
    assert "15.005 um" in message and "15 um" in message


def test_record_loads_without_layout():
    say("a fresh interpreter imports the record, refuses a 12.25 um finger and loads no layout module")
    script = (
        "import sys\n"
        "from davga_sizer import record\n"
        "try:\n"
        "    record.Fet('nfet_01v8', 12.25, 1.0, 2)\n"
        "except record.RecordError as error:\n"
        "    print('refused:', error)\n"
        "print('layout modules:', sorted(name for name in sys.modules if name.startswith('davga_sizer.layout')))\n"
    )
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True)
    print(result.stdout.strip())
    assert "refused: w_um:" in result.stdout
    assert "layout modules: []" in result.stdout


def test_port_type_refused():
    say("ports given as numbers are refused as a RecordError naming ports")
    data = design_table()
    data["ports"] = [1, 2, 3, 4, 5, 6, 7]
    with pytest.raises(RecordError, match=r"^design\.ports:"):
        record.from_dict(data)


def test_length_past_model_bins_refused():
    say("l_um = 50, outside every nfet_01v8 model bin of the kit, is refused")
    assert refused_field(l_um=50.0).startswith("l_um:")


# TOML round trip
def test_round_trip_equal():
    say("the default design survives dumps and loads unchanged")
    design = record.load(DEFAULT_DESIGN)
    assert record.loads(record.dumps(design)) == design


def test_default_file_matches_dumps():
    say("dumps of the default design reproduces its file text")
    assert record.dumps(record.load(DEFAULT_DESIGN)) == DEFAULT_DESIGN.read_text()


def test_round_trip_other_sizes():
    say("a record with other sizes and the default device left out round-trips")
    design = VgaDesign("pair_small", "sky130A", PairDesign(w_um=1.68, l_um=0.15, fingers=4, rows=2,
                                                           dummies=2, guard_ring=True))
    assert record.loads(record.dumps(design)) == design


def test_save_loads_back(tmp_path):
    say("save writes a file that loads back equal")
    design = record.load(DEFAULT_DESIGN)
    target = tmp_path / "saved.toml"
    record.save(design, target)
    assert record.load(target) == design


@pytest.mark.parametrize("case", ("garbled.toml", "incomplete.toml", "nokit.toml"))
def test_bad_file_writes_nothing(case, tmp_path):
    say(f"{case} is refused and a load-then-save run leaves no output")
    target = tmp_path / "out.toml"
    with pytest.raises(RecordError):
        load_then_save(CASES / case, target)
    assert not target.exists()


def test_incomplete_file_names_field():
    say("the incomplete file is refused naming pair.l_um")
    with pytest.raises(RecordError, match=r"pair\.l_um: missing field"):
        record.load(CASES / "incomplete.toml")


def test_not_utf8_file_refused(tmp_path):
    say("a file with bytes that are not UTF-8 is refused and nothing is written")
    target = tmp_path / "out.toml"
    with pytest.raises(RecordError):
        load_then_save(CASES / "not_utf8.toml", target)
    assert not target.exists()


def test_missing_file_refused(tmp_path):
    say("a file that does not exist is refused")
    with pytest.raises(RecordError):
        record.load(tmp_path / "absent.toml")


# Process kit
def test_unknown_kit_refused():
    say("kit nokit in the record is refused naming kit")
    data = design_table()
    data["kit"] = "nokit"
    with pytest.raises(RecordError, match=r"^design\.kit:"):
        record.from_dict(data)


def test_unknown_kit_file_names_field():
    say("kit nokit in a file is refused naming kit")
    with pytest.raises(RecordError, match=r"design\.kit:"):
        record.load(CASES / "nokit.toml")


def test_kit_root_unknown():
    say("kit_root of nokit raises KitError")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root("nokit")


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set, so no kit can be found")
def test_spice_library_found():
    say("spice_library finds the combined library of sky130A")
    library = kit.spice_library("sky130A")
    assert library.is_file()
    assert library.name == "sky130.lib.spice"
    assert library.parent.name == "combined"


def test_saved_designs_named_after_their_files():
    say("every record under designs/ loads, and its cell name is its file name, as the Makefile assumes")
    paths = sorted((ROOT / "designs").glob("*.toml"))
    assert paths
    for path in paths:
        assert record.load(path).name == path.stem, path


# Record command
def test_record_command_writes_default(tmp_path):
    say("davga-sizer record with the Makefile's sizes writes designs/vga_pair.toml byte for byte")
    target = tmp_path / "vga_pair.toml"
    status = cli.main(["record", "vga_pair", "--w-um", "200", "--l-um", "2", "--fingers", "40",
                       "--rows", "2", "-o", str(target)])
    assert status == 0
    assert target.read_bytes() == DEFAULT_DESIGN.read_bytes()
    assert target.read_text().splitlines()[0] == "# VGA design record, written by davga-sizer record (make records)"


@pytest.mark.parametrize("arguments, field_name", [
    (["--w-um", "200", "--l-um", "0.145", "--fingers", "40", "--rows", "2"], "l_um"),
    (["--w-um", "49", "--l-um", "2", "--fingers", "4", "--rows", "2"], "w_um"),
    (["--w-um", "200", "--l-um", "2", "--fingers", "40", "--rows", "3"], "rows"),
], ids=["short", "wide finger", "odd rows"])
def test_record_command_refuses(arguments, field_name, tmp_path, capsys):
    say(f"davga-sizer record {' '.join(arguments)} exits 2 naming {field_name} and writes nothing")
    target = tmp_path / "out.toml"
    assert cli.main(["record", "vga_pair", *arguments, "-o", str(target)]) == 2
    assert f"pair.{field_name}:" in capsys.readouterr().err
    assert not target.exists()
