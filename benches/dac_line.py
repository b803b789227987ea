import os
import sys
from pathlib import Path

import numpy as np

import measure

CODES = 32
RANGES = (0, 1)


def read_table(path):
    """{range: tail currents in uA by code} from the deck's table."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["range", "code", "tail_ua"]:
        raise measure.MeasureError(f"{path} has no 'range code tail_ua' header")
    table = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            line_range, code, current = int(words[0]), int(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise measure.MeasureError(f"{path}:{number}: unreadable line {line!r}")
        if len(words) != 3 or line_range not in RANGES or code in table.get(line_range, {}):
            raise measure.MeasureError(f"{path}:{number}: unexpected line {line!r}")
        table.setdefault(line_range, {})[code] = current
    for line_range in RANGES:
        if sorted(table.get(line_range, {})) != list(range(CODES)):
            raise measure.MeasureError(f"{path}: range {line_range} lacks some of codes 0 to {CODES - 1}")
    return {line_range: np.array([codes[code] for code in range(CODES)]) for line_range, codes in table.items()}


def figures(table):
    """The smallest step of both ranges, and each range's unit and smallest step with its code."""
    result = {}
    for line_range in RANGES:
        steps, unit = measure.code_steps(table[line_range])
        code = int(np.argmin(steps))
        result[f"unit_ua_range{line_range}"] = unit
        result[f"smallest_step_range{line_range}"] = float(steps[code])
        result[f"smallest_step_code_range{line_range}"] = code + 1
        result[f"largest_step_range{line_range}"] = float(np.max(steps))
    result["smallest_step_units"] = min(result[f"smallest_step_range{line_range}"] for line_range in RANGES)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures(read_table(folder / "dac_line.dat")).items():
        measure.print_figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"dac_line: {error}")
