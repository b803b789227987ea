#!/usr/bin/env python3
"""Cut-off before and after calibration over mismatch draws of the model's parameters.

python3 benches/model_mismatch.py NOMINAL SAMPLE... --draws 300 --out FOLDER

NOMINAL is the parameter file at tt without mismatch and each SAMPLE one at tt with a mismatch
seed, all from the model bench's block runs. Each draw is the nominal set plus a random
combination of the samples' deviations, so the draws keep the samples' correlations (the DAC's
reference moves every OTA together, and the search takes that out).
"""

import argparse
import concurrent.futures
import math
import pathlib
import sys

import numpy as np

import measure
import model
import model_parameters
import modelsim

SEED = 1
COMPARATOR_SIGMA = 1.11e-3  # V, make comparator-offset at tt, mismatch samples 1 to 20
KEYS = model_parameters.SCALARS + model_parameters.TABLES


def deviations(nominal, samples):
    """Relative deviation of every entry of each sample from the nominal set, one row a sample."""
    if len(samples) < 2:
        raise measure.MeasureError("mismatch draws need at least two samples")
    rows = []
    for sample in samples:
        row = []
        for key in KEYS:
            if key == "offset":
                continue
            base, value = np.atleast_1d(nominal[key]), np.atleast_1d(sample[key])
            row.extend(value / base - 1)
        rows.append(row)
    return np.array(rows)


def draw(nominal, samples, count, rng):
    """`count` parameter sets: nominal * (1 + mean + w (D - mean) / sqrt(K - 1)) with w ~ N(0, I),
    which has the samples' mean and covariance; the comparator offset is drawn apart."""
    rows = deviations(nominal, samples)
    mean = rows.mean(axis=0)
    centred = (rows - mean) / math.sqrt(len(rows) - 1)
    sets = []
    for _ in range(count):
        deviation = mean + rng.standard_normal(len(rows)) @ centred
        parameters, index = {}, 0
        for key in KEYS:
            if key == "offset":
                parameters[key] = COMPARATOR_SIGMA * rng.standard_normal()
                continue
            base = np.atleast_1d(nominal[key]).astype(float)
            value = base * (1 + deviation[index:index + base.size])
            index += base.size
            parameters[key] = value if base.size > 1 else float(value[0])
        sets.append(parameters)
    return sets


def summary(values):
    values = measure._series(values, "values")
    return {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
            "min": float(values.min()), "max": float(values.max())}


def run_draw(executable, folder, index, parameters):
    return model.run_cutoffs(executable, folder, f"draw{index:03d}", parameters, "tt", 1.8, 27,
                             f"mismatch draw {index}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("nominal", type=pathlib.Path)
    parser.add_argument("samples", type=pathlib.Path, nargs="+")
    parser.add_argument("--draws", type=int, default=300)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args()

    nominal = model_parameters.read_parameters(args.nominal)
    samples = [model_parameters.read_parameters(path) for path in args.samples]
    sets = draw(nominal, samples, args.draws, np.random.default_rng(SEED))

    args.out.mkdir(parents=True, exist_ok=True)
    executable = modelsim.build(modelsim.MODEL + [model.RESPONSE], "response", args.out)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda item: run_draw(executable, args.out, *item), enumerate(sets)))

    with open(args.out / "draws.txt", "w") as table:
        table.write("# draw code precal_mhz calibrated_mhz\n")
        for index, (code, precal, calibrated) in enumerate(results):
            table.write(f"{index} {code} {precal / 1e6:.5f} {calibrated / 1e6:.5f}\n")

    codes = [code for code, _, _ in results]
    print(f"draws = {len(results)} from {len(samples)} samples, seed {SEED}")
    print(f"code: {min(codes)} to {max(codes)}")
    for name, column in (("precal_mhz", 1), ("calibrated_mhz", 2)):
        figures = summary([result[column] / 1e6 for result in results])
        print(f"{name}: mean {figures['mean']:.4f}, sigma {figures['sigma']:.4f}, "
              f"{figures['min']:.4f} to {figures['max']:.4f}")
    outside = sum(not 0.95e6 <= result[2] <= 1.05e6 for result in results)
    print(f"calibrated outside 0.95 to 1.05 MHz: {outside} of {len(results)}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, modelsim.SimulationError) as error:
        sys.exit(f"model_mismatch: {error}")
