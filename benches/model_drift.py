#!/usr/bin/env python3
"""The model's cut-off against temperature with and without a recalibration, and after a step of iref."""

import argparse
import collections
import concurrent.futures
import pathlib
import re
import sys

import numpy as np

import filterbench as fb
import measure
import model
import model_parameters
import modelsim

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/blocks"))

import sim_runs  # noqa: E402

CONFIG = ROOT / "records/filter.toml"
BENCH = "model_parameters"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot_low", "ss_cold_lowcap", "ff_cold_highcap", "ff_cold_low",
           "ff_hot_high")
TEMPERATURES = (-40, -30, -20, -10, 0, 10, 20, 27, 30, 40, 50, 60, 70, 80, 85)  # C, at tt
CALIBRATED_AT = (-40, 27, 85)
IREF_SCALES = (0.9, 1.1)
CODES = len(model_parameters.CODES)


# ARITHMETIC

def stepped_code(code, scale, units=fb.RANGES[0].filter_units):
    """The fractional code whose tail current is `scale` times that of `code`, for tails of
    I_u (units + code)."""
    if not scale > 0:
        raise measure.MeasureError(f"iref scale {scale} is not positive")
    return (units + np.asarray(code, dtype=float)) * scale - units


def table_at(values, codes):
    """A table over codes 0 to 31 at fractional codes, linear between codes and along the end
    segments beyond them."""
    values = measure._series(values, "table")
    if values.size != CODES:
        raise measure.MeasureError(f"a table has {values.size} codes, not {CODES}")
    codes = np.atleast_1d(np.asarray(codes, dtype=float))
    result = np.interp(codes, np.arange(CODES), values)
    below, above = codes < 0, codes > CODES - 1
    result[below] = values[0] + codes[below] * (values[1] - values[0])
    result[above] = values[-1] + (codes[above] - (CODES - 1)) * (values[-1] - values[-2])
    return result


def stepped_parameters(parameters, scale, units=fb.RANGES[0].filter_units):
    """The parameters after iref moves by `scale`: every table read at the stepped codes, the
    capacitors and the offset unchanged. Returns them and how many codes lie beyond 0 to 31."""
    codes = stepped_code(np.arange(CODES), scale, units)
    stepped = {key: parameters[key] for key in model_parameters.SCALARS}
    for key in model_parameters.TABLES:
        stepped[key] = table_at(parameters[key], codes)
    outside = int(np.count_nonzero((codes < 0) | (codes > CODES - 1)))
    return stepped, outside


def pinned_parameters(parameters, code):
    """Every table holds `code`'s entry at every code, so the model runs at `code` whatever its
    logic sets: its response before calibration is the response at `code`."""
    if code not in range(CODES):
        raise measure.MeasureError(f"code {code} out of range")
    pinned = {key: parameters[key] for key in model_parameters.SCALARS}
    for key in model_parameters.TABLES:
        pinned[key] = np.full(CODES, parameters[key][code])
    return pinned


def error_pct(cutoff_hz, target_hz=fb.RANGES[0].cutoff_hz):
    return (cutoff_hz / target_hz - 1) * 100


def worst(errors):
    """The error furthest from zero, with its key."""
    if not errors:
        raise measure.MeasureError("no errors to judge")
    key = max(errors, key=lambda item: abs(errors[item]))
    return key, errors[key]


# RUNS

Block = collections.namedtuple("Block", "parameters corner vdd temperature range")
HEADER = re.compile(r"^# corner (\S+), vdd (\S+) V, temperature (\S+) C$", re.M)
RANGE_LINE = re.compile(r"^# range ([01]), cut-off \S+ MHz$", re.M)


