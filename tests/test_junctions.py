# Junction area and perimeter tests

import math
from pathlib import Path

import klayout.db as kdb
import pytest

from davga_sizer import kit, netlist, record, spice
from davga_sizer.junctions import JunctionError, row_junctions
from davga_sizer.layout import rules
from davga_sizer.layout.pair import build_pair
from davga_sizer.layout.primitives import Canvas, mos_unit
from davga_sizer.record import Fet, PairDesign, VgaDesign

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "vga.toml"
CASES = Path(__file__).resolve().parent / "cases"

KEYS = ("ad", "as", "pd", "ps")
FET_MODELS = {kit.device_limits(device).model.lower(): device for device in kit.DEVICE_NAMES}
PAIR_NETS = ("sp", "sn", "dp", "dn", "vss")

# Rows of one mos_unit as (fingers, W, L, device), with one and two fingers and an odd and even count
ROWS = {
    "one finger": (1, 0.42, 0.15, "nfet_01v8"),
    "two fingers": (2, 5.0, 2.0, "nfet_01v8"),
    "three fingers": (3, 5.705, 0.5, "nfet_01v8"),
    "four fingers": (4, 7.945, 4.0, "pfet_01v8"),
    "nine fingers, odd length": (9, 0.59, 2.005, "pfet_01v8_lvt"),
}

# Pair cells beside the record's own: odd slot fingers, which turn every other row, and two dummies in four rows
PAIRS = {
    "pair_odd_slots": PairDesign(w_um=60.0, l_um=0.15, fingers=12, rows=2, dummies=1, guard_ring=True),
    "pair_four_rows": PairDesign(w_um=8.0, l_um=0.5, fingers=16, rows=4, dummies=2, guard_ring=True),
}

# Case files, with the instances whose junctions must be refused
REFUSED = {
    "junction_missing_ps.spice": ["XM_2"],
    "junction_zero_area.spice": ["XM_2"],
    "junction_garbled.spice": ["XM_2"],
    "junction_negative.spice": ["XM_2"],
    "junction_none.spice": ["XM_1", "XM_2"],
}


def say(message: str) -> None:
    print(f"junctions: {message}")


@pytest.fixture(scope="module")
def design():
    return record.load(DESIGN)


@pytest.fixture(scope="module")
def block_text(design):
    return netlist.block_netlist(design)


# Reading the netlist back

def elements(text: str) -> list[list[str]]:
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            assert joined, f"continuation with nothing before it: {line}"
            joined[-1] += line[1:].split()
        else:
            joined.append(line.split())
    return joined


def transistors(text: str) -> list[dict]:
    """Kit transistor lines as instance, (d, g, s, b), model, parameters by lower-case key and subcircuit."""
    found = []
    cell = None
    for words in elements(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1]
            continue
        if keyword == ".ends":
            cell = None
            continue
        plain = [word for word in words if "=" not in word]
        if not keyword.startswith("x") or plain[-1].lower() not in FET_MODELS:
            continue
        parameters = {}
        for word in words:
            if "=" in word:
                key, _, value = word.partition("=")
                parameters[key.lower()] = value
        assert len(plain) == 6, f"{words[0]}: {len(plain) - 2} nets, not d g s b"
        found.append({"instance": plain[0], "nets": tuple(plain[1:5]), "model": plain[-1],
                      "parameters": parameters, "cell": cell})
    return found


def junction_faults(text: str) -> list[str]:
    """Kit transistor lines that lack a junction key or carry one that is not a positive number."""
    fets = transistors(text)
    if not fets:
        return ["no kit transistor line"]
    faults = []
    for fet in fets:
        for key in KEYS:
            value = fet["parameters"].get(key)
            if value is None:
                faults.append(f"{fet['instance']}: no {key}")
                continue
            try:
                number = float(value)
            except ValueError:
                faults.append(f"{fet['instance']}: {key}={value} is not a number")
                continue
            if not (math.isfinite(number) and number > 0):
                faults.append(f"{fet['instance']}: {key}={value} is not positive")
    return faults


def with_values(fet: dict, values: dict[str, str]) -> dict:
    return dict(fet, parameters=dict(fet["parameters"], **values))


def exchanged(fet: dict) -> dict:
    """The line with its drain and source junctions exchanged."""
    values = fet["parameters"]
    return with_values(fet, {"ad": values["as"], "as": values["ad"], "pd": values["ps"], "ps": values["pd"]})


def number(fet: dict, key: str) -> float:
    value = fet["parameters"].get(key)
    assert value is not None, f"{fet['instance']}: no {key}"
    return float(value)


