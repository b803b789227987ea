#!/usr/bin/env python3
"""Outputs of the calibration logic after rst_n is asserted and released, from power-up, in Icarus."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/calibration.sv", ROOT / "benches/reset/bench.sv"]

# The power-up sample must hold unknowns, or the reset has nothing to clear. In the asleep
# sample pd is high in reset, so sleep must be 1 as well as known.
SAMPLES = ("powerup", "asserted", "asleep", "released")
JUDGED = ("asserted", "asleep", "released")
OUTPUTS = (("code", 5), ("trial", 5), ("half", 1), ("sleep", 1), ("autozero", 1), ("reset", 1), ("integrate", 1),
           ("strobe", 1), ("busy", 1), ("done", 1))
SLEEP_BIT = sum(width for _, width in OUTPUTS[:OUTPUTS.index(("sleep", 1))])  # in a sample's bits
SAMPLE = re.compile(r"^sample (\w+) " + " ".join(rf"{name} ([01xzXZ]{{{width}}})" for name, width in OUTPUTS)
                    + r"\s*$")


class ResetError(RuntimeError):
    """The bench could not be built or run, or its output cannot be read."""


def samples(output):
    """Output bits of each sample by name; a garbled, repeated or missing sample raises."""
    found = {}
    for line in output.splitlines():
        if not line.startswith("sample"):
            continue
        match = SAMPLE.match(line)
        if not match or match.group(1) not in SAMPLES:
            raise ResetError(f"garbled sample: {line.strip()!r}")
        name = match.group(1)
        if name in found:
            raise ResetError(f"sample {name} is printed twice")
        found[name] = "".join(match.groups()[1:]).lower()
    missing = [name for name in SAMPLES if name not in found]
    if missing:
        raise ResetError(f"no sample {', '.join(missing)} in the output")
    return found


def unknown_outputs(output):
    """Output bits that are x or z after rst_n is asserted, with pd high in reset, and after
    the release; sleep at 0 with pd high raises."""
    found = samples(output)
    if not any(level in "xz" for level in found["powerup"]):
        raise ResetError("every output is known at power-up, so the reset is not exercised")
    if found["asleep"][SLEEP_BIT] == "0":
        raise ResetError("sleep is 0 with pd high in reset")
    return sum(level in "xz" for name in JUDGED for level in found[name])


def simulate(folder, sources=SOURCES):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetError(f"{tool} is not on PATH")
    steps = (("build", ["iverilog", "-g2012", "-o", "reset.vvp", *map(str, sources)]),
             ("run", ["vvp", "-n", "reset.vvp"]))
    for step, command in steps:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        (folder / f"reset.{step}.log").write_text(output)
        if result.returncode != 0 or re.search(r"\b(error|fatal)\b", output, re.I):
            raise ResetError(f"the {step} failed, see {folder / f'reset.{step}.log'}")
    return output


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise ResetError("missing environment: SIGNOFF_DIR")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    count = unknown_outputs(simulate(folder))
    measure.print_figure("unknown_outputs", count)


if __name__ == "__main__":
    try:
        main()
    except ResetError as error:
        sys.exit(f"reset: {error}")
