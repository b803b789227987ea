#!/usr/bin/env python3
"""The calibration logic through the stock OpenROAD flow on sky130hd, at its slow and fast corners."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
DESIGN_DIR = Path("sky130hd") / "calibration" / "base"
METRICS_TOLERANCE_NS = 1e-3

# The stock reports give only the worst slack over both corners, so each corner is read
# out of the final database here, with the flow's own loader, SDC and SPEF.
READOUT = """source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -max -corner $corner]
  set hold [sta::worst_slack -min -corner $corner]
  puts [format "corner_slack %s setup %.4f hold %.4f" $corner $setup $hold]
}
"""

DRC_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
SLACK_LINE = re.compile(r"corner_slack (\S+) setup (\S+) hold (\S+)\s*$")
LARGEST_SLACK_NS = 1e6  # OpenSTA gives 1e30 where no path is timed


class FlowError(RuntimeError):
    """The flow failed, or one of its reports is missing or unreadable."""


# REPORT READERS

def _read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"{path}: cannot read ({error})") from error


def _counts(lines, tag, pattern, path):
    """(line index, count) of every line carrying tag, each of which must parse."""
    found = []
    for index, line in enumerate(lines):
        if tag not in line:
            continue
        match = pattern.search(line)
        if not match:
            raise FlowError(f"{path}:{index + 1}: cannot read {line.strip()!r}")
        found.append((index, int(match.group(1))))
    return found


def route_violations(path):
    """DRC violations after the last detailed routing pass plus the nets that break the antenna rule."""
    lines = _read(path).splitlines()
    drc = _counts(lines, "DRT-0199", DRC_LINE, path)
    antenna = _counts(lines, "ANT-0002", ANTENNA_LINE, path)
    if not drc:
        raise FlowError(f"{path}: no DRC count from detailed routing")
    if not antenna:
        raise FlowError(f"{path}: no antenna check")

    # the antenna check that counts is the one after the last routing pass
    if antenna[-1][0] < drc[-1][0]:
        raise FlowError(f"{path}: no antenna check after the last routing pass")
    return drc[-1][1] + antenna[-1][1]


def _slack(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{path}:{line_number}: slack {text!r} is not a number") from None
    if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
        raise FlowError(f"{path}:{line_number}: slack {text} means no path was timed")
    return value


def corner_slacks(path, corners=CORNERS):
    """{corner: (setup, hold)} in ns from the read-out, every corner exactly once."""
    slacks = {}
    for index, line in enumerate(_read(path).splitlines()):
        if not line.startswith("corner_slack"):
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"{path}:{index + 1}: cannot read {line.strip()!r}")
        corner = match.group(1)
        if corner in slacks:
            raise FlowError(f"{path}:{index + 1}: corner {corner} given twice")
        slacks[corner] = (_slack(match.group(2), path, index + 1), _slack(match.group(3), path, index + 1))
    if set(slacks) != set(corners):
        raise FlowError(f"{path}: corners {sorted(slacks)} read, {sorted(corners)} expected")
    return slacks


def worst_slacks(slacks):
    """((corner, setup), (corner, hold)) of the least slack over the corners."""
    if not slacks:
        raise FlowError("no corners to compare")
    setup = measure.worst_corner({corner: value[0] for corner, value in slacks.items()}, limit_min=0)
    hold = measure.worst_corner({corner: value[1] for corner, value in slacks.items()}, limit_min=0)
    return setup, hold


def check_metrics(path, setup, hold):
    """The flow's own worst slacks over both corners must be the read-out's."""
    try:
        metrics = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from error
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    for name, value in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        reported = metrics.get(name)
        if isinstance(reported, bool) or not isinstance(reported, (int, float)):
            raise FlowError(f"{path}: no number under {name}")
        if abs(reported - value) > METRICS_TOLERANCE_NS:
            raise FlowError(f"{path}: {name} is {reported} ns but the read-out gives {value} ns")


# FLOW

def run_flow(work, log_path, *arguments):
    with open(log_path, "a") as log:
        result = subprocess.run(["sh", str(RUN_SCRIPT), str(work), *arguments],
                                stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = "\n".join(_read(log_path).splitlines()[-20:])
        raise FlowError(f"flow/run.sh {' '.join(arguments)} exited with {result.returncode}\n{tail}")


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("missing environment: SIGNOFF_DIR")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = folder / "orfs"
    log_path = folder / "flow.log"
    folder.mkdir(parents=True, exist_ok=True)
    log_path.write_text("")

    # its own output stays in flow.log, where no line can pass for a figure
    run_flow(work, log_path)
    readout = folder / "slack.tcl"
    readout.write_text(READOUT)
    run_flow(work, log_path, "run", f"RUN_SCRIPT={readout}", "RUN_LOG_NAME_STEM=slack")

    logs = work / "logs" / DESIGN_DIR
    violations = route_violations(logs / "5_2_route.log")
    slacks = corner_slacks(logs / "slack.log")
    (setup_corner, setup), (hold_corner, hold) = worst_slacks(slacks)
    check_metrics(logs / "6_report.json", setup, hold)

    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"corner {corner}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    measure.print_figure("violations", violations)
    measure.print_figure("setup_slack_ns", setup)
    measure.print_figure("hold_slack_ns", hold)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, measure.MeasureError) as error:
        sys.exit(f"flow: {error}")
