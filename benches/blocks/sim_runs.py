"""Runs one bench through `signoff sim` and reads back what each of its runs printed."""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
LOGS = ("run.log", "post.log", "command.log")  # a deck's, its post script's, a command bench's


class RunError(Exception):
    pass


def figures(text):
    """{name: value} of the `name = number` lines; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_runs(out, bench):
    """{run folder name: figures} for every run of `bench` under the --out folder `out`.

    A run folder without a log or without a single figure fails: signoff voids a run whose
    simulation failed, and such a run must not read as an absent figure. A post script's
    figures come after the deck's.
    """
    folder = pathlib.Path(out) / "spec" / bench
    if not folder.is_dir():
        raise RunError(f"no runs of {bench} in {out}")
    runs = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        logs = [run / name for name in LOGS if (run / name).is_file()]
        if not logs:
            raise RunError(f"{run} holds no log")
        found = {}
        for log in logs:
            found.update(figures(log.read_text(errors="replace")))
        if not found:
            raise RunError(f"{run} printed no figure")
        runs[run.name] = found
    if not runs:
        raise RunError(f"no runs of {bench} in {out}")
    return runs


def command(config, bench, out, corners=(), at=(), samples=None, seed=None, jobs=1):
    line = ["signoff", "sim", str(config), bench, "--out", str(out), "-j", str(jobs)]
    if corners:
        line += ["--corner", ",".join(corners)]
    for setting in at:
        line += ["--at", setting]
    if samples is not None:
        line += ["--samples", str(samples)]
    if seed is not None:
        line += ["--seed", str(seed)]
    return line


def sim(config, bench, out, corners=(), at=(), samples=None, seed=None, jobs=1):
    """Runs `bench` of `config` into `out` and returns read_runs(out, bench).

    signoff's own output goes to OUT.log beside the folder.
    """
    out = pathlib.Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    line = command(config, bench, out, corners, at, samples, seed, jobs)
    result = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    log = out.with_name(out.name + ".log")
    log.write_text(" ".join(line) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{' '.join(line)} failed; see {log}")
    return read_runs(out, bench)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(word):
    """A SPICE number such as 10, 10.0, -1m or 2meg."""
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg]?)[a-z]*",
                         word.lower())
    if not match:
        raise RunError(f"cannot read {word!r} as a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def run_name(runs, corner, setting=None, sample=None):
    """The one run folder of `runs` for a corner, one --at setting and one sample.

    signoff writes a setting's value as it reads it (code=10 gives CORNER_code_10.0), so values
    are compared as numbers.
    """
    prefix = corner
    if setting is not None:
        parameter, _, value = setting.partition("=")
        prefix += f"_{parameter}_"
        wanted = number(value)
    suffix = "" if sample is None else f"_sample_{sample}"
    found = []
    for name in runs:
        if not name.startswith(prefix) or not name.endswith(suffix):
            continue
        middle = name[len(prefix):len(name) - len(suffix)]
        if setting is None:
            matches = middle == ""
        else:
            try:
                matches = abs(number(middle) - wanted) <= 1e-9 * max(abs(wanted), 1e-30)
            except RunError:
                matches = False
        if matches:
            found.append(name)
    if len(found) != 1:
        what = " ".join(part for part in (corner, setting, suffix.strip("_")) if part)
        raise RunError(f"{len(found)} runs for {what} among {', '.join(sorted(runs))}")
    return found[0]
