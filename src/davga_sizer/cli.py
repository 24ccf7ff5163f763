"""Command line"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from davga_sizer import checks, figures, kit, mismatch, netlist, record, spice, tables
from davga_sizer.layout.pair import write_pair
from davga_sizer.layout.probe import PROBES, build_probe, probe_subckt
from davga_sizer.layout.primitives import LayoutError


def _load(path: str) -> record.VgaDesign:
    design = record.load(path)
    kit.kit_root(design.kit)
    return design


def cmd_check(args: argparse.Namespace) -> int:
    design = _load(args.design)
    pair = design.pair
    print(f"{args.design}: {design.name} on {design.kit}, pair W/L = {pair.w_um}/{pair.l_um} um "
          f"in {pair.fingers} fingers of {pair.finger_w_um} um, {pair.rows} rows")
    return 0


def cmd_record(args: argparse.Namespace) -> int:
    pair = dict(w_um=args.w_um, l_um=args.l_um, fingers=args.fingers, rows=args.rows, dummies=args.dummies,
                guard_ring=True)
    design = record.from_dict({"name": args.name, "kit": args.kit, "pair": pair})
    kit.kit_root(design.kit)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    record.save(design, out)
    print(f"wrote {out}")
    return 0


def cmd_netlist(args: argparse.Namespace) -> int:
    design = _load(args.design)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(netlist.pair_subckt(design))
    print(f"wrote {out}")
    return 0


def cmd_layout(args: argparse.Namespace) -> int:
    design = _load(args.design)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    placement = write_pair(design, str(out))
    box = placement.bbox
    print(f"wrote {out}: {box.width / 1000:.2f} x {box.height / 1000:.2f} um")
    return 0


def cmd_probe(args: argparse.Namespace) -> int:
    for path in (Path(args.gds), Path(args.netlist)):
        path.parent.mkdir(parents=True, exist_ok=True)
    probe = PROBES[args.cell]
    build_probe(probe).write(args.gds)
    Path(args.netlist).write_text(probe_subckt(probe))
    print(f"wrote {args.gds} and {args.netlist}")
    return 0


def cmd_symmetry(args: argparse.Namespace) -> int:
    passed, lines = checks.check_symmetry(args.netlist, args.cell)
    for line in lines:
        print(line)
    limit = checks.SYMMETRY_TOLERANCE * 100
    print(f"symmetry: {'PASS' if passed else 'FAIL'} (every twin coupling within {limit:g} % "
          f"or {checks.SYMMETRY_FLOOR_F * 1e15:g} fF)")
    return 0 if passed else 1


def cmd_tables(args: argparse.Namespace) -> int:
    pieces = tables.slices(args.device, args.corner, args.temperature, args.l)
    print(f"tables: {len(pieces)} ngspice runs on {args.jobs} workers into {args.out}", flush=True)
    tables.build(pieces, Path(args.out), Path(args.run_dir), args.jobs)
    return 0


def cmd_figures(args: argparse.Namespace) -> int:
    figures.write_all(Path(args.out))
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="davga-sizer", description="VGA sizer for SKY130")
    commands = parser.add_subparsers(dest="command", required=True)

    check = commands.add_parser("check", help="read and validate a design record")
    check.add_argument("design")
    check.set_defaults(run=cmd_check)

    write = commands.add_parser("record", help="write the design record of an input pair cell")
    write.add_argument("name")
    write.add_argument("--w-um", type=float, required=True, help="width of each device")
    write.add_argument("--l-um", type=float, required=True)
    write.add_argument("--fingers", type=int, required=True, help="fingers of each device")
    write.add_argument("--rows", type=int, required=True)
    write.add_argument("--dummies", type=int, default=1, help="dummy fingers at each row end")
    write.add_argument("--kit", default="sky130A")
    write.add_argument("-o", "--out", required=True)
    write.set_defaults(run=cmd_record)

    subckt = commands.add_parser("netlist", help="write the SPICE subcircuit of a design record")
    subckt.add_argument("design")
    subckt.add_argument("-o", "--out", required=True)
    subckt.set_defaults(run=cmd_netlist)

    gds = commands.add_parser("layout", help="write the GDS of a design record")
    gds.add_argument("design")
    gds.add_argument("-o", "--out", required=True)
    gds.set_defaults(run=cmd_layout)

    probe = commands.add_parser("probe", help="write a device probe cell, GDS and netlist")
    probe.add_argument("cell", choices=list(PROBES))
    probe.add_argument("--gds", required=True)
    probe.add_argument("--netlist", required=True)
    probe.set_defaults(run=cmd_probe)

    symmetry = commands.add_parser("symmetry", help="compare the wiring of the pair's two halves in an extracted netlist")
    symmetry.add_argument("netlist")
    symmetry.add_argument("--cell", metavar="NAME", help="subcircuit to read when the netlist holds several")
    symmetry.set_defaults(run=cmd_symmetry)

    sweep = commands.add_parser("tables", help="write the gm/ID tables of the kit's devices")
    sweep.add_argument("-o", "--out", default=str(tables.DATA))
    sweep.add_argument("--device", nargs="+", default=list(tables.LENGTHS_UM))
    sweep.add_argument("--corner", nargs="+", default=list(tables.CORNERS))
    sweep.add_argument("--temperature", nargs="+", type=int, default=list(tables.TEMPERATURES))
    sweep.add_argument("--l", nargs="+", type=float, help="table lengths in um (default: every one)")
    sweep.add_argument("--jobs", type=int, default=spice.default_workers())
    sweep.add_argument("--run-dir", default="build/tables")
    sweep.set_defaults(run=cmd_tables)

    mismatch.register(commands)

    plots = commands.add_parser("figures", help="draw the characterisation figures from the tables")
    plots.add_argument("-o", "--out", default="doc/figures")
    plots.set_defaults(run=cmd_figures)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (record.RecordError, kit.KitError, LayoutError, checks.CheckError, tables.TableError,
            mismatch.MismatchError, spice.SpiceError) as error:
        print(f"davga-sizer: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
