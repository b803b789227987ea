#!/usr/bin/env python3
"""The closed loop against the mismatch bench's estimate on the same seeds at tt:
python3 benches/mismatch_loop.py [--seeds N] [--jobs N] [--extracted]."""

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]


def figures(bench, seed, extracted=False):
    """Runs one bench at tt with one seed's mismatch and returns its printed figures."""
    command = [sys.executable, str(ROOT / "benches/corner.py"), bench, "tt", "--seed", str(seed)]
    command += ["--extracted"] if extracted else []
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"{bench} seed {seed} failed: {result.stderr.strip()}")
    found = dict(re.findall(r":\s*(\w+)\s*=\s*(\S+)\s*$", result.stdout, re.M))
    return {name: float(value) for name, value in found.items()}


def summary(values):
    """Mean, sample sigma and the value furthest from zero."""
    values = measure._series(values, "values")
    if values.size < 2:
        raise measure.MeasureError("a sigma needs at least two values")
    return float(values.mean()), float(values.std(ddof=1)), float(values[abs(values).argmax()])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=10)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--extracted", action="store_true", help="the extracted core in place of its schematic")
    args = parser.parse_args()

    seeds = range(1, args.seeds + 1)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        loops = pool.map(lambda seed: figures("calibration", seed, args.extracted), seeds)
        estimates = pool.map(lambda seed: figures("mismatch", seed, args.extracted), seeds)
        rows = list(zip(seeds, loops, estimates))

    print("seed  code  loop cut-off error %  estimate %  difference %")
    columns = {"loop": [], "estimate": [], "difference": []}
    for seed, loop, estimate in rows:
        loop_error = (loop["cutoff_mhz"] - 1) * 100
        difference = loop_error - estimate["cutoff_error_pct"]
        columns["loop"].append(loop_error)
        columns["estimate"].append(estimate["cutoff_error_pct"])
        columns["difference"].append(difference)
        print(f"{seed:4d}  {loop['code']:4.0f}  {loop_error:20.2f}  {estimate['cutoff_error_pct']:10.2f}  {difference:12.2f}")
    for name, values in columns.items():
        mean, sigma, extreme = summary(values)
        print(f"{name}: mean {mean:.2f} %, sigma {sigma:.2f} %, furthest from zero {extreme:.2f} %")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"mismatch-loop: {error}")
