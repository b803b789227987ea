#!/usr/bin/env python3
"""The model against the transistors: parameters from block runs at the corner, the model's
calibration and response, and the transistors' response at the code the model found."""

import math
import pathlib
import re
import sys

import calibration
import filterbench as fb
import measure
import model_parameters
import modelsim

PRECAL_CODE = 16  # the logic's code while rst_n is low
CODES = 32
RESPONSE = fb.ROOT / "benches/model/response.sv"

SWEEP = re.compile(r"^(precal|calibrated)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


# MODEL OUTPUT

def read_response(output):
    """The response bench's sweeps as {tag: (freq, h)}, with its code and calibration time."""
    sweeps = {"precal": ([], []), "calibrated": ([], [])}
    for line in output.splitlines():
        match = SWEEP.match(line)
        if not match:
            continue
        try:
            freq, real, imaginary = (float(field) for field in match.group(2, 3, 4))
        except ValueError as error:
            raise measure.MeasureError(f"garbled sweep line {line!r}") from error
        sweeps[match.group(1)][0].append(freq)
        sweeps[match.group(1)][1].append(complex(real, imaginary))
    for tag, (freq, h) in sweeps.items():
        if len(freq) < 3:
            raise measure.MeasureError(f"the {tag} sweep has {len(freq)} points")
    code = fb.value(output, "code")
    if code != int(code) or not 0 <= code < CODES:
        raise measure.MeasureError(f"code {code} is not a 5-bit code")
    return sweeps, int(code), fb.value(output, "done_us")


def response_arguments(parameters, vdd, range_number):
    """The response bench's arguments: its tables of one range, read from `parameters`."""
    tables = "parameters_half" if range_number else "parameters"
    return [f"+{tables}={parameters}", f"+vdd={vdd}", f"+range={range_number}"]


def run_cutoffs(executable, folder, name, parameters, corner, vdd, temperature, netlist, range_number=0):
    """(code, cut-off before calibration, cut-off after it) of the built response bench on
    `parameters`, tables of one range, which it reads from folder/NAME.txt."""
    path = pathlib.Path(folder) / f"{name}.txt"
    model_parameters.write_parameters(path, parameters, corner, vdd, temperature, netlist)
    output = modelsim.run(executable, response_arguments(path.name, vdd, range_number), folder, name)
    sweeps, code, _ = read_response(output)
    return code, measure.cutoff_hz(*sweeps["precal"]), measure.cutoff_hz(*sweeps["calibrated"])


def tuning_steps_pct(tables):
    """Smallest and largest step of the loop's transconductance sqrt(gm2 gm3) between
    neighbouring codes, in percent; omega0 moves with it."""
    loop = [math.sqrt(gm2 * gm3) for gm2, gm3 in zip(tables["gm2"], tables["gm3"])]
    steps = [(upper / lower - 1) * 100 for lower, upper in zip(loop, loop[1:])]
    return min(steps), max(steps)


# TRANSISTORS

def transistor_cutoff_hz(env, code):
    """The transistors' cut-off at a code; their response is kept as response_codeN.txt."""
    fb.run(calibration.ac_deck(env, code), f"transistors_code{code}", env)
    path = (env["dir"] / "response.txt").replace(env["dir"] / f"response_code{code}.txt")
    data = measure.read_wrdata(path)
    return measure.cutoff_hz(data["frequency"], data["response"])


def main():
    env = fb.environment()
    parameters = env["dir"] / "parameters.txt"
    model_parameters.extract(env, parameters)
    tables = model_parameters.read_parameters(parameters)

    executable = modelsim.build(modelsim.MODEL + [RESPONSE], "response", env["dir"])
    output = modelsim.run(executable, response_arguments(parameters, env["vdd"], fb.RANGE.number), env["dir"],
                          "response")
    sweeps, code, done_us = read_response(output)
    model_cutoff = measure.cutoff_hz(*sweeps["calibrated"])
    model_precal = measure.cutoff_hz(*sweeps["precal"])

    transistors = transistor_cutoff_hz(env, code)
    transistors_precal = transistor_cutoff_hz(env, PRECAL_CODE)
    step_min, step_max = tuning_steps_pct(tables)

    measure.print_figure("code", code)
    measure.print_figure("cutoff_mhz", model_cutoff / 1e6)
    measure.print_figure("transistor_cutoff_mhz", transistors / 1e6)
    measure.print_figure("cutoff_error_pct", (model_cutoff / transistors - 1) * 100)
    measure.print_figure("precal_cutoff_mhz", transistors_precal / 1e6)
    measure.print_figure("model_precal_cutoff_mhz", model_precal / 1e6)
    measure.print_figure("precal_error_pct", (model_precal / transistors_precal - 1) * 100)
    measure.print_figure("done_us", done_us)
    measure.print_figure("tuning_step_min_pct", step_min)
    measure.print_figure("tuning_step_max_pct", step_max)


if __name__ == "__main__":
    try:
        main()
    except (fb.BenchError, measure.MeasureError, modelsim.SimulationError) as error:
        sys.exit(f"model: {error}")