def in_nm(fet: dict) -> dict[str, int]:
    """Junction values of a line in nm2 and nm, refusing one that is not a whole nm2 or nm."""
    values = {}
    for key, factor in (("ad", 1e6), ("as", 1e6), ("pd", 1e3), ("ps", 1e3)):
        scaled = number(fet, key) * factor
        assert abs(scaled - round(scaled)) < 1e-6, f"{fet['instance']}: {key} is not a whole nm or nm2"
        values[key] = round(scaled)
    return values


def net_totals(fets: list[dict]) -> dict[str, tuple[int, int]]:
    """Area and perimeter on each net, drain shares on the drain net and source shares on the source net."""
    totals: dict[str, list[int]] = {}
    for fet in fets:
        values = in_nm(fet)
        drain, _, source, _ = fet["nets"]
        for net, area, perimeter in ((drain, values["ad"], values["pd"]), (source, values["as"], values["ps"])):
            total = totals.setdefault(net, [0, 0])
            total[0] += area
            total[1] += perimeter
    return {net: (area, perimeter) for net, (area, perimeter) in totals.items()}


# Measuring the drawing

def region(canvas: Canvas, layer: str) -> kdb.Region:
    return kdb.Region(canvas.cell.shapes(canvas.layer(rules.LAYERS[layer])))


def drawn_row(canvas: Canvas, unit) -> list[dict[str, tuple[float, float]]]:
    """Each finger's share of the columns beside its gate, by net s or d, from the drawn diffusion.

    A column is shared equally by the gates that touch it.
    """
    diff, poly = region(canvas, "diff"), region(canvas, "poly")
    columns = sorted((diff - poly).each(), key=lambda polygon: polygon.bbox().left)
    gates = sorted((diff & poly).each(), key=lambda polygon: polygon.bbox().left)
    assert len(columns) == len(unit.columns) and len(gates) == len(unit.gates)
    touching = [[gate_index for gate_index, gate in enumerate(gates)
                 if not (kdb.Region(column).sized(1) & kdb.Region(gate)).is_empty()] for column in columns]
    fingers = [{"s": (0.0, 0.0), "d": (0.0, 0.0)} for _ in gates]
    for index, (column, owners) in enumerate(zip(columns, touching)):
        assert owners, f"column {index} touches no gate"
        net = unit.column_net(index)
        for gate_index in owners:
            area, perimeter = fingers[gate_index][net]
            fingers[gate_index][net] = (area + column.area() / len(owners),
                                        perimeter + column.perimeter() / len(owners))
    return fingers


def drawn_nets(canvas: Canvas) -> tuple[dict[str, tuple[int, int]], int, list[tuple[kdb.Box, str]]]:
    """Source and drain diffusion of every labelled net, traced up to its met1 or met3 label.

    Gives the area and perimeter of each net, the total, and every column with its net.
    """
    layout, cell = canvas.layout, canvas.cell
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def layer(name: str) -> kdb.Region:
        return l2n.make_polygon_layer(layout.layer(*rules.LAYERS[name]), name)

    # Connect diffusion outside the gates through the contacts and metals to the labels
    diff, poly, tap = layer("diff"), layer("poly"), layer("tap")
    source_drain = diff - poly
    l2n.register(source_drain, "source_drain")
    chain = {name: layer(name) for name in ("licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3")}
    stack = list(chain.values())
    for conductor in (source_drain, poly, tap, *stack):
        l2n.connect(conductor)
    for conductor in (source_drain, poly, tap):
        l2n.connect(conductor, chain["licon"])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    for metal in ("met1", "met3"):
        l2n.connect(chain[metal], l2n.make_text_layer(layout.layer(*rules.LABELS[metal]), f"{metal}_label"))
    l2n.extract_netlist()

    found, columns = {}, []
    circuit = l2n.netlist().circuit_by_name(cell.name)
    for net in circuit.each_net():
        shapes = l2n.shapes_of_net(net, source_drain, True)
        if shapes.is_empty():
            continue
        assert net.name, f"diffusion of {shapes.area() / 1e6} um2 on an unlabelled net"
        assert net.name not in found, f"{net.name} is two nets in the drawing"
        found[net.name] = (shapes.area(), shapes.perimeter())
        for polygon in shapes.each():
            assert polygon.is_box(), f"{net.name}: a column that is not a rectangle"
            columns.append((polygon.bbox(), net.name))
    return found, source_drain.area(), columns


