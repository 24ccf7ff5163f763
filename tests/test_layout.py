# Pair layout tests

import dataclasses
from pathlib import Path

import klayout.db as kdb
import pytest

from davga_sizer import record
from davga_sizer.layout import rules
from davga_sizer.layout.pair import Placement, build_pair, write_pair
from davga_sizer.layout.primitives import Box, Canvas, LayoutError, cut_positions, mos_unit
from davga_sizer.layout.probe import PROBE_FINGERS, PROBE_NAME, build_probe, probe_subckt
from davga_sizer.record import PAIR_PORTS

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_DESIGN = ROOT / "designs" / "vga_pair.toml"

DIFF = (65, 20)
TAP = (65, 44)
LABEL_DRAWING = {(68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20)}

# Legal designs other than the default, each drawing something the default does not
OTHER_DESIGNS = {
    "default": {},
    "four rows": dict(rows=4),
    "short fingers, two dummies": dict(l_um=0.5, fingers=16, w_um=40.0, dummies=2),
    "finger width an odd multiple of 5 nm": dict(w_um=200.02, fingers=4),
}


def say(message: str) -> None:
    print(f"layout: {message}")


def design_with(**changes) -> record.VgaDesign:
    design = record.load(DEFAULT_DESIGN)
    return dataclasses.replace(design, pair=dataclasses.replace(design.pair, **changes))


def written_layout(tmp_path: Path, **changes) -> tuple[kdb.Layout, kdb.Cell]:
    path = tmp_path / "pair.gds"
    write_pair(design_with(**changes), str(path))
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def shapes_on(layout: kdb.Layout, cell: kdb.Cell, key: tuple[int, int]) -> list[kdb.Shape]:
    index = layout.find_layer(*key)
    return [] if index is None else list(cell.shapes(index).each())


def centroid_offset(placement: Placement) -> float:
    (ax, ay), (bx, by) = placement.centroid("A"), placement.centroid("B")
    return max(abs(ax - bx), abs(ay - by))


def gate_area(boxes: list[Box]) -> int:
    return sum(box.width * box.height for box in boxes)


# Manufacturing grid of the written GDS
@pytest.mark.parametrize("title", OTHER_DESIGNS)
def test_written_gds_on_grid(title, tmp_path):
    say(f"every shape and label of the written GDS lies on the 5 nm grid ({title})")
    layout, top = written_layout(tmp_path, **OTHER_DESIGNS[title])
    assert layout.dbu == pytest.approx(0.001)
    off_grid = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                points = [shape.text.trans.disp]
            else:
                points = list(shape.polygon.each_point_hull())
            off_grid += [(layout.get_info(index).to_s(), str(shape))
                         for point in points if point.x % rules.GRID or point.y % rules.GRID]
    assert not off_grid, off_grid[:5]


def test_odd_length_builds():
    say("l_um = 2.005, accepted by the record, gives a pair cell")
    build_pair(design_with(l_um=2.005))


# Common centroid of the real placement
@pytest.mark.parametrize("title", OTHER_DESIGNS)
def test_halves_share_centroid(title):
    say(f"both halves have the same gate centroid and gate area ({title})")
    _, placement = build_pair(design_with(**OTHER_DESIGNS[title]))
    (ax, ay), (bx, by) = placement.centroid("A"), placement.centroid("B")
    assert ax == pytest.approx(bx, abs=1) and ay == pytest.approx(by, abs=1)
    assert gate_area(placement.gates["A"]) == gate_area(placement.gates["B"]) > 0


def test_centroid_offset_zero_for_real_placement():
    say("centroid_offset is under 1 nm for the default placement")
    _, placement = build_pair(design_with())
    assert centroid_offset(placement) < 1


def test_slot_given_away_detected():
    say("giving the top-left A slot to half B is reported as a centroid offset")
    _, placement = build_pair(design_with())
    top = max(box.y1 for box in placement.gates["A"] + placement.gates["B"])
    first_b = min(box.x1 for box in placement.gates["B"] if box.y1 == top)
    moved = [box for box in placement.gates["A"] if box.y1 == top and box.x1 < first_b]
    assert len(moved) == design_with().pair.slot_fingers
    changed = Placement(gates={"A": [box for box in placement.gates["A"] if box not in moved],
                               "B": placement.gates["B"] + moved})
    assert centroid_offset(changed) > 100


@pytest.mark.parametrize("a_box, b_box", [
    (Box(0, 0, 10, 10), Box(20, 60, 30, 70)),
    (Box(0, 0, 10, 10), Box(60, 20, 70, 30)),
], ids=["y worse", "x worse"])
def test_centroid_offset_worst_axis(a_box, b_box):
    say(f"centroid_offset reports the larger of the x and y offsets ({a_box} against {b_box})")
    placement = Placement(gates={"A": [a_box], "B": [b_box]})
    assert centroid_offset(placement) == pytest.approx(60)


# Pin labels
@pytest.mark.parametrize("port", PAIR_PORTS)
def test_port_label_on_its_metal(port, tmp_path):
    say(f"port {port} has exactly one label, lying on a shape of its own metal")
    layout, top = written_layout(tmp_path)
    found = [(label_layer, shape.text.trans.disp)
             for label_layer in LABEL_DRAWING
             for shape in shapes_on(layout, top, label_layer)
             if shape.text.string == port]
    assert len(found) == 1, found
    label_layer, position = found[0]
    drawn = shapes_on(layout, top, LABEL_DRAWING[label_layer])
    assert any(shape.polygon.inside(position) for shape in drawn)


