#!/usr/bin/env python3
"""The filter's response at the code that SIGNOFF_CODE gives, with no calibration."""

import os
import sys

import calibration
import filterbench as fb
import measure


def code_from(text):
    """The code in SIGNOFF_CODE's text, which signoff writes as 11 or 11.0."""
    try:
        code = float(text)
    except ValueError:
        raise fb.BenchError(f"SIGNOFF_CODE must name a code, got {text!r}") from None
    if not 0 <= code <= 31 or code != int(code):
        raise fb.BenchError(f"{text!r} is not a code from 0 to 31")
    return int(code)


def main():
    env = fb.environment()
    code = code_from(os.environ.get("SIGNOFF_CODE", ""))
    measure.print_figure("cutoff_mhz", calibration.cutoff_mhz(env, code))
    measure.print_figure("code", code)


if __name__ == "__main__":
    try:
        main()
    except (fb.BenchError, measure.MeasureError) as error:
        sys.exit(f"response: {error}")
