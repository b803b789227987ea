#!/usr/bin/env python3
"""Step of out when the filter's code changes at a carry, with in at vcm."""

import os
import pathlib
import sys
from collections.abc import Mapping

import numpy as np

import filterbench as fb
import measure

STEPS = ((7, 8), (15, 16), (23, 24))
SETTLE = 0.2e-6  # the operating point holds; this only shows that out is flat before the step
WINDOW = 2e-6  # out within 10 uV of its final value by 0.92 us, the bias lines by 0.14 us (ss_hot)
EDGE = 1e-9
MAX_STEP = 2e-9  # 0.5 ns moved no figure at tt by more than 0.5 uV


def cell_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise fb.BenchError("missing environment: PDK_ROOT")
    path = pathlib.Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise fb.BenchError(f"no standard-cell library at {path}")
    return path


def step_name(old, new):
    return f"step_{old}_{new}"


def deck(env):
    bit_params = []
    for prefix, name in (("o", "old"), ("n", "new")):
        bit_params += [f".param {prefix}{bit}={{floor({name}/{2 ** bit}) - 2*floor({name}/{2 ** (bit + 1)})}}"
                       for bit in range(5)]
    drives = []
    for bit in range(5):
        drives += [
            f"vcode{bit} code{bit}_a 0 pwl(0 {{o{bit}*vdd}} {SETTLE:.4g} {{o{bit}*vdd}} "
            f"{SETTLE + EDGE:.4g} {{n{bit}*vdd}})",
            f"xbuffer{bit} code{bit}_a 0 0 vdig vdig code{bit} sky130_fd_sc_hd__buf_2",
            f"vtrial{bit} trial{bit} 0 {{o{bit}*vdd}}",
        ]
    # The code is saved beside out to show that each step took place.
    runs = []
    for old, new in STEPS:
        runs += [
            f"alterparam old = {old}",
            f"alterparam new = {new}",
            "reset",
            "save v(out) v(code0) v(code1) v(code2) v(code3) v(code4)",
            f"tran {EDGE / 4:.4g} {SETTLE + WINDOW:.4g} 0 {MAX_STEP:.4g}",
            f"let code_value = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4))/{env['vdd']}",
            "let output = v(out)",
            f"wrdata {step_name(old, new)}.txt output code_value",
            "destroy all",
        ]
    newline = "\n"
    return f"""code step of the filter at a carry
{fb.includes(env)}
.include {cell_library()}
.param old=7 new=8
{newline.join(bit_params)}

{fb.references()}
* INPUT AT REST, TRIAL AT THE OLD CODE, PHASES AS AFTER A CALIBRATION
vin_source in_s 0 {{vdd/2}}
rin in_s in 1k
vdig vdig 0 {{vdd}}
vhigh high 0 {{vdd}}
{fb.half_source()}
* CODE THROUGH THE LOGIC'S OUTPUT BUFFERS, 1 NS EDGES
{newline.join(drives)}

* DUT
xfilter in out vcm vstep vthr iref code0 code1 code2 code3 code4 trial0 trial1 trial2 trial3 trial4 half
+ 0 0 high 0 0 decision vdd 0 filter

{fb.control_block(newline.join(runs))}"""


# MEASUREMENT

def excursion_mv(time, v, step_at, window):
    """Largest |v - v(step_at)| from step_at to step_at + window, in mV."""
    time, v = measure._waveform(time, v)
    step_at = measure._scalar(step_at, "step_at")
    window = measure._positive(window, "window")
    if not time[0] < step_at or time[-1] < (step_at + window) * (1 - measure.GRID_TOLERANCE):
        raise measure.MeasureError(f"record {time[0]:g} to {time[-1]:g} s does not hold the step at"
                                   f" {step_at:g} s and {window:g} s after it")
    # wrdata's last time may fall a rounding short of the window's end
    stop = min(step_at + window, float(time[-1]))
    return 1e3 * measure.excursion(time, v, measure.level_at(time, v, step_at), step_at, stop)


def check_code(time, code, old, new, step_at):
    """The code must read old up to the step and new at the end of the record."""
    time, code = measure._waveform(time, code)
    start = code[time < step_at]
    if start.size == 0 or np.max(np.abs(start - old)) > 0.1:
        raise measure.MeasureError(f"the code does not hold {old} before the step")
    if abs(code[-1] - new) > 0.1:
        raise measure.MeasureError(f"the code ends at {code[-1]:.2f}, not {new}")


def step_figure(path, old, new, step_at=SETTLE, window=WINDOW):
    """Excursion of out in mV from a wrdata file of one step."""
    data = measure.read_wrdata(path)
    for name in ("time", "output", "code_value"):
        if name not in data:
            raise measure.MeasureError(f"{path}: no vector {name}")
    check_code(data["time"], data["code_value"], old, new, step_at)
    return excursion_mv(data["time"], data["output"], step_at, window)


def worst_step(figures):
    """(name, value) of the largest step."""
    if not isinstance(figures, Mapping) or not figures:
        raise measure.MeasureError("figures must be a non-empty mapping of names to steps")
    names = list(figures)
    values = measure._series([figures[name] for name in names], "figures")
    if np.any(values < 0):
        raise measure.MeasureError("an excursion cannot be negative")
    index = int(np.argmax(values))
    return names[index], float(values[index])


def main():
    env = fb.environment()
    fb.run(deck(env), "code_step", env)
    figures = {f"{step_name(old, new)}_mv": step_figure(env["dir"] / f"{step_name(old, new)}.txt", old, new)
               for old, new in STEPS}
    for name, value in figures.items():
        measure.print_figure(name, value)
    measure.print_figure("step_mv", worst_step(figures)[1])


if __name__ == "__main__":
    try:
        main()
    except (fb.BenchError, measure.MeasureError) as error:
        sys.exit(f"code_step: {error}")