def test_pin_label_on_grid():
    say("Canvas.pin puts the label of a 305 x 1005 nm box on the grid, inside the box")
    canvas = Canvas("probe")
    canvas.pin("met3", Box(0, 0, 305, 1005), "probe")
    (label,) = canvas.cell.shapes(canvas.layer(rules.LABELS["met3"])).each()
    position = label.text.trans.disp
    assert position.x % rules.GRID == 0 and position.y % rules.GRID == 0
    assert 0 <= position.x < 305 and 0 <= position.y < 1005


# Guard ring
def test_guard_ring_round_diffusion(tmp_path):
    say("with guard_ring true the tap shapes lie beyond every side of the diffusion")
    layout, top = written_layout(tmp_path)
    diff = kdb.Region(top.shapes(layout.find_layer(*DIFF))).bbox()
    taps = [shape.bbox() for shape in shapes_on(layout, top, TAP)]
    assert any(tap.bottom >= diff.top and tap.left <= diff.left and tap.right >= diff.right for tap in taps)
    assert any(tap.top <= diff.bottom and tap.left <= diff.left and tap.right >= diff.right for tap in taps)
    assert any(tap.right <= diff.left and tap.bottom <= diff.bottom and tap.top >= diff.top for tap in taps)
    assert any(tap.left >= diff.right and tap.bottom <= diff.bottom and tap.top >= diff.top for tap in taps)


# Refusals of the primitives
def test_short_length_refused():
    say("mos_unit refuses L = 375 nm, too short for a gate contact between the strips")
    with pytest.raises(LayoutError, match="gate contact"):
        mos_unit(Canvas("probe"), 0, 0, 2, 1000, 375)


def test_shortest_length_drawn():
    say("mos_unit draws L = 380 nm, the shortest with room for the gate contact")
    unit = mos_unit(Canvas("probe"), 0, 0, 2, 1000, 380)
    assert len(unit.gates) == 2


def test_off_grid_rect_refused():
    say("Canvas.rect refuses a box with an edge off the grid")
    canvas = Canvas("probe")
    with pytest.raises(LayoutError, match="grid"):
        canvas.rect("met1", Box(0, 0, 102, 200))
    assert canvas.cell.bbox().empty()


@pytest.mark.parametrize("box", [Box(0, 0, 0, 100), Box(0, 100, 100, 100), Box(100, 0, 0, 100)],
                         ids=["zero width", "zero height", "inverted"])
def test_empty_rect_refused(box):
    say(f"Canvas.rect refuses the empty box {box}")
    canvas = Canvas("probe")
    with pytest.raises(LayoutError, match="empty"):
        canvas.rect("met1", box)
    assert canvas.cell.bbox().empty()


# Contact placement
def test_one_cut_exact_room():
    say("a room exactly one licon wide holds one cut at its low edge")
    assert cut_positions(100, 270, rules.LICON, rules.LICON_SPACE) == [100]


def test_one_cut_short_room():
    say("a room 1 nm narrower than a licon holds no cut")
    assert cut_positions(100, 269, rules.LICON, rules.LICON_SPACE) == []


def test_two_cuts_centred():
    say("a room for two licons with 20 nm to spare holds two cuts, centred")
    low, high = 100, 100 + 2 * rules.LICON + rules.LICON_SPACE + 20
    cuts = cut_positions(low, high, rules.LICON, rules.LICON_SPACE)
    assert cuts == [110, 110 + rules.LICON + rules.LICON_SPACE]
    assert cuts[0] - low == high - (cuts[-1] + rules.LICON)


# PMOS primitive probe
def test_probe_netlist_ports_and_devices():
    say("the PMOS probe subcircuit has ports d g s vdd and one pfet_01v8_lvt line a finger")
    text = probe_subckt()
    lines = text.splitlines()
    assert lines[1] == f".subckt {PROBE_NAME} d g s vdd"
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == PROBE_FINGERS
    assert all(line.split()[1:6] == ["d", "g", "s", "vdd", "sky130_fd_pr__pfet_01v8_lvt"] for line in devices)


def test_probe_on_grid_in_nwell(tmp_path):
    say("every probe shape lies on the grid and the n-well covers all diffusion")
    path = tmp_path / "probe.gds"
    build_probe().write(str(path))
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            box = shape.bbox()
            assert all(value % rules.GRID == 0 for value in (box.left, box.bottom, box.right, box.top))
    well = kdb.Region(top.shapes(layout.find_layer(64, 20)))
    diff = kdb.Region(top.shapes(layout.find_layer(65, 20)))
    assert (diff - well).is_empty()
    assert (diff - well.sized(-rules.NWELL_ENCLOSE_PDIFF)).is_empty()


def test_centroid_by_hand():
    say("the default pair's centroid is x = 58.32 um, as worked out by hand from the slot positions")
    # Three verticals of 0.9 um, a 0.6 um gap, a 2.96 um dummy and a 0.6 um gap put slot 0 at 6.86 um.
    # Slots are 25.28 um wide (10 fingers of 2.48 um plus 0.48 um) with 0.6 um between them.
    slot_centres = [6860 + index * (25280 + 600) + 12640 for index in range(4)]
    assert slot_centres == [19500, 45380, 71260, 97140]
    _, placement = build_pair(record.load(DEFAULT_DESIGN))
    for half in "AB":
        assert placement.centroid(half)[0] == pytest.approx(sum(slot_centres) / 4, abs=0.5)
