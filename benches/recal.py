#!/usr/bin/env python3
"""Recalibration on request after iref steps by -10 % and then to +10 %, with the logic, and
the filter's response at each code found."""

import sys

import calibration
import filterbench as fb
import measure

IREF_UA = 10.0
STEPS = (("minus", 0.9), ("plus", 1.1))

# Each recal search starts this many clocks after the first edge that sees recal high: two
# synchroniser stages, then the edge that detects the rise.
RECAL_START_CLOCKS = 2
SEARCH_CLOCKS = fb.BITS * fb.BIT_CLOCKS  # the code moves on the edge after the last strobe
SETTLE = 1.5e-6  # iref step to recal, for the bias lines
PULSE = 0.5e-6
RECORD_AFTER = 2.0e-6  # after each search, for out to settle from its last reset of Cr and the new code
DC_WINDOW = 0.5e-6  # out's dc after the code change: its mean over the record's last stretch


def schedule():
    """Times of each iref step, recal rise and end of its search, from the end of the power-up
    search. Steps and rises sit between clock edges."""
    power_up_end = fb.search_strobes(fb.clock_edge(fb.RELEASE) + fb.SYNC_CLOCKS * fb.CLOCK_PERIOD)[-1] \
        + fb.CLOCK_PERIOD
    events = []
    previous = power_up_end
    for name, factor in STEPS:
        step = fb.clock_edge(previous + RECORD_AFTER) + fb.CLOCK_PERIOD / 2
        rise = step + SETTLE
        start = fb.clock_edge(rise) + RECAL_START_CLOCKS * fb.CLOCK_PERIOD
        end = start + SEARCH_CLOCKS * fb.CLOCK_PERIOD
        events.append({"name": name, "factor": factor, "step": step, "rise": rise, "start": start, "end": end})
        previous = end
    return power_up_end, events


def iref_wave(events):
    points = [f"0 {IREF_UA:g}u"]
    level = IREF_UA
    for event in events:
        points.append(f"{event['step']:.6e} {level:g}u")
        level = IREF_UA * event["factor"]
        points.append(f"{event['step'] + 100e-9:.6e} {level:g}u")
    return "pwl(" + " ".join(points) + ")"


def transient_deck(env):
    power_up_end, events = schedule()
    strobes = fb.search_strobes(fb.clock_edge(fb.RELEASE) + fb.SYNC_CLOCKS * fb.CLOCK_PERIOD)
    for event in events:
        strobes += fb.search_strobes(event["start"])
    rises = [event["rise"] for event in events]
    stimulus = (fb.digital_source("recal", [edge for rise in rises for edge in (rise, rise + PULSE)])
                + fb.digital_source("pd", []) + fb.fine_steps(strobes))
    stop = events[-1]["end"] + RECORD_AFTER
    control = f"""tran 2n {stop:.6e} 0 {fb.MAX_STEP:.4g}
wrdata recal.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(out)
{fb.strobe_checks(env["vdd"], strobes)}"""
    saves = "v(code0) v(code1) v(code2) v(code3) v(code4) v(out) v(strobe)"
    references = fb.references(iref=iref_wave(events))
    return fb.logic_deck(env, "recalibration after iref steps", stimulus, saves, control, references), \
        len(strobes)


def judge_record(data, vdd):
    """Codes before and after each recal, the filter's code changes inside each search, out's
    largest excursion from its value at each recal's rise until the search ends, and out's dc
    before the recal and after its code change with the largest excursion after that change."""
    time = data["time"]
    bits = [data[f"v(code{bit})"] for bit in range(fb.BITS)]
    out = data["v(out)"]
    power_up_end, events = schedule()
    results = {"power_up": measure.code_at(time, bits, events[0]["step"] - 50e-9, vdd)}
    changes = 0
    excursion = 0.0
    for index, event in enumerate(events):
        # the code may move only on the edge that ends the search, plus the buffers' delay
        search_stop = event["end"] - 20e-9
        changes += sum(measure.transitions(time, bit, vdd / 2, event["rise"], search_stop) for bit in bits)
        results[event["name"]] = measure.code_at(time, bits, event["end"] + 50e-9, vdd)
        reference = measure.level_at(time, out, event["rise"])
        excursion = max(excursion, measure.excursion(time, out, reference, event["rise"], search_stop))

        # out's dc after the new code, up to the next iref step or the record's end
        settled = events[index + 1]["step"] if index + 1 < len(events) else time[-1]
        if settled - DC_WINDOW < event["end"] + 0.5e-6:
            raise measure.MeasureError(f"the {event['name']} recal leaves no settled window after its code change")
        window = (time >= settled - DC_WINDOW) & (time <= settled)
        after = float(out[window].mean())
        results[f"dc_before_{event['name']}"] = reference
        results[f"dc_after_{event['name']}"] = after
        results[f"end_excursion_{event['name']}"] = measure.excursion(time, out, reference, search_stop, settled)
    return results, changes, excursion


def main():
    env = fb.environment()
    deck, strobe_count = transient_deck(env)
    log = fb.run(deck, "transient", env)
    fb.check_strobes(log, strobe_count)
    data = measure.read_wrdata(env["dir"] / "recal.txt")
    codes, changes, excursion = judge_record(data, env["vdd"])

    for name, factor in STEPS:
        # out's dc before the recal and after its code change, and its largest distance from the
        # first after the search's end
        measure.print_figure(f"out_dc_before_{name}_mv", codes[f"dc_before_{name}"] * 1e3)
        measure.print_figure(f"out_dc_after_{name}_mv", codes[f"dc_after_{name}"] * 1e3)
        measure.print_figure(f"out_step_{name}_mv", (codes[f"dc_after_{name}"] - codes[f"dc_before_{name}"]) * 1e3)
        measure.print_figure(f"out_end_excursion_{name}_mv", codes[f"end_excursion_{name}"] * 1e3)
        iref = f"{IREF_UA * factor:g}u"
        corrected = calibration.cutoff_mhz(env, codes[name], iref, f"response_{name}")
        uncorrected = calibration.cutoff_mhz(env, codes["power_up"], iref, f"response_{name}_uncorrected")
        measure.print_figure(f"cutoff_{name}_mhz", corrected)
        measure.print_figure(f"cutoff_{name}_uncorrected_mhz", uncorrected)
        measure.print_figure(f"code_{name}", codes[name])

    moved = min(abs(codes["minus"] - codes["power_up"]), abs(codes["plus"] - codes["minus"]))
    measure.print_figure("code_power_up", codes["power_up"])
    measure.print_figure("code_moved_min", moved)
    measure.print_figure("code_changes", changes)
    measure.print_figure("out_excursion_mv", excursion * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (fb.BenchError, measure.MeasureError) as error:
        sys.exit(f"recal: {error}")
