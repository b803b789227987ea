#!/usr/bin/env python3
"""Power-down with the logic: pd in the middle of the power-up search, which then reruns;
then pd after done, its supply current, and the wake with v1 and out starting at a rail."""

import os
import sys

import calibration
import filterbench as fb
import measure
import model_parameters

# After a wake with no code the search starts this many clocks after the first edge that sees
# pd low: two for sleep's release, then the wake count less one.
WAKE_SEARCH_CLOCKS = 2 + fb.RANGE.wake_clocks - 1
SEARCH_CLOCKS = fb.BITS * fb.BIT_CLOCKS  # first phase to the edge that raises done
WAKE_CLOCKS = fb.RANGE.wake_clocks + 8  # the longest wake this bench waits for: 8 us, or 16 us at range 1

FIRST_PD = (9.0e-6, 16.0e-6)[fb.RANGE.number]  # halfway through the power-up search, between clock edges
FIRST_PD_LENGTH = 1.0e-6
AFTER_DONE = 2.0e-6  # for out to settle from the last reset of Cr
SLEEP_SETTLE = 2.0e-6  # pd's rise to the current's window
CURRENT_WINDOW = 1.0e-6
CLAMP = 2.0e-6  # v1 and out held at the rail before pd falls
SETTLED_WINDOW = 1.0e-6  # after done, out must stay within its band this long
SETTLED_BAND = 1e-3


def schedule():
    """Times of both pd pulses, the rerun's search start, the current window and the clamp."""
    first_fall = FIRST_PD + FIRST_PD_LENGTH
    rerun_start = fb.clock_edge(first_fall) + WAKE_SEARCH_CLOCKS * fb.CLOCK_PERIOD
    rerun_done = rerun_start + SEARCH_CLOCKS * fb.CLOCK_PERIOD
    second_rise = fb.clock_edge(rerun_done + AFTER_DONE) + fb.CLOCK_PERIOD / 2
    current_from = second_rise + SLEEP_SETTLE
    clamp_from = current_from + CURRENT_WINDOW
    second_fall = clamp_from + CLAMP
    stop = fb.clock_edge(second_fall) + WAKE_CLOCKS * fb.CLOCK_PERIOD + SETTLED_WINDOW + 0.2e-6
    return {"first_rise": FIRST_PD, "first_fall": first_fall, "rerun_start": rerun_start,
            "rerun_done": rerun_done, "second_rise": second_rise, "current_from": current_from,
            "clamp_from": clamp_from, "second_fall": second_fall, "stop": stop}


def rail_level(text):
    """The rail that v1 and out start the wake from, from SIGNOFF_RAIL's text: 1 (vdd, where a
    long power-down leaves them, and the default) or 0 (vss)."""
    return fb.setting_bit("RAIL", text, 1)


def transient_deck(env, v1, rail=1):
    times = schedule()
    strobes = fb.search_strobes(fb.clock_edge(fb.RELEASE) + fb.SYNC_CLOCKS * fb.CLOCK_PERIOD)
    strobes = [edge for edge in strobes if edge < FIRST_PD] + fb.search_strobes(times["rerun_start"])
    stimulus = (fb.digital_source("recal", [])
                + fb.digital_source("pd", [times["first_rise"], times["first_fall"],
                                           times["second_rise"], times["second_fall"]])
                + fb.fine_steps(strobes)
                + f"""
* V1 AND OUT AT A RAIL
* Stands in for an initial condition at pd's fall, which a transient can't set mid-run: a
* long power-down leaves both nodes near vdd. The rail has a source of its own, so the clamp's
* current stays out of i(vdd).
vrail rail 0 {{{rail}*vdd}}
vclamp clamp 0 pwl(0 0 {times["clamp_from"]:.6e} 0 {times["clamp_from"] + 1e-9:.6e} 1
+ {times["second_fall"]:.6e} 1 {times["second_fall"] + 1e-9:.6e} 0)
.model clamp_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12
sclamp_v1 {v1} rail clamp 0 clamp_switch
sclamp_out out rail clamp 0 clamp_switch
""")
    control = f"""tran 2n {times["stop"]:.6e} 0 {fb.MAX_STEP:.4g}
wrdata power_down.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(out) v(done)
meas tran supply_a avg i(vdd) from={times["current_from"]:.6e} to={times["current_from"] + CURRENT_WINDOW:.6e}
let supply_ua = -supply_a * 1e6
echo "supply_ua = $&supply_ua"
{fb.strobe_checks(env["vdd"], strobes)}"""
    saves = "v(code0) v(code1) v(code2) v(code3) v(code4) v(out) v(done) v(strobe) i(vdd)"
    references = fb.references(iref_supply="iref_supply")
    return fb.logic_deck(env, "power-down and wake", stimulus, saves, control, references), len(strobes)


def judge_record(data, vdd):
    """The code after the rerun and after the wake, the wake time from pd's fall to done, and
    out's largest distance from its value before pd over the settled window after done."""
    times = schedule()
    time, out, done = data["time"], data["v(out)"], data["v(done)"]
    bits = [data[f"v(code{bit})"] for bit in range(fb.BITS)]

    rerun_done = measure.crossing_time(time, done, vdd / 2, after=times["first_fall"])
    if rerun_done > times["second_rise"]:
        raise measure.MeasureError("done did not rise after the rerun search, before the second pd")
    before = measure.code_at(time, bits, times["second_rise"] - 50e-9, vdd)
    out_dc = measure.level_at(time, out, times["second_rise"] - 50e-9)

    woke = measure.crossing_time(time, done, vdd / 2, after=times["second_fall"])
    after = measure.code_at(time, bits, woke + 50e-9, vdd)
    if woke + SETTLED_WINDOW > time[-1]:
        raise measure.MeasureError(f"the record ends {time[-1] - woke:.3g} s after done, short of its window")
    settle = measure.excursion(time, out, out_dc, woke, woke + SETTLED_WINDOW)
    results = {"rerun_done_us": (rerun_done - times["first_fall"]) * 1e6, "code": before,
               "code_change": after - before, "wake_us": (woke - times["second_fall"]) * 1e6,
               "wake_out_mv": settle * 1e3}

    # how early out was back, which wake_settled judges only at done
    if settle <= SETTLED_BAND:
        results["out_settled_us"] = 1e6 * measure.settling_time(
            time, out, out_dc, SETTLED_BAND, times["second_fall"], woke + SETTLED_WINDOW)
    return results


def main():
    env = fb.environment()
    _, v1 = model_parameters.v1_node(model_parameters.netlist_texts(env))
    deck, strobe_count = transient_deck(env, v1, rail_level(os.environ.get("SIGNOFF_RAIL")))
    log = fb.run(deck, "transient", env)
    fb.check_strobes(log, strobe_count)
    results = judge_record(measure.read_wrdata(env["dir"] / "power_down.txt"), env["vdd"])

    measure.print_figure("cutoff_mhz", calibration.cutoff_mhz(env, results["code"]))
    measure.print_figure("supply_ua", fb.value(log, "supply_ua"))
    for name, value in results.items():
        measure.print_figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except (fb.BenchError, measure.MeasureError) as error:
        sys.exit(f"power_down: {error}")
