"""Command line"""

from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

from davga_sizer import (checks, figures, gainstep, kit, loop, margins, mismatch, model, netlist, passives, predict,
                         record, sizing, spice, tables)
from davga_sizer.layout.pair import write_pair
from davga_sizer.layout.probe import PROBES, build_probe, probe_subckt
from davga_sizer.layout.primitives import LayoutError


def _load(path: str) -> record.VgaDesign:
    design = record.load(path)
    kit.kit_root(design.kit)
    return design


def _pair_only(design: record.VgaDesign, what: str) -> None:
    if design.block is not None:
        raise record.RecordError(f"{design.name}: the whole block's {what} is not written yet; "
                                 "only pair records have one")


def _probe_bench(args: argparse.Namespace) -> loop.Bench:
    return loop.bench_from(args.netlist, args.header, args.dir, args.gset, args.cell, args.swapped,
                           tuple(args.replace or ()))


def cmd_loop(args: argparse.Namespace) -> int:
    print("\n".join(loop.loop_figures(_probe_bench(args))))
    return 0


def cmd_cmloop(args: argparse.Namespace) -> int:
    print("\n".join(loop.cm_figures(_probe_bench(args))))
    return 0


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
    if design.block is None and args.params:
        raise record.RecordError(f"{design.name}: a pair record has no bench parameters")
    text = netlist.pair_subckt(design) if design.block is None else netlist.block_netlist(design)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    if args.params:
        params = Path(args.params)
        params.parent.mkdir(parents=True, exist_ok=True)
        params.write_text(predict.bench_parameters(design, args.limits))
        print(f"wrote {params}")
    return 0


def cmd_margins(args: argparse.Namespace) -> int:
    design = _load(args.design)
    if args.op:
        path = Path(args.op)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / margins.OP_FILE
    else:
        raise margins.MarginError("give --op FILE or set SIGNOFF_DIR")
    if args.process is not None and args.temp is not None:
        process, temperature = args.process, args.temp
    elif args.process is None and args.temp is None:
        process, temperature = margins.corner_from_environment()
    else:
        raise margins.MarginError("give both --process and --temp, or neither")
    figures_mv, readings, notes = margins.measure(design, margins.read_op(path), process, temperature)

    # Every device first, then the figures that the rows judge
    for reading in readings:
        print(f"{reading.label}: VGS {reading.vgs:.4f} V, VDS {reading.vds:.4f} V, VSB {reading.vsb:.4f} V, "
              f"VDSAT {reading.vdsat:.4f} V, margin {reading.margin_mv:.1f} mV")
    for note in notes:
        print(f"note: {note}")
    for name, value in figures_mv.items():
        print(f"{name} = {value:.1f}")
    return 0


def cmd_layout(args: argparse.Namespace) -> int:
    design = _load(args.design)
    _pair_only(design, "layout")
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
    pieces = tables.slices(args.device, args.corner, args.temperature, args.l, args.width)
    print(f"tables: {len(pieces)} ngspice runs on {args.jobs} workers into {args.out}", flush=True)
    tables.build(pieces, Path(args.out), Path(args.run_dir), args.jobs)
    return 0


SIZE_WRITER = "davga-sizer size signoff/vga.limits.toml (make records)"


