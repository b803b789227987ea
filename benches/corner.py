#!/usr/bin/env python3
"""Runs a command bench of the whole filter at a corner of the block benches' table, crossings
included: python3 benches/corner.py BENCH CORNER [--seed N] [--extracted] [--out FOLDER] [--check]. Its
figures are printed with the tag, and the model's parameters go to parameters.txt in the run folder."""

import argparse
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/blocks"))

import run  # noqa: E402  the block benches' corner table and kit header

CELLS = ("ota", "dac", "comparator")
EXTRACTED = ROOT / "build/extracted/core.spice"  # written by `signoff extract signoff/core.toml core`
BENCHES = ("calibration", "mismatch", "noise", "hd3", "model", "model_parameters")

# The kit's own start-up settings for ngspice.
SPICEINIT = """set ng_nomodcheck
set num_threads=1
set ngbehavior=hsa
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("corner", choices=sorted(run.CORNERS))
    parser.add_argument("--seed", type=int)
    parser.add_argument("--extracted", action="store_true", help="the extracted core in place of its schematic")
    parser.add_argument("--out", metavar="FOLDER", help="run folder, build/corners/BENCH/TAG by default")
    parser.add_argument("--check", action="store_true", help="model_parameters: check the interpolation and response")
    args = parser.parse_args()
    if args.check and args.bench != "model_parameters":
        parser.error("--check belongs to model_parameters")

    tag = args.corner if args.seed is None else f"{args.corner}_seed{args.seed}"
    if args.extracted:
        tag += "_extracted"
    folder = pathlib.Path(args.out).resolve() if args.out else ROOT / "build/corners" / args.bench / tag
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "header.spice").write_text(run.header(args.corner, args.seed))
    cells = [(ROOT / "circuit" / f"{cell}.spice").read_text() for cell in CELLS]
    if args.extracted:
        if not EXTRACTED.is_file():
            sys.exit(f"{EXTRACTED} is missing: run `signoff extract signoff/core.toml core`")
        cells[0] = EXTRACTED.read_text()
    (folder / "cells.spice").write_text("\n".join(cells))

    _, vdd, temp, _, _ = run.CORNERS[args.corner]
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                       SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp), SIGNOFF_CORNER=args.corner,
                       SIGNOFF_SEED=str(args.seed or 0))
    command = [sys.executable, str(ROOT / "benches" / f"{args.bench}.py")]
    if args.bench == "model_parameters":
        command.append(str(folder / "parameters.txt"))
        if args.check:
            command.append("--check")
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        print(f"{args.bench} {tag}: {line}")
    if result.returncode != 0:
        sys.exit(f"{args.bench} at {tag} failed: {result.stderr.strip()}")


if __name__ == "__main__":
    main()