def drawn_pair_fingers(canvas: Canvas, columns: list[tuple[kdb.Box, str]], pair: PairDesign) -> list[dict]:
    """Each gate's share of the columns on each net, in the order of the pair's netlist lines.

    Rows run from the top and gates from the left. The slots' fingers come first and then, row by
    row, the dummies at the left end and at the right.
    """
    gates = [polygon.bbox() for polygon in (region(canvas, "diff") & region(canvas, "poly")).each()]
    owners = {index: 0 for index in range(len(columns))}
    beside = []
    for gate in gates:
        touching = [index for index, (column, _) in enumerate(columns)
                    if column.bottom == gate.bottom and column.top == gate.top
                    and (column.right == gate.left or column.left == gate.right)]
        assert len(touching) == 2, f"gate at {gate} touches {len(touching)} columns"
        for index in touching:
            owners[index] += 1
        beside.append(touching)

    shares = []
    for gate, touching in zip(gates, beside):
        share: dict[str, tuple[float, float]] = {}
        for index in touching:
            column, net = columns[index]
            area, perimeter = share.get(net, (0.0, 0.0))
            share[net] = (area + column.area() / owners[index], perimeter + column.perimeter() / owners[index])
        shares.append((gate, share))

    rows: dict[int, list] = {}
    for gate, share in shares:
        rows.setdefault(gate.bottom, []).append((gate.left, share))
    ordered = [[share for _, share in sorted(row)] for _, row in sorted(rows.items(), reverse=True)]
    assert len(ordered) == pair.rows
    slots = [share for row in ordered for share in row[pair.dummies:-pair.dummies]]
    dummies = [share for row in ordered for share in row[:pair.dummies] + row[-pair.dummies:]]
    return slots + dummies


def finger_misses(fets: list[dict], shares: list[dict]) -> list[str]:
    """Lines whose drain and source shares differ from their gate's in the drawing."""
    misses = []
    for fet, share in zip(fets, shares, strict=True):
        values = in_nm(fet)
        drain, _, source, _ = fet["nets"]
        if drain == source:
            written = {drain: (values["ad"] + values["as"], values["pd"] + values["ps"])}
        else:
            written = {drain: (values["ad"], values["pd"]), source: (values["as"], values["ps"])}
        if written.keys() != share.keys() or any(written[net] != pytest.approx(share[net], abs=1e-9) for net in share):
            misses.append(f"{fet['instance']}: {written} written, {share} drawn")
    return misses


# Rows of one mos_unit

@pytest.mark.parametrize("case", ROWS)
def test_row_against_drawing(case):
    fingers, width, length, device = ROWS[case]
    lines = netlist._fet_lines("MROW", Fet(device, width, length, 1), fingers, "d", "g", "s", "b")
    fets = transistors("\n".join([".subckt row d g s b", *lines, ".ends"]))
    assert [fet["instance"] for fet in fets] == [f"XMROW_{index}" for index in range(1, fingers + 1)]

    canvas = Canvas("row")
    unit = mos_unit(canvas, 0, 0, fingers, round(width * 1000), round(length * 1000))
    drawn = drawn_row(canvas, unit)

    # Compare each finger, left to right, with its gate's share of the drawn columns
    for fet, share in zip(fets, drawn, strict=True):
        values = in_nm(fet)
        assert (values["ad"], values["pd"]) == pytest.approx(share["d"], abs=1e-9), fet["instance"]
        assert (values["as"], values["ps"]) == pytest.approx(share["s"], abs=1e-9), fet["instance"]

    # Compare the sums with the whole drawn diffusion outside the gates
    columns = region(canvas, "diff") - region(canvas, "poly")
    area = sum(number(fet, "ad") + number(fet, "as") for fet in fets)
    perimeter = sum(number(fet, "pd") + number(fet, "ps") for fet in fets)
    say(f"{case}: {fingers} x W = {width} um, L = {length} um: ad+as {area:.6g} um2 against "
        f"{columns.area() / 1e6:.6g} um2 drawn, pd+ps {perimeter:.6g} um against {columns.perimeter() / 1e3:.6g} um")
    assert area == pytest.approx(columns.area() / 1e6, abs=1e-9)
    assert perimeter == pytest.approx(columns.perimeter() / 1e3, abs=1e-9)