def cmd_size(args: argparse.Namespace) -> int:
    spec = sizing.read_spec(args.limits)
    result = sizing.size(spec)
    for line in result.log:
        print(line)
    found = sizing.shortfall_lines(result.shortfalls)
    for line in found:
        print(line)
    misses = [item for item in result.shortfalls if item.misses_limit]
    if args.strict and misses:
        print(f"size: {len(misses)} limit misses under --strict; nothing written", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    preamble = "\n".join([f"Sized at {sizing.SIZING_CORNER} from {Path(args.limits).name}; "
                           f"{result.evaluations} corner evaluations"] + found)
    record.save(result.design, out, SIZE_WRITER, preamble)
    print(f"wrote {out}")
    return 0


def cmd_predict(args: argparse.Namespace) -> int:
    design = _load(args.design)
    spec = sizing.read_spec(args.limits)
    speed = predict.read_speed(Path(args.speed)) if args.doc else {}
    schematic = predict.read_schematic(Path(args.schematic)) if args.doc else None
    found = predict.predict(design, spec)
    for line in predict.summary(found):
        print(line)
    schematic_lines = None
    if schematic is not None:
        comparisons = predict.compare_schematic(found, schematic)
        schematic_lines = predict.comparison_lines(comparisons, schematic.run)
        misses = [item for item in comparisons if not item.within]
        print(f"schematic: {len(comparisons) - len(misses)} of {len(comparisons)} figures within tolerance")
        for item in misses:
            print(f"schematic miss: {item.figure} at {item.corner} {item.setting}: predicted {item.predicted:.4g}, "
                  f"simulated {item.simulated:.4g}")
    if args.doc:
        path = Path(args.doc)
        path.parent.mkdir(parents=True, exist_ok=True)
        lines = (schematic_lines or []) + gainstep.report_lines(Path(args.gainstep), design)
        path.write_text(predict.report(found, speed, lines))
        print(f"wrote {path}")
    return 0


def cmd_schematic_figures(args: argparse.Namespace) -> int:
    design = _load(args.design)
    if design.block is None:
        raise record.RecordError(f"{design.name}: a pair record has no block figures")
    predict.write_schematic(design, Path(args.run_folder), Path(args.out), time.strftime("%Y-%m-%d", time.gmtime()))
    print(f"wrote {args.out}")
    return 0


def cmd_gainstep_figures(args: argparse.Namespace) -> int:
    design = _load(args.design)
    if design.block is None:
        raise record.RecordError(f"{design.name}: a pair record has no block figures")
    rows = gainstep.collect(Path(args.run_root))
    version = gainstep.signoff_version(Path(args.run_root))
    gainstep.write(Path(args.out), rows, design, time.strftime("%Y-%m-%d", time.gmtime()), version)
    for row in rows:
        print(f"gainstep: {row.corner} {row.figure} = {row.value:g} {row.unit}")
    print(f"wrote {args.out}")
    return 0


class BenchmarkError(RuntimeError):
    """The reference revision of the benchmark cannot be checked out."""


REPOSITORY = Path(__file__).resolve().parents[2]
REFERENCE = "935c201"


def _git(*words: str, failure: str | None = None) -> str:
    import subprocess

    try:
        done = subprocess.run(["git", *words], cwd=REPOSITORY, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchmarkError("git is not installed, and the reference revision needs it") from None
    if done.returncode:
        raise BenchmarkError(failure or f"git {' '.join(words)}: {done.stderr.strip() or 'failed'}")
    return done.stdout.strip()


def reference_tree(revision: str, folder: Path) -> tuple[str, Path]:
    """The revision's full hash and a detached worktree of it in folder."""
    commit = _git("rev-parse", "--verify", "--quiet", f"{revision}^{{commit}}",
                  failure=f"the reference revision {revision} is not a commit of {REPOSITORY}")
    tree = folder / "reference"
    _git("worktree", "add", "--detach", str(tree), commit)
    return commit, tree


def cmd_benchmark(args: argparse.Namespace) -> int:
    """Time size and predict as fresh processes, so that reading the tables counts, and the same of a reference
    revision in turn with them."""
    import statistics
    import subprocess
    import tempfile
    import time

    base = [sys.executable, "-m", "davga_sizer.cli"]
    threads = {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    times: dict[str, list[float]] = {name: [] for name in predict.SPEED_COLUMNS[:4]}
    with tempfile.TemporaryDirectory() as folder:
        commit, tree = reference_tree(args.reference, Path(folder))
        try:
            # The reference reads data/ beside its own src, so it runs on the tables of its revision
            sides = {"reference_": dict(os.environ, PYTHONPATH=str(tree / "src"), **threads),
                     "": dict(os.environ, **threads)}
            for run in range(1, args.runs + 1):
                for prefix, env in sides.items():
                    design = str(Path(folder) / f"{prefix}vga.toml")
                    for name, command in (("size", ["size", args.limits, "-o", design]),
                                          ("predict", ["predict", design, "--limits", args.limits])):
                        start = time.perf_counter()
                        subprocess.run(base + command, check=True, stdout=subprocess.DEVNULL, env=env)
                        times[f"{prefix}{name}_s"].append(time.perf_counter() - start)
                        label = f"{name} at {commit[:7]}" if prefix else name
                        print(f"benchmark: {label} run {run} of {args.runs}: {times[f'{prefix}{name}_s'][-1]:.2f} s",
                              flush=True)
        finally:
            _git("worktree", "remove", "--force", str(tree))
    spec = sizing.read_spec(args.limits)
    evaluations = sizing.size(spec).evaluations
    settings = len(spec.corners) * len(sizing.SETTINGS)
    medians = [f"{statistics.median(times[name]):.2f}" for name in predict.SPEED_COLUMNS[:4]]
    out = Path(args.out)
    out.write_text("# Wall time of davga-sizer size and predict on this machine and at a reference revision, "
                   "median of fresh processes\n"
                   "# generated by davga-sizer benchmark (make benchmark); regenerate it rather than edit it\n"
                   + ",".join(predict.SPEED_COLUMNS) + "\n"
                   + ",".join(medians + [commit[:7], str(args.runs), str(evaluations), str(settings),
                                         str(os.cpu_count())]) + "\n")
    print(f"wrote {out}")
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

    subckt = commands.add_parser("netlist", help="write the SPICE subcircuits of a design record")
    subckt.add_argument("design")
    subckt.add_argument("-o", "--out", required=True)
    subckt.add_argument("--params", metavar="FILE", help="also write the benches' parameters of a VGA record")
    subckt.add_argument("--limits", default=str(predict.LIMITS_FILE),
                        help="specification whose corners set the step bench's run (default: %(default)s)")
    subckt.set_defaults(run=cmd_netlist)

    margin = commands.add_parser("margins", help="print the headroom margins at the op bench's operating point")
    margin.add_argument("design")
    margin.add_argument("--op", metavar="FILE", help="operating point written by the op bench "
                        "(default: op.txt in $SIGNOFF_DIR)")
    margin.add_argument("--process", help="table corner (default: $SIGNOFF_PROCESS)")
    margin.add_argument("--temp", type=float, help="temperature in C (default: $SIGNOFF_TEMP)")
    margin.set_defaults(run=cmd_margins)

    for name, about, run in (("loop", "probe the main and boosting loops of a block netlist", cmd_loop),
                             ("cmloop", "probe the common-mode loop of a block netlist", cmd_cmloop)):
        probe_bench = commands.add_parser(name, help=about)
        probe_bench.add_argument("--netlist", help="the cells (default: $SIGNOFF_NETLIST)")
        probe_bench.add_argument("--header", help="models, corner and parameters (default: $SIGNOFF_HEADER)")
        probe_bench.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
        probe_bench.add_argument("--gset", help="gain setting in dB (default: $SIGNOFF_GSET)")
        probe_bench.add_argument("--cell", default="vga", help="the block's subcircuit")
        probe_bench.add_argument("--swapped", action="store_true", help="inject from the other side of each break")
        probe_bench.add_argument("--replace", action="append", metavar="FILE",
                                 help="take the subcircuits of FILE in place of those of the same name")
        probe_bench.set_defaults(run=run)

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
    sweep.add_argument("--width", nargs="+", type=float,
                       help="finger widths in um (default: every table width of each device)")
    sweep.add_argument("--jobs", type=int, default=spice.default_workers())
    sweep.add_argument("--run-dir", default="build/tables")
    sweep.set_defaults(run=cmd_tables)

    mismatch.register(commands)
    passives.register(commands)

    sizer = commands.add_parser("size", help="size the VGA from its specification at the worst corner")
    sizer.add_argument("limits", help="the specification, for example signoff/vga.limits.toml")
    sizer.add_argument("-o", "--out", required=True)
    sizer.add_argument("--strict", action="store_true", help="write nothing and fail when a limit is missed")
    sizer.set_defaults(run=cmd_size)

    predictor = commands.add_parser("predict", help="print the predicted figures of a sized VGA")
    predictor.add_argument("design")
    predictor.add_argument("--limits", default="signoff/vga.limits.toml")
    predictor.add_argument("--doc", help="also write the prediction page, for example doc/sizing.rst")
    predictor.add_argument("--speed", default=str(predict.SPEED_FILE))
    predictor.add_argument("--schematic", default=str(predict.SCHEMATIC_FILE),
                           help="figures of a sign-off run on the schematic, compared in the page")
    predictor.add_argument("--gainstep", default=str(gainstep.FIGURES_FILE),
                           help="figures of the gain-change transient, shown in the page")
    predictor.set_defaults(run=cmd_predict)

    copy = commands.add_parser("schematic-figures",
                               help="copy the schematic figures of a sign-off run for the prediction page")
    copy.add_argument("design")
    copy.add_argument("--from", dest="run_folder", default="build/signoff/vga", help="the run's folder")
    copy.add_argument("-o", "--out", default=str(predict.SCHEMATIC_FILE))
    copy.set_defaults(run=cmd_schematic_figures)

    transient = commands.add_parser("gainstep-figures",
                                    help="collect the gain-change figures of make gainstep's signoff sim runs")
    transient.add_argument("design")
    transient.add_argument("--from", dest="run_root", default="build/gainstep", help="the runs' root folder")
    transient.add_argument("-o", "--out", default=str(gainstep.FIGURES_FILE))
    transient.set_defaults(run=cmd_gainstep_figures)

    bench = commands.add_parser("benchmark", help="time size and predict and write the figures to data/")
    bench.add_argument("--limits", default="signoff/vga.limits.toml")
    bench.add_argument("--runs", type=int, default=3)
    bench.add_argument("-o", "--out", default=str(predict.SPEED_FILE))
    bench.add_argument("--reference", default=REFERENCE,
                       help="revision timed beside the working tree, from a git worktree (default: %(default)s)")
    bench.set_defaults(run=cmd_benchmark)

    plots = commands.add_parser("figures", help="draw the characterisation figures from the tables")
    plots.add_argument("-o", "--out", default="doc/figures")
    plots.set_defaults(run=cmd_figures)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (record.RecordError, kit.KitError, LayoutError, checks.CheckError, tables.TableError,
            mismatch.MismatchError, spice.SpiceError, passives.PassivesError, sizing.SizingError,
            predict.PredictError, model.ModelError, netlist.NetlistError, margins.MarginError, loop.LoopError,
            gainstep.GainstepError, BenchmarkError) as error:
        print(f"davga-sizer: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
