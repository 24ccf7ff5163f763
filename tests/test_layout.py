# Pair layout tests

import dataclasses
from pathlib import Path

import klayout.db as kdb
import pytest

from davga_sizer import kit, record, taps
from davga_sizer.layout import rules
from davga_sizer.layout.pair import Placement, _track_orders, build_pair, write_pair
from davga_sizer.layout.primitives import Box, Canvas, LayoutError, cut_positions, mos_unit, wire_to_tracks
from davga_sizer.layout.probe import PROBES, Probe, build_probe, probe_subckt
from davga_sizer.record import PAIR_PORTS
from davga_sizer.taps import tap_distance_nm

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_DESIGN = ROOT / "designs" / "vga_pair.toml"

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NWELL = (64, 20)
PSDM = (94, 20)
LABEL_DRAWING = {(68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20)}

# Legal designs other than the default, each drawing something the default does not
OTHER_DESIGNS = {
    "default": {},
    "four rows": dict(rows=4),
    "short fingers, two dummies": dict(l_um=0.5, fingers=16, w_um=40.0, dummies=2),
    "finger width an odd multiple of 5 nm": dict(w_um=48.02, fingers=4),
    "shortest length, odd slot fingers": dict(l_um=0.15, w_um=60.0, fingers=12, dummies=1),
    "widest finger": dict(w_um=97.96, l_um=0.15, fingers=8),
    "odd length": dict(l_um=2.005),
}

