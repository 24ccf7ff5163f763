# Gain-change figures of make gainstep

import shutil
from pathlib import Path

import pytest

from davga_sizer import cli, gainstep, record
from davga_sizer.gainstep import GainstepError

ROOT = Path(__file__).resolve().parents[1]
RUNS = Path(__file__).resolve().parent / "cases" / "gainstep_runs"
DESIGN = ROOT / "designs" / "vga.toml"


def say(message: str) -> None:
    print(f"gainstep figures: {message}", flush=True)


@pytest.fixture(scope="module")
def design() -> record.VgaDesign:
    return record.load(DESIGN)


# The cases hold each post.log as post.txt, because the repository ignores log files
@pytest.fixture
def runs(tmp_path: Path) -> Path:
    root = tmp_path / "runs"
    shutil.copytree(RUNS / "complete", root)
    for path in root.rglob("post.txt"):
        path.rename(path.with_name("post.log"))
    return root


def post_log(root: Path, label: str) -> Path:
    return gainstep.run_folder(root, label) / "post.log"


# Collection from the run folders

def test_complete_set_is_read(runs: Path) -> None:
    say("a complete set of four corners gives six figures each")
    rows = gainstep.collect(runs)
    assert len(rows) == 4 * 6
    found = {(row.corner, row.figure): row for row in rows}
    assert found[("ss_cold", "gainstep_up_settle_ns")].value == 54.0
    assert found[("ss_cold", "gainstep_up_settle_ns")].temp_c == -40.0
    assert found[("ss_cold", "gainstep_up_settle_ns")].process == "ss"
    assert found[("ff_cold", "gainstep_down_cm_mv")].vdd == 1.98
    assert found[("tt", "gainstep_up_error_mv")].unit == "mV"
    assert gainstep.signoff_version(runs) == "1.6c"


@pytest.mark.parametrize("label, case, words", [
    ("ss_hot", "post_missing_figure.txt", "holds no gainstep_down_cm_mv"),
    ("ff_cold", "post_garbled_number.txt", "gainstep_up_error_mv: '33.6.40' is not a number"),
    ("tt", "post_unsettled.txt", "the up window did not settle"),
])
def test_bad_post_log_fails(runs: Path, label: str, case: str, words: str) -> None:
    say(f"{case} at {label} must fail naming the corner")
    shutil.copy(RUNS / case, post_log(runs, label))
    with pytest.raises(GainstepError) as failure:
        gainstep.collect(runs)
    say(f"  {failure.value}")
    assert str(failure.value).startswith(f"{label}: ")
    assert words in str(failure.value)


def test_missing_post_log_fails(runs: Path) -> None:
    say("a corner without post.log must fail naming the corner")
    post_log(runs, "ss_cold").unlink()
    with pytest.raises(GainstepError, match=r"^ss_cold: .*post.log is missing"):
        gainstep.collect(runs)


def test_missing_run_folder_fails(runs: Path) -> None:
    say("a corner without a run folder must fail naming the corner")
    shutil.rmtree(runs / "ff_cold")
    with pytest.raises(GainstepError, match=r"^ff_cold: .* is missing"):
        gainstep.collect(runs)


def test_garbled_run_title_fails(runs: Path) -> None:
    say("a run.sp whose first line names no corner must fail")
    path = gainstep.run_folder(runs, "tt") / "run.sp"
    path.write_text("* gain change\n.end\n")
    with pytest.raises(GainstepError, match=r"^tt: .*does not begin with"):
        gainstep.collect(runs)


def test_stray_line_fails(runs: Path) -> None:
    say("a line that is no figure must fail rather than be skipped")
    path = post_log(runs, "ss_hot")
    path.write_text(path.read_text() + "gainstep_up_error_mv 44.5\n")
    with pytest.raises(GainstepError, match=r"^ss_hot: .*is not a figure line"):
        gainstep.collect(runs)


def test_missing_version_fails(runs: Path) -> None:
    say("runs without the signoff version must fail")
    (runs / gainstep.VERSION_FILE).unlink()
    with pytest.raises(GainstepError, match="signoff_version.txt is missing"):
        gainstep.signoff_version(runs)


# Figures file and its table