def conditions(path):
    """(corner, vdd, temperature, range) from the header that model_parameters writes."""
    try:
        text = pathlib.Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise measure.MeasureError(f"{path}: cannot read ({error})") from error
    found = HEADER.findall(text)
    if len(found) != 1:
        raise measure.MeasureError(f"{path}: no single line '# corner C, vdd V V, temperature T C'")
    ranges = RANGE_LINE.findall(text)
    if len(ranges) != 1:
        raise measure.MeasureError(f"{path}: no single line '# range R, cut-off F MHz'")
    corner, vdd, temperature = found[0]
    try:
        return corner, float(vdd), float(temperature), int(ranges[0])
    except ValueError:
        raise measure.MeasureError(f"{path}: garbled vdd {vdd!r} or temperature {temperature!r}") from None


def parameter_files(out, corners, at=(), simulate=True, jobs=2):
    """{run name: Block} of the model_parameters bench through signoff sim."""
    if simulate:
        try:
            sim_runs.sim(CONFIG, BENCH, out, corners, at, jobs=jobs)
        except sim_runs.RunError as error:
            raise measure.MeasureError(str(error)) from error
    folder = pathlib.Path(out) / "spec" / BENCH
    if not folder.is_dir():
        raise measure.MeasureError(f"no runs of {BENCH} in {out}")
    blocks = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        path = run / "parameters.txt"
        blocks[run.name] = Block(model_parameters.read_parameters(path), *conditions(path))
    if not blocks:
        raise measure.MeasureError(f"no runs of {BENCH} in {out}")
    return blocks


def pick(blocks, **wanted):
    """The one block whose conditions are `wanted`, such as corner="tt", temperature=-40."""
    found = [block for block in blocks.values()
             if all(getattr(block, key) == value for key, value in wanted.items())]
    if len(found) != 1:
        where = ", ".join(f"{key} {value}" for key, value in wanted.items())
        raise measure.MeasureError(f"{len(found)} block runs at {where}")
    return found[0]


class Model:
    """The model's response bench, built once and run on parameter sets."""

    def __init__(self, folder, jobs, range_number=0):
        self.folder = pathlib.Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.jobs = jobs
        self.range = range_number
        self.executable = modelsim.build(modelsim.MODEL + [model.RESPONSE], "response", self.folder)

    def run(self, tag, block, parameters=None):
        """(code, cut-off before calibration, cut-off after it) of the block's parameters, or of
        `parameters` at the block's corner."""
        parameters = block.parameters if parameters is None else parameters
        return model.run_cutoffs(self.executable, self.folder, tag, parameters, block.corner, block.vdd,
                                 block.temperature, f"model drift case {tag}", self.range)

    def run_all(self, cases):
        """{tag: run(...)} for cases of (tag, block[, parameters])."""
        unique = list({case[0]: case for case in cases}.values())
        with concurrent.futures.ThreadPoolExecutor(self.jobs) as pool:
            results = pool.map(lambda case: self.run(*case), unique)
            return {case[0]: result for case, result in zip(unique, results)}


def temperature_drift(model_runs, tables):
    """Codes and cut-offs over TEMPERATURES: a fresh search at each, and the code of each
    calibration temperature held."""
    fresh = model_runs.run_all([(f"tt_{t:g}C", tables[t]) for t in TEMPERATURES])
    codes = {t: fresh[f"tt_{t:g}C"][0] for t in CALIBRATED_AT}
    held = model_runs.run_all([(f"tt_{t:g}C_code{codes[c]}", tables[t],
                                pinned_parameters(tables[t].parameters, codes[c]))
                               for c in CALIBRATED_AT for t in TEMPERATURES])
    rows = {}
    for t in TEMPERATURES:
        code, _, cutoff = fresh[f"tt_{t:g}C"]
        rows[t] = {"code": code, "recal": cutoff,
                   **{c: held[f"tt_{t:g}C_code{codes[c]}"][1] for c in CALIBRATED_AT}}
    return codes, rows