# Records at the edges of what the record accepts, each of which must be drawn
EDGE_DESIGNS = {
    "shortest length, narrowest finger": dict(l_um=0.15, w_um=1.68, fingers=4),
    "longest length": dict(l_um=20.0, w_um=20.0, fingers=4),
    "widest finger, four rows": dict(w_um=97.96, l_um=0.15, fingers=8, rows=4),
    "one finger a slot, three dummies": dict(w_um=8.0, l_um=0.35, fingers=4, dummies=3),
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


def region(layout: kdb.Layout, cell: kdb.Cell, key: tuple[int, int]) -> kdb.Region:
    index = layout.find_layer(*key)
    return kdb.Region() if index is None else kdb.Region(cell.shapes(index))


def off_grid_shapes(layout: kdb.Layout, cell: kdb.Cell) -> list[tuple[str, str]]:
    found = []
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            points = [shape.text.trans.disp] if shape.is_text() else list(shape.polygon.each_point_hull())
            found += [(layout.get_info(index).to_s(), str(shape))
                      for point in points if point.x % rules.GRID or point.y % rules.GRID]
    return found


def gate_boxes(canvas: Canvas) -> list[kdb.Box]:
    gates = region(canvas.layout, canvas.cell, POLY) & region(canvas.layout, canvas.cell, DIFF)
    return [polygon.bbox() for polygon in gates.each()]


def farthest_from_tap_nm(layout: kdb.Layout, cell: kdb.Cell) -> int:
    """Largest distance, in x and in y, from any diffusion point to the nearest centre of a tap contact.

    The centres are 2 nm squares and the bisection stops within 2 nm, so the distance found
    errs long by at most 3 nm.
    """
    diff = region(layout, cell, DIFF)
    contacts = region(layout, cell, LICON) & region(layout, cell, TAP)
    assert not diff.is_empty() and not contacts.is_empty()
    centres = contacts.sized(-(rules.LICON // 2 - 1))
    low, high = 0, 100000
    while high - low > 2:
        middle = (low + high) // 2
        if (diff - centres.minkowski_sum(kdb.Box(-middle, -middle, middle, middle))).is_empty():
            high = middle
        else:
            low = middle
    return high + 1


# Manufacturing grid of the written GDS
@pytest.mark.parametrize("title", OTHER_DESIGNS)
def test_written_gds_on_grid(title, tmp_path):
    say(f"every shape and label of the written GDS lies on the 5 nm grid ({title})")
    layout, top = written_layout(tmp_path, **OTHER_DESIGNS[title])
    assert layout.dbu == pytest.approx(0.001)
    off_grid = off_grid_shapes(layout, top)
    assert not off_grid, off_grid[:5]


@pytest.mark.parametrize("title", EDGE_DESIGNS)
def test_edge_record_drawn(title):
    say(f"a record at the edge of what it accepts is drawn ({title})")
    _, placement = build_pair(design_with(**EDGE_DESIGNS[title]))
    assert gate_area(placement.gates["A"]) == gate_area(placement.gates["B"]) > 0


# Twin wiring of the two halves
@pytest.mark.parametrize("title", OTHER_DESIGNS)
def test_cell_turns_onto_itself(title):
    say(f"turned by 180 degrees about its centre, every drawn layer of the cell covers itself ({title})")
    canvas, _ = build_pair(design_with(**OTHER_DESIGNS[title]))
    box = canvas.cell.bbox()
    turn = kdb.Trans(kdb.Trans.R180, kdb.Vector(box.left + box.right, box.bottom + box.top))
    for key in rules.LAYERS.values():
        drawn = region(canvas.layout, canvas.cell, key)
        assert (drawn ^ drawn.transformed(turn)).is_empty(), key


def test_unturned_rows_seen():
    say("a cell whose halves' verticals are moved 400 nm apart no longer covers itself when turned")
    canvas, _ = build_pair(design_with())
    box = canvas.cell.bbox()
    turn = kdb.Trans(kdb.Trans.R180, kdb.Vector(box.left + box.right, box.bottom + box.top))
    metal3 = region(canvas.layout, canvas.cell, rules.LAYERS["met3"])
    left = metal3 & kdb.Region(kdb.Box(box.left, box.bottom, box.center().x, box.top))
    moved = (metal3 - left) + left.moved(-400, 0)
    assert not (moved ^ moved.transformed(turn)).is_empty()


# Latch-up reach
def test_widest_finger_within_tap_reach(tmp_path):
    # Ten fingers a slot put the middle slots out of the side taps' reach, so the rows' own taps must serve
    design = record.load(ROOT / "designs" / "vga_pair_wide.toml")
    predicted = tap_distance_nm(round(design.pair.finger_w_um * 1000))
    say(f"vga_pair_wide, at the widest accepted finger of {design.pair.finger_w_um} um, keeps every diffusion "
        f"within {rules.TAP_REACH} nm of a tap contact (predicted {predicted} nm)")
    layout, top = written_layout(tmp_path, **dataclasses.asdict(design.pair))
    measured = farthest_from_tap_nm(layout, top)
    say(f"farthest diffusion point measured {measured:.0f} nm from a tap contact")
    assert measured <= rules.TAP_REACH + 3
    assert measured == pytest.approx(predicted, abs=5)


def test_tap_rule_matches_pair_drain_band():
    say(f"every pair row has the {taps.DRAIN_TRACKS} drain tracks that the tap rule counts")
    for row in range(4):
        drains, _ = _track_orders(row)
        assert len(drains) == taps.DRAIN_TRACKS
    assert rules.TAP_REACH == taps.TAP_REACH


@pytest.mark.parametrize("offset", [(10000, 0), (0, 10000)], ids=["in x", "in y"])
def test_reach_measure_by_hand(offset):
    dx, dy = offset
    say(f"a 1 um diffusion square {dx} nm right of and {dy} nm above a tap contact measures 11.205 um "
        f"to the contact's centre")
    canvas = Canvas("reach")
    canvas.rect("tap", Box(-290, -290, 120, 120))
    canvas.rect("licon", Box(-170, -170, 0, 0))
    canvas.rect("diff", Box(dx + 120, dy + 120, dx + 1120, dy + 1120))
    # Far corner 1120 + 10000 nm from the origin, plus 85 nm to the centre of the contact
    assert farthest_from_tap_nm(canvas.layout, canvas.cell) == pytest.approx(11205, abs=3)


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


# Gate contacts of short and long devices
def test_gate_contacts_between_strips_from_380_nm():
    say("L = 380 nm puts a gate contact on every gate, between the met1 strips")
    unit = mos_unit(Canvas("probe"), 0, 0, 2, 1000, 380)
    assert unit.gate_contacts == unit.gates


def test_gate_contacts_under_drains_below_380_nm():
    say("L = 375 nm puts the gate contacts on the poly bar under the drain columns")
    unit = mos_unit(Canvas("probe"), 0, 0, 3, 1000, 375)
    drains = [column for index, column in enumerate(unit.columns) if unit.column_net(index) == "d"]
    assert unit.gate_contacts == drains == [unit.columns[1], unit.columns[3]]
    assert unit.bar.x2 >= unit.columns[3] + rules.LICON // 2 + rules.LICON_POLY_ENCLOSE


def test_gate_contacts_follow_swapped_columns():
    say("a unit drawn drain first puts its short-gate contacts under the new drain columns")
    unit = mos_unit(Canvas("probe"), 0, 0, 3, 1000, 150, source_first=False)
    assert [unit.column_net(index) for index in range(4)] == ["d", "s", "d", "s"]
    assert unit.gate_contacts == [unit.columns[0], unit.columns[2]]


def test_drain_on_gate_side_refused():
    say("wiring a short device's drains to the gate side is refused, because they would meet the gate stubs")
    canvas = Canvas("probe")
    unit = mos_unit(canvas, 0, 0, 2, 1000, 150)
    with pytest.raises(LayoutError, match="side of its own gate contact"):
        wire_to_tracks(canvas, unit, [-2000, -2000, -2000], -1400)


def test_length_under_poly_width_refused():
    say("mos_unit refuses L = 145 nm, under the poly width")
    with pytest.raises(LayoutError, match="poly width"):
        mos_unit(Canvas("probe"), 0, 0, 2, 1000, 145)


@pytest.mark.parametrize("device", kit.DEVICE_NAMES)
def test_shortest_length_drawn_on_grid(device, tmp_path):
    limits = kit.device_limits(device)
    length = round(limits.l_min_um * 1000)
    say(f"{device} at its shortest length of {length} nm is drawn with every shape on the grid")
    canvas = Canvas("shortest")
    unit = mos_unit(canvas, 0, 0, 3, round(limits.w_min_um * 1000), length)
    assert {box.width() for box in gate_boxes(canvas)} == {length}
    assert unit.gate_contacts
    assert not off_grid_shapes(canvas.layout, canvas.cell)


@pytest.mark.parametrize("device", kit.DEVICE_NAMES)
def test_probe_refuses_length_under_minimum(device):
    limits = kit.device_limits(device)
    length = round(limits.l_min_um * 1000) - rules.GRID
    say(f"a {device} probe one grid step under the kit's minimum ({length} nm) is refused naming l_um")
    with pytest.raises(LayoutError, match="l_um"):
        Probe("short", device, 1, 1000, length)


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


# Device probe cells
def probe_layout(name: str, tmp_path: Path) -> tuple[kdb.Layout, kdb.Cell]:
    path = tmp_path / f"{name}.gds"
    build_probe(PROBES[name]).write(str(path))
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


@pytest.mark.parametrize("name", PROBES)
def test_probe_netlist_ports_and_devices(name):
    probe = PROBES[name]
    body = "vdd" if probe.pmos else "vss"
    model = kit.device_limits(probe.device).model
    say(f"{name} has the ports {' '.join(probe.ports)} and one {probe.device} line a finger, body on {body}")
    lines = probe_subckt(probe).splitlines()
    assert lines[1] == f".subckt {name} {' '.join(probe.ports)}"
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == probe.fingers
    assert all(line.split()[1:6] == ["d", "g", "s", body, model] for line in devices)


@pytest.mark.parametrize("name", PROBES)
def test_probe_on_grid_with_substrate_tap(name, tmp_path):
    say(f"{name}: every shape on the grid, and a contacted p+ tap outside any n-well carries the vss label")
    layout, top = probe_layout(name, tmp_path)
    assert not off_grid_shapes(layout, top)
    well = region(layout, top, NWELL)
    substrate_taps = (region(layout, top, TAP) & region(layout, top, PSDM)) - well
    assert not substrate_taps.is_empty()
    assert not (region(layout, top, LICON) & substrate_taps).is_empty()
    labels = [shape for shape in shapes_on(layout, top, (68, 5)) if shape.text.string == "vss"]
    assert len(labels) == 1
    assert not substrate_taps.interacting(kdb.Region(kdb.Box(labels[0].text.trans.disp, labels[0].text.trans.disp)
                                                     .enlarged(1, 1))).is_empty()


@pytest.mark.parametrize("name", [name for name, probe in PROBES.items() if probe.pmos])
def test_probe_pmos_in_nwell(name, tmp_path):
    say(f"{name}: the n-well covers every diffusion with the kit's enclosure")
    layout, top = probe_layout(name, tmp_path)
    well = region(layout, top, NWELL)
    assert (region(layout, top, DIFF) - well.sized(-rules.NWELL_ENCLOSE_PDIFF)).is_empty()


def test_shortest_probes_at_kit_minimum():
    say("each shortest-length probe sits at its device's minimum length and width")
    shortest = [probe for probe in PROBES.values() if probe.name.endswith("_lmin")]
    assert sorted(probe.device for probe in shortest) == sorted(kit.DEVICE_NAMES)
    for probe in shortest:
        limits = kit.device_limits(probe.device)
        assert (probe.length_nm, probe.width_nm) == (round(limits.l_min_um * 1000), round(limits.w_min_um * 1000))


def test_unknown_probe_device_refused():
    say("a probe of device nofet is refused naming device")
    with pytest.raises(LayoutError, match="^device:"):
        Probe("odd", "nofet", 1, 1000, 500)


def test_centroid_by_hand():
    say("the default pair's centroid is x = 58.32 um, as worked out by hand from the slot positions")
    # Three verticals of 0.9 um, a 0.6 um gap, a 2.96 um dummy and a 0.6 um gap put slot 0 at 6.86 um.
    # Slots are 25.28 um wide (10 fingers of 2.48 um plus 0.48 um) with 0.6 um between them.
    slot_centres = [6860 + index * (25280 + 600) + 12640 for index in range(4)]
    assert slot_centres == [19500, 45380, 71260, 97140]
    _, placement = build_pair(record.load(DEFAULT_DESIGN))
    for half in "AB":
        assert placement.centroid(half)[0] == pytest.approx(sum(slot_centres) / 4, abs=0.5)
