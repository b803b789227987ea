#!/usr/bin/env python3
"""Third harmonic for 60 mVpp at a fifth of the cut-off (200 kHz, or 100 kHz at range 1) at the
code a trim search on the replica finds."""

import sys

import filterbench as fb
import measure

FREQUENCY = fb.RANGE.cutoff_hz / 5
PERIODS = 4  # analysed, after two periods of settling
STOP = (PERIODS + 2) / FREQUENCY

ANALYSIS = f"""save v(out)
option reltol=1e-5
tran 2n {STOP} 0 2n
wrdata output.txt v(out)"""


def main():
    env = fb.environment()
    source = f"vin_source in_s 0 dc {{vdd/2}} sin({{vdd/2}} 0.03 {FREQUENCY:g})"
    deck = fb.trimmed_deck(env, "third harmonic at the trimmed code", source, ANALYSIS)
    log = fb.run(deck, "hd3", env)
    data = measure.read_wrdata(env["dir"] / "output.txt")
    hd3 = measure.hd3_dbc(data["time"], data["v(out)"], FREQUENCY, PERIODS)
    measure.print_figure("hd3_dbc", hd3)
    measure.print_figure("code", fb.value(log, "code"))


if __name__ == "__main__":
    try:
        main()
    except (fb.BenchError, measure.MeasureError) as error:
        sys.exit(f"hd3: {error}")
