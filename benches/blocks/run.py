#!/usr/bin/env python3
"""Runs one block bench at one corner: python3 benches/blocks/run.py DECK CORNER [--seed N]."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# name: process, vdd, temp, res and cap
CORNERS = {
    "tt": ("tt", 1.8, 27, "nom", "nom"),
    "tt_hot": ("tt", 1.8, 85, "nom", "nom"),
    "ss_cold": ("ss", 1.7, -40, "high", "high"),
    "ss_hot": ("ss", 1.7, 85, "high", "high"),
    "ff_cold": ("ff", 1.9, -40, "low", "low"),
    "ff_hot_low": ("ff", 1.7, 85, "low", "low"),
    "ss_cold_lowcap": ("ss", 1.7, -40, "low", "low"),
    "ff_cold_highcap": ("ff", 1.9, -40, "high", "high"),
    "ff_cold_low": ("ff", 1.7, -40, "low", "low"),
}

def header(corner, seed):
    process, vdd, temp, res, cap = CORNERS[corner]
    mismatch = 1 if seed is not None else 0
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    lines = [
        f".param MC_MM_SWITCH={mismatch} MC_PR_SWITCH=0 corner_factor=1",
        ".param process_mc_factor=1 mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{res}.spice",
        f".include {KIT}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {KIT}/continuous/models_{part}.spice")
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/{rescap}.spice",
        f".include {KIT}/rescap/{rescap}__lin.spice",
        f".option seed={seed if seed is not None else 1}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


class RunError(Exception):
    pass


def run(deck, corner, seed=None, settings=(), folder=None, data=None):
    """Runs DECK at CORNER in FOLDER and returns the folder and the figures the deck printed.

    A deck that writes a waveform file for a measurement names it as DATA and may print no
    figures. Any failure raises RunError.
    """
    deck = pathlib.Path(deck).resolve()
    if corner not in CORNERS:
        raise RunError(f"unknown corner {corner}")
    tag = corner if seed is None else f"{corner}_seed{seed}"
    text = deck.read_text().replace("ROOT", str(ROOT))
    for item in settings:
        name, _, value = item.partition("=")
        text, count = re.subn(rf"^\.param {name}=\S+", f".param {name}={value}", text, flags=re.M)
        if count != 1:
            raise RunError(f"{deck.name} has no line '.param {name}=...'")
        tag += f"_{name}{value}"
    folder = pathlib.Path(folder).resolve() if folder else ROOT / "build/blocks" / deck.stem / tag
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, seed))
    (folder / "run.sp").write_text(text)
    if data:
        (folder / data).unlink(missing_ok=True)

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = [line.strip() for line in result.stdout.splitlines()
               if re.match(r"^\s*\w+\s*=\s*[-+0-9.eE]+\s*$", line)]
    failed = result.returncode != 0 or re.search(r"^Error|failed!", result.stdout + result.stderr, re.M)
    if failed or not (figures or data):
        raise RunError(f"{deck.name} at {tag} failed; see {folder / 'run.log'}")
    if data and not (folder / data).is_file():
        raise RunError(f"{deck.name} at {tag} wrote no {data}; see {folder / 'run.log'}")
    return folder, [f"{tag}: {line}" for line in figures]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--seed", type=int)
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="replaces .param NAME=... in the deck")
    parser.add_argument("--out", metavar="FOLDER", help="run folder, build/blocks/DECK/CORNER by default")
    parser.add_argument("--data", metavar="FILE", help="waveform file the deck must write in its folder")
    args = parser.parse_args()
    try:
        folder, figures = run(args.deck, args.corner, args.seed, args.set, args.out, args.data)
    except RunError as error:
        sys.exit(str(error))
    for line in figures:
        print(line)
    if args.data:
        print(f"{args.corner}: data in {folder / args.data}")


if __name__ == "__main__":
    main()
