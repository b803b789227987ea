#!/usr/bin/env python3
"""Output noise from 10 kHz to the cut-off at the code a trim search on the replica finds."""

import sys

import filterbench as fb
import measure

ANALYSIS = """save all
noise v(out) vin_source dec 40 5k 2meg
setplot noise1
let density = onoise_spectrum
wrdata density.txt density"""


def main():
    env = fb.environment()
    source = "vin_source in_s 0 dc {vdd/2} ac 1"
    deck = fb.trimmed_deck(env, "output noise at the trimmed code", source, ANALYSIS)
    log = fb.run(deck, "noise", env)
    data = measure.read_wrdata(env["dir"] / "density.txt")
    rms = measure.integrated_noise_rms(data["frequency"], data["density"], 10e3, fb.RANGE.cutoff_hz)
    measure.print_figure("noise_uv", rms * 1e6)
    measure.print_figure("code", fb.value(log, "code"))


if __name__ == "__main__":
    try:
        main()
    except (fb.BenchError, measure.MeasureError) as error:
        sys.exit(f"noise: {error}")