def test_row_mismatch_caught():
    say("three fingers with the drain and source of an end finger exchanged, at each end, miss the drawing")
    lines = netlist._fet_lines("MROW", Fet("nfet_01v8", 5.705, 0.5, 1), 3, "d", "g", "s", "b")
    canvas = Canvas("row")
    drawn = drawn_row(canvas, mos_unit(canvas, 0, 0, 3, 5705, 500))
    fets = transistors("\n".join(lines))
    for finger in (0, 2):
        assert number(fets[finger], "ad") != number(fets[finger], "as")
        swapped = in_nm(exchanged(fets[finger]))
        assert (swapped["ad"], swapped["pd"]) != pytest.approx(drawn[finger]["d"], abs=1e-9)
        assert (swapped["as"], swapped["ps"]) != pytest.approx(drawn[finger]["s"], abs=1e-9)

    say("one nm2 more drain area on the middle finger misses the drawing")
    grown = in_nm(with_values(fets[1], {"ad": f"{number(fets[1], 'ad') + 1e-6:.6f}"}))
    assert (grown["ad"], grown["pd"]) != pytest.approx(drawn[1]["d"], abs=1e-9)


# Input pair against its layout

def pair_case(case: str, design: VgaDesign, block_text: str) -> tuple[VgaDesign, list[dict]]:
    """A pair design with its netlist lines, the record's from the whole block."""
    if case == design.name:
        return design, [fet for fet in transistors(block_text) if fet["cell"] == f"{design.name}_pair"]
    cell = VgaDesign(case, "sky130A", PAIRS[case])
    return cell, transistors(netlist.pair_subckt(cell))


@pytest.mark.parametrize("case", [DESIGN.stem, *PAIRS])
def test_pair_against_layout(case, design, block_text):
    cell, fets = pair_case(case, design, block_text)
    pair = cell.pair
    assert len(fets) == 2 * pair.fingers + 2 * pair.rows * pair.dummies

    canvas, _ = build_pair(cell)
    drawn, total, columns = drawn_nets(canvas)
    written = net_totals(fets)
    for net in PAIR_NETS:
        area, perimeter = written.get(net, (0, 0))
        drawn_area, drawn_perimeter = drawn.get(net, (0, 0))
        say(f"{case} {net}: ad/as {area / 1e6:.6g} um2 against {drawn_area / 1e6:.6g} um2 drawn, "
            f"pd/ps {perimeter / 1e3:.6g} um against {drawn_perimeter / 1e3:.6g} um")
    assert written == drawn
    assert set(drawn) == set(PAIR_NETS)
    assert sum(area for area, _ in drawn.values()) == total

    say(f"{case}: each of {len(fets)} fingers against its own gate's columns")
    assert finger_misses(fets, drawn_pair_fingers(canvas, columns, pair)) == []


def test_pair_mismatch_caught(design, block_text):
    cell, fets = pair_case("pair_odd_slots", design, block_text)
    canvas, _ = build_pair(cell)
    drawn, _, columns = drawn_nets(canvas)
    shares = drawn_pair_fingers(canvas, columns, cell.pair)
    assert net_totals(fets) == drawn
    assert finger_misses(fets, shares) == []

    # Exchange drain and source shares of an end finger, once where the drain share is the larger and once the source
    slot = cell.pair.slot_fingers
    for index in (0, slot - 1, slot * 4, slot * 5 - 1):
        fet = fets[index]
        parameters = fet["parameters"]
        assert parameters["ad"] != parameters["as"]
        changed = list(fets)
        changed[index] = exchanged(fet)
        say(f"pair_odd_slots: {fet['instance']} with ad {parameters['ad']} and as {parameters['as']} exchanged")
        assert net_totals(changed) != drawn
        assert [miss.split(":")[0] for miss in finger_misses(changed, shares)] == [fet["instance"]]

    say("one nm2 more source area on one finger misses the drawing")
    changed = list(fets)
    changed[1] = with_values(fets[1], {"as": f"{number(fets[1], 'as') + 1e-6:.6f}"})
    assert net_totals(changed) != drawn
    assert [miss.split(":")[0] for miss in finger_misses(changed, shares)] == [fets[1]["instance"]]

    # Write a turned row's first slot as if it began with a source, which keeps every net's total
    start = 4 * slot
    changed = fets[:start] + [exchanged(fet) for fet in fets[start:start + slot]] + fets[start + slot:]
    misses = finger_misses(changed, shares)
    say(f"pair_odd_slots: row 2's first slot written source first keeps the totals and misses {len(misses)} fingers")
    assert net_totals(changed) == drawn
    assert misses


def test_unlabelled_diffusion_caught():
    say("a drawn row with no labels leaves its diffusion on unnamed nets, which must fail")
    canvas = Canvas("row")
    mos_unit(canvas, 0, 0, 2, 5000, 2000)
    with pytest.raises(AssertionError, match="unlabelled"):
        drawn_nets(canvas)


# Whole block

