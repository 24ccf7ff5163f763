#!/usr/bin/env python3
# Small-signal model reference
# Writes model_reference.json from the pure-Python model of a past commit: python3 tests/cases/model_reference.py
import argparse
import dataclasses
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from davga_sizer import cmstep, model

ROOT = Path(__file__).resolve().parents[2]
OUT = Path(__file__).resolve().with_name("model_reference.json")
COMMIT = "935c201"
CORNERS = ("tt", "ss_hot", "ff_cold")
LOOPS = {"main": "main_return", "boost": "boost_return", "whole": "whole_return", "cm": "cm_return"}
STEP_STRIDE = 100


def say(message: str) -> None:
    print(f"model reference: {message}", flush=True)


def half_fields(half) -> dict:
    return dataclasses.asdict(half)


def half_from(fields: dict):
    pieces = {name: tuple(tuple(piece) for piece in fields[name]) for name in ("ladder", "spur")}
    return model.Half(**{**fields, **pieces})


def _margin(margin) -> dict | None:
    return None if margin is None else dataclasses.asdict(margin)


def figures(half) -> dict:
    """Every figure that sizing and predict take from the model for one half, as plain numbers."""
    found = {}

    # Closed loop
    gain = model.closed_loop(half, model.GAIN_HZ)
    found["gain_100k"] = abs(gain)
    found["gain_100k_degrees"] = model.unwrap([gain])[0]
    try:
        found["bandwidth_hz"] = model.bandwidth(model.response(model.closed_loop, half))
    except model.ModelError as error:
        found["bandwidth_hz"] = {"error": str(error)}
    found["peaking_db"] = model.peaking(model.closed_loop, half)

    # Loops, swept from 1 kHz as the corner figures sweep them
    for name, function_name in LOOPS.items():
        values = model.response(getattr(model, function_name), half, model.LOOP_SWEEP_HZ)
        try:
            found[f"pm_{name}"] = _margin(model.phase_margin(values[model.LOOP_START_POINTS:]))
        except model.ModelError as error:
            found[f"pm_{name}"] = {"error": str(error)}
        try:
            found[f"gm_{name}"] = _margin(model.gain_margin(values))
        except model.ModelError as error:
            found[f"gm_{name}"] = {"error": str(error)}
    found["boost_gain_100k"] = abs(model.boost_return(half, model.GAIN_HZ))
    found["cm_gain_1k"] = abs(model.cm_return(half, model.CM_GAIN_HZ))
    found["sense_pole_hz"] = model.sense_pole_hz(half)

    # Common-mode step, measured as the sizer measures it
    try:
        response = model.cm_step(half)
        step = cmstep.measure(response.time, response.out, response.final, 0.0)
        found["step"] = {"final": response.final, "slowest_s": response.slowest_s, "settle_s": step.settle_s,
                         "overshoot_pct": step.overshoot_pct, "peak_v": step.peak_v,
                         "samples": [float(value) for value in response.out[::STEP_STRIDE]]}
    except (model.ModelError, cmstep.CmstepError) as error:
        found["step"] = {"error": str(error)}

    found["noise"] = model.input_noise(half)
    return found


def cases(tree: Path) -> list[dict]:
    from davga_sizer import passives, record, sizing

    design = record.load(tree / "designs" / "vga.toml")
    spec = sizing.read_spec(tree / "signoff" / "vga.limits.toml")
    data = passives.load()
    factors = sizing.scales(design, spec, data)
    found = []
    for corner in CORNERS:
        op = sizing.operating_point(design, spec.corner(corner), data, factors[corner])
        for setting, quarters in zip(sizing.SETTINGS, design.block.taps_quarters):
            half = sizing.half_circuit(design, op, quarters, data)
            found.append({"corner": corner, "setting": setting, "half": half_fields(half), "figures": figures(half)})
            say(f"{corner} {setting} dB: {len(found[-1]['figures'])} figures")
    return found


def inside(tree: Path, commit: str, out: Path) -> None:
    import davga_sizer

    # Refuse to run on any package but the worktree's own
    if Path(davga_sizer.__file__).resolve().parents[2] != tree.resolve():
        raise SystemExit(f"model reference: davga_sizer comes from {davga_sizer.__file__}, not {tree}")
    body = {"generated": f"by python3 tests/cases/model_reference.py from the model at commit {commit}; "
                         "regenerate it rather than edit it",
            "commit": commit, "design": "designs/vga.toml", "cases": cases(tree)}
    out.write_text(json.dumps(body, indent=1) + "\n")


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--commit", default=COMMIT)
    parser.add_argument("-o", "--out", default=str(OUT))
    parser.add_argument("--inside", metavar="TREE", help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.inside:
        inside(Path(args.inside), args.commit, Path(args.out))
        return 0

    # Resolve the commit, then run this script again on its own worktree
    commit = subprocess.run(["git", "rev-parse", "--verify", f"{args.commit}^{{commit}}"], cwd=ROOT, check=True,
                            capture_output=True, text=True).stdout.strip()
    with tempfile.TemporaryDirectory() as folder:
        tree = Path(folder) / "tree"
        subprocess.run(["git", "worktree", "add", "--detach", str(tree), commit], cwd=ROOT, check=True,
                       stdout=subprocess.DEVNULL)
        try:
            say(f"building the halves and figures at {commit[:12]} in {tree}")
            env = dict(os.environ, PYTHONPATH=str(tree / "src"), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
            subprocess.run([sys.executable, str(Path(__file__).resolve()), "--inside", str(tree), "--commit", commit,
                            "--out", str(Path(args.out).resolve())], cwd=tree, env=env, check=True)
        finally:
            subprocess.run(["git", "worktree", "remove", "--force", str(tree)], cwd=ROOT, check=True)
    say(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