def test_write_then_read(runs: Path, tmp_path: Path, design: record.VgaDesign) -> None:
    say("written rows read back equal, with the run and the fingerprint")
    rows = gainstep.collect(runs)
    path = tmp_path / "gainstep_vga.csv"
    gainstep.write(path, rows, design, "2000-01-01", "1.6c")
    found = gainstep.read(path)
    assert found.rows == rows
    assert found.fingerprint == gainstep.fingerprint(design)
    assert "signoff 1.6c" in found.run and "2000-01-01" in found.run
    assert "davga-sizer gainstep-figures" in path.read_text().splitlines()[1]


def test_table_carries_every_corner(runs: Path, tmp_path: Path, design: record.VgaDesign) -> None:
    say("the table has one row per corner with its numbers")
    path = tmp_path / "gainstep_vga.csv"
    gainstep.write(path, gainstep.collect(runs), design, "2000-01-01", "1.6c")
    lines = gainstep.report_lines(path, design)
    assert lines[:2] == ["Gain change while running", "-------------------------"]
    text = "\n".join(lines)
    for corner, values in (("tt", ("41.0", "38.12", "17.40", "22.0", "38.13", "16.25")),
                           ("ss_hot", ("63.0", "44.51", "24.88", "35.0", "44.50", "23.02")),
                           ("ff_cold", ("29.0", "33.64", "12.91", "16.0", "33.66", "11.73")),
                           ("ss_cold", ("54.0", "40.23", "21.38", "28.0", "40.23", "20.31"))):
        start = next(index for index, line in enumerate(lines) if line.startswith(f"   * - {corner} ("))
        assert [line.removeprefix("     - ") for line in lines[start + 1:start + 7]] == list(values), corner
    assert "ss_cold (ss, 1.62 V, -40 °C)" in text


def test_other_fingerprint_fails(runs: Path, tmp_path: Path, design: record.VgaDesign) -> None:
    say("figures of another netlist must fail and ask for make gainstep")
    path = tmp_path / "gainstep_vga.csv"
    gainstep.write(path, gainstep.collect(runs), design, "2000-01-01", "1.6c")
    lines = path.read_text().splitlines()
    lines[1] = gainstep.FINGERPRINT + "0" * 64
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(GainstepError, match="run make gainstep"):
        gainstep.report_lines(path, design)


@pytest.mark.parametrize("change, words", [
    (lambda lines: lines[:2] + ["corner,process,vdd,temp_c,value,figure,unit"] + lines[3:], "the header"),
    (lambda lines: lines[:-1], "no gainstep_down_cm_mv at ss_cold"),
    (lambda lines: lines + [lines[-1]], "given twice"),
    (lambda lines: lines[:3] + [lines[3].replace(",41.0,", ",fast,")] + lines[4:], "is not a number"),
    (lambda lines: lines[1:], "first two lines"),
])
def test_garbled_file_fails(runs: Path, tmp_path: Path, design: record.VgaDesign, change, words: str) -> None:
    path = tmp_path / "gainstep_vga.csv"
    gainstep.write(path, gainstep.collect(runs), design, "2000-01-01", "1.6c")
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    say(f"a garbled file must fail with {words!r}")
    with pytest.raises(GainstepError, match=words):
        gainstep.report_lines(path, design)


def test_missing_file_fails(tmp_path: Path, design: record.VgaDesign) -> None:
    say("a missing figures file must fail and ask for make gainstep")
    with pytest.raises(GainstepError, match="run make gainstep"):
        gainstep.report_lines(tmp_path / "gainstep_vga.csv", design)


def test_command_writes_the_file(runs: Path, tmp_path: Path, design: record.VgaDesign) -> None:
    say("davga-sizer gainstep-figures writes the file, and refuses an incomplete set")
    out = tmp_path / "gainstep_vga.csv"
    assert cli.main(["gainstep-figures", str(DESIGN), "--from", str(runs), "-o", str(out)]) == 0
    assert len(gainstep.read(out).rows) == 24
    out.unlink()
    post_log(runs, "tt").unlink()
    assert cli.main(["gainstep-figures", str(DESIGN), "--from", str(runs), "-o", str(out)]) == 2
    assert not out.exists()