def iref_steps(model_runs, corners, units=fb.RANGES[0].filter_units):
    """Code and cut-off after a fresh search at each corner, at the corner's parameters and after
    each iref step, with the codes that the steps push beyond the tables."""
    cases, outside = [], {}
    for corner, block in corners.items():
        cases.append((f"{corner}_iref1", block))
        for scale in IREF_SCALES:
            stepped, outside[corner, scale] = stepped_parameters(block.parameters, scale, units)
            cases.append((f"{corner}_iref{scale:g}", block, stepped))
    results = model_runs.run_all(cases)
    rows = {}
    for corner in corners:
        rows[corner] = {scale: results[f"{corner}_iref{scale:g}"] for scale in (1,) + IREF_SCALES}
    return rows, outside


# REPORT

def print_temperature(codes, rows, target_hz):
    print("Cut-off at tt against temperature (MHz), one calibration and a fresh search at each")
    held = "  ".join(f"code {codes[c]} from {c:g} C" for c in CALIBRATED_AT)
    print(f"temp C  code  recal    {held}")
    for t, row in rows.items():
        columns = "  ".join(f"{row[c] / 1e6:>{len(f'code {codes[c]} from {c:g} C')}.4f}" for c in CALIBRATED_AT)
        print(f"{t:6g}  {row['code']:4d}  {row['recal'] / 1e6:.4f}   {columns}")
    for name in ("recal",) + CALIBRATED_AT:
        errors = {t: error_pct(row[name], target_hz) for t, row in rows.items()}
        where, value = worst(errors)
        label = "recal" if name == "recal" else f"held_{name:g}C".replace("-", "m")
        measure.print_figure(f"drift_{label}_worst_pct", value)
        measure.print_figure(f"drift_{label}_worst_at_c", where)


def print_iref(rows, outside, target_hz):
    print("Cut-off after a fresh search, at the corner and after a step of iref (MHz)")
    print("corner             code  cut-off  | -10%: code  cut-off  | +10%: code  cut-off")
    errors = {}
    for corner, row in rows.items():
        cells = []
        for scale in (1,) + IREF_SCALES:
            code, _, cutoff = row[scale]
            cells.append(f"{code:4d}  {cutoff / 1e6:.4f}")
            if scale != 1:
                errors[corner, scale] = error_pct(cutoff, target_hz)
        print(f"{corner:16s}  {cells[0]}   |  {cells[1]}   |  {cells[2]}")
    for scale in IREF_SCALES:
        codes = {corner: outside[corner, scale] for corner in rows}
        print(f"iref x{scale:g}: {max(codes.values())} codes of 31 read beyond the tables")
    (corner, scale), value = worst(errors)
    print(f"worst after an iref step: {value:+.2f} % at {corner}, iref x{scale:g}")
    measure.print_figure("iref_step_worst_pct", value)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/records/model/drift")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--no-sim", action="store_true", help="read the block runs already in --out")
    parser.add_argument("--range", type=int, choices=(0, 1), default=0, help="the cut-off range, 1 for 0.5 MHz")
    args = parser.parse_args()
    bench_range = fb.RANGES[args.range]
    at = f"range={args.range}"

    temperatures = ",".join(f"{t:g}" for t in TEMPERATURES)
    runs = parameter_files(args.out / "temperature", ["tt"], [f"temp={temperatures}", at], not args.no_sim,
                           args.jobs)
    tables = {t: pick(runs, corner="tt", temperature=t, range=args.range) for t in TEMPERATURES}
    blocks = parameter_files(args.out / "corners", CORNERS, [at], simulate=not args.no_sim, jobs=args.jobs)
    corners = {corner: pick(blocks, corner=corner, range=args.range) for corner in CORNERS}

    model_runs = Model(args.out / "model", args.jobs, args.range)
    print(f"Range {args.range}, cut-off {bench_range.cutoff_hz / 1e6:g} MHz")
    print_temperature(*temperature_drift(model_runs, tables), bench_range.cutoff_hz)
    print_iref(*iref_steps(model_runs, corners, bench_range.filter_units), bench_range.cutoff_hz)


if __name__ == "__main__":
    try:
        main()
    except (fb.BenchError, measure.MeasureError, modelsim.SimulationError) as error:
        sys.exit(f"model_drift: {error}")
