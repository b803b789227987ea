#!/usr/bin/env python3
"""The calibration logic inside the real-number model, judged by its own self-checking bench."""

import os
import pathlib
import re
import sys

import measure
import modelsim

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/logic/bench.sv"
PARAMETERS = ROOT / "model/parameters/tt.txt"
PARAMETERS_HALF = ROOT / "model/parameters/tt_half.txt"

COUNT = re.compile(r"^(cases|failures)\s*=(.*)$")
FAILURE = "FAIL "


class LogicError(RuntimeError):
    """The bench could not be built or run, or its output cannot be read."""


def counts(output):
    """Cases and failures that the bench printed; a missing, repeated or garbled count raises,
    as does a failure count that differs from the failure lines listed."""
    found = {}
    for line in output.splitlines():
        match = COUNT.match(line.strip())
        if not match:
            continue
        name, text = match.group(1), match.group(2).strip()
        if name in found:
            raise LogicError(f"{name} is printed twice")
        if not text.isdigit():
            raise LogicError(f"garbled count: {line.strip()!r}")
        found[name] = int(text)
    for name in ("cases", "failures"):
        if name not in found:
            raise LogicError(f"the bench printed no {name} count")
    if found["cases"] == 0:
        raise LogicError("the bench ran no case")
    listed = sum(1 for line in output.splitlines() if line.startswith(FAILURE))
    if listed != found["failures"]:
        raise LogicError(f"the bench counts {found['failures']} failures but lists {listed}")
    return found["cases"], found["failures"]


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise LogicError("missing environment: SIGNOFF_DIR")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # LOGIC_PARAMETERS and LOGIC_PARAMETERS_HALF name other parameter files, for runs outside
    # sign-off
    parameters = pathlib.Path(os.environ.get("LOGIC_PARAMETERS", PARAMETERS)).resolve()
    parameters_half = pathlib.Path(os.environ.get("LOGIC_PARAMETERS_HALF", PARAMETERS_HALF)).resolve()
    for path in (parameters, parameters_half):
        if not path.is_file():
            raise LogicError(f"no model parameters at {path}")

    executable = modelsim.build([*modelsim.MODEL, BENCH], "bench", folder)
    output = modelsim.run(executable, [f"+parameters={parameters}", f"+parameters_half={parameters_half}"],
                          folder, "logic")
    cases, failures = counts(output)

    # the full output stays in logic.log, where no line can pass for a figure
    for line in output.splitlines():
        if line.startswith((FAILURE, "note: ")):
            print(line)
    measure.print_figure("failures", failures)
    measure.print_figure("cases", cases)


if __name__ == "__main__":
    try:
        main()
    except (LogicError, modelsim.SimulationError, measure.MeasureError) as error:
        sys.exit(f"logic: {error}")