def test_block_carries_junctions(design, block_text):
    fets = transistors(block_text)
    say(f"{len(fets)} kit transistor lines in block_netlist({DESIGN.name})")
    assert len(fets) > 0
    assert junction_faults(block_text) == []

    # Group the fingers of each device and draw it as one row
    groups: dict[tuple[str, str], list[dict]] = {}
    for fet in fets:
        groups.setdefault((fet["cell"], fet["instance"].rsplit("_", 1)[0]), []).append(fet)
    say(f"{'cell':<10} {'device':<8} {'fingers':>7} {'W um':>6} {'L um':>5} {'AD um2':>10} {'AS um2':>10} "
        f"{'PD um':>9} {'PS um':>9}")
    for (cell, device), group in groups.items():
        sums = {key: sum(number(fet, key) for fet in group) for key in KEYS}
        first = group[0]["parameters"]
        say(f"{cell:<10} {device:<8} {len(group):>7} {first['w']:>6} {first['l']:>5} {sums['ad']:>10.4f} "
            f"{sums['as']:>10.4f} {sums['pd']:>9.3f} {sums['ps']:>9.3f}")
        if cell == f"{design.name}_pair":
            continue
        assert all(fet["parameters"]["w"] == first["w"] and fet["parameters"]["l"] == first["l"] for fet in group)
        assert all(fet["nets"] == group[0]["nets"] for fet in group)
        canvas = Canvas(device)
        unit = mos_unit(canvas, 0, 0, len(group), round(float(first["w"]) * 1000), round(float(first["l"]) * 1000))
        drawn = drawn_row(canvas, unit)
        for key, net, part in (("ad", "d", 0), ("as", "s", 0), ("pd", "d", 1), ("ps", "s", 1)):
            expected = sum(share[net][part] for share in drawn) / (1e6 if part == 0 else 1e3)
            assert sums[key] == pytest.approx(expected, abs=1e-9), f"{cell} {device} {key}"


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refused_case(case):
    faults = junction_faults((CASES / case).read_text())
    say(f"{case}: {faults}")
    assert faults
    assert sorted({fault.split(":")[0] for fault in faults}) == REFUSED[case]


def test_no_transistor_refused():
    say("junction_no_fets.spice and an empty netlist hold no transistor, which must fail")
    assert junction_faults((CASES / "junction_no_fets.spice").read_text()) == ["no kit transistor line"]
    assert junction_faults("") == ["no kit transistor line"]


def test_kit_reads_micron_units(block_text, tmp_path):
    say("one tail finger as written and one without junctions, read back from the kit's model card")
    line = next(line for line in block_text.splitlines() if line.startswith("XMTAIL_1 "))
    fet = transistors(line)[0]
    bare = " ".join(word for word in line.split() if word.split("=")[0].lower() not in KEYS)
    bare = bare.replace("XMTAIL_1", "XBARE", 1)
    device = FET_MODELS[fet["model"].lower()]
    prints = [spice.device_param(name, device, key) for name in ("xmtail_1", "xbare") for key in KEYS]
    deck = "\n".join([
        "* junction units", spice.library_line("tt"), ".temp 27",
        "vdrain c 0 0.9", "vgate ibias 0 0.9", "vlow vss 0 0",
        line, bare,
        ".control", "set num_threads=1", "op", *[f"print {vector}" for vector in prints], ".endc", ".end", ""])
    found = spice.values(spice.run(spice.Job("units", tmp_path / "units", deck)))
    for key, scale in (("ad", 1e-12), ("as", 1e-12), ("pd", 1e-6), ("ps", 1e-6)):
        written = found.get(spice.device_param("xmtail_1", device, key).lower())
        default = found.get(spice.device_param("xbare", device, key).lower())
        say(f"{key}: {fet['parameters'][key]} written, {written} read by the kit, {default} without it")
        assert written == pytest.approx(number(fet, key) * scale, rel=1e-6)
        assert default == 0


# Unusable rows

@pytest.mark.parametrize("fingers, width", [
    (0, 5.0), (-1, 5.0), (True, 5.0), (2.5, 5.0), ("3", 5.0),
    (2, -5.0), (2, 0.0), (2, math.nan), (2, math.inf), (2, "5"), (2, 5.0001), (2, 5.002)])
def test_unusable_row_refused(fingers, width):
    with pytest.raises(JunctionError) as error:
        row_junctions(fingers, width)
    say(f"{fingers!r} fingers of {width!r} um: {error.value}")


def test_zero_fingers_written_refused():
    say("a device written with no fingers is refused rather than left out")
    with pytest.raises(JunctionError):
        netlist._fet_lines("MNONE", Fet("nfet_01v8", 5.0, 2.0, 1), 0, "d", "g", "s", "b")
