"""Builds and runs the model and the logic's testbenches in Verilator."""

import os
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]

RTL = [ROOT / "rtl/calibration.sv"]
MODEL = RTL + [ROOT / "model/foretunefilter.sv"]

# The RTL carries no timescale of its own; -O1 keeps the C++ build short.
FLAGS = ["--binary", "--timing", "-O1", "--x-initial-edge", "--build-jobs", "1",
         "-Wno-fatal", "-Wno-TIMESCALEMOD"]


class SimulationError(RuntimeError):
    """A build or a run of the model failed."""


def build(sources, top, folder):
    """Verilates `sources` with `top` into folder/obj and returns the executable's path."""
    if shutil.which("verilator") is None:
        raise SimulationError("verilator is not on PATH")
    folder = pathlib.Path(folder).resolve()
    objects = folder / "obj"
    executable = objects / top
    if executable.exists():
        executable.unlink()
    command = ["verilator", *FLAGS, "--top-module", top, "--Mdir", str(objects), "-o", top,
               *[str(source) for source in sources]]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, MAKEFLAGS=""))
    (folder / f"{top}.build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not executable.is_file():
        raise SimulationError(f"verilator could not build {top}: see {folder / f'{top}.build.log'}")
    return executable


def run(executable, arguments, folder, name):
    """Runs a built testbench and returns its output; a non-zero exit or $fatal raises."""
    result = subprocess.run([str(executable), *arguments], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (pathlib.Path(folder) / f"{name}.log").write_text(output)
    if result.returncode != 0 or "%Fatal" in output or "%Error" in output:
        raise SimulationError(f"{name}: the simulation failed, see {pathlib.Path(folder) / f'{name}.log'}")
    return output
