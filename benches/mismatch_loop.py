#!/usr/bin/env python3
"""The closed loop against the mismatch bench's estimate on the same samples at tt:
python3 benches/mismatch_loop.py [--samples N] [--jobs N] [--out FOLDER]."""

import argparse
import pathlib
import sys

import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/blocks"))

import sim_runs  # noqa: E402

CONFIG = ROOT / "records/filter.toml"


def sample_figures(bench, samples, jobs, out):
    """{sample: figures} of `bench` at tt over signoff's first `samples` mismatch samples."""
    try:
        runs = sim_runs.sim(CONFIG, bench, out, ["tt"], samples=samples, jobs=jobs)
    except sim_runs.RunError as error:
        raise measure.MeasureError(str(error)) from error
    return by_sample(runs, "tt", samples)


def by_sample(runs, corner, samples):
    """{sample: figures} from run folders named CORNER_sample_N; every sample 1 to N must be there."""
    found = {}
    for name, figures in runs.items():
        prefix, _, sample = name.rpartition("_sample_")
        if prefix != corner or not sample.isdigit():
            raise measure.MeasureError(f"run {name} is no sample at {corner}")
        found[int(sample)] = figures
    if sorted(found) != list(range(1, samples + 1)):
        raise measure.MeasureError(f"samples {sorted(found)} are not 1 to {samples}")
    return found


def figure(figures, name, sample):
    if name not in figures:
        raise measure.MeasureError(f"sample {sample} printed no {name}")
    return figures[name]


def summary(values):
    """Mean, sample sigma and the value furthest from zero."""
    values = measure._series(values, "values")
    if values.size < 2:
        raise measure.MeasureError("a sigma needs at least two values")
    return float(values.mean()), float(values.std(ddof=1)), float(values[abs(values).argmax()])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/records/mismatch-loop")
    args = parser.parse_args()

    loops = sample_figures("calibration", args.samples, args.jobs, args.out / "calibration")
    estimates = sample_figures("mismatch", args.samples, args.jobs, args.out / "mismatch")

    print("sample  code  loop cut-off error %  estimate %  difference %")
    columns = {"loop": [], "estimate": [], "difference": []}
    for sample in range(1, args.samples + 1):
        loop, estimate = loops[sample], estimates[sample]
        loop_error = (figure(loop, "cutoff_mhz", sample) - 1) * 100
        estimate_error = figure(estimate, "cutoff_error_pct", sample)
        difference = loop_error - estimate_error
        columns["loop"].append(loop_error)
        columns["estimate"].append(estimate_error)
        columns["difference"].append(difference)
        print(f"{sample:6d}  {figure(loop, 'code', sample):4.0f}  {loop_error:20.2f}  {estimate_error:10.2f}"
              f"  {difference:12.2f}")
    for name, values in columns.items():
        mean, sigma, extreme = summary(values)
        print(f"{name}: mean {mean:.2f} %, sigma {sigma:.2f} %, furthest from zero {extreme:.2f} %")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"mismatch-loop: {error}")
