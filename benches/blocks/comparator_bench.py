#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import sys
import tempfile

import numpy as np

BENCH_DIR = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH_DIR))
import sim_runs  # noqa: E402

CONFIG = sim_runs.ROOT / "records/blocks.toml"
OFFSET_DECK = BENCH_DIR / "comparator_offset.sp"
DELAY_DECK = BENCH_DIR / "comparator_delay.sp"
STEP_DECK = BENCH_DIR / "comparator_step.sp"
OFFSET_NAMES = ["v(strobe)", "v(decision)", "v(inp)", "v(inn)"]
DELAY_NAMES = ["v(strobe)", "v(clk)", "v(decision)", "v(inp)", "v(inn)"]

SAMPLES = 20
CHATTER_LIMIT_V = 0.5e-3
RAMP_START_S = 1e-6  # hold at the start of the ramp in comparator_offset.sp
OFFSET_SIGMA_LIMIT_MV = 2.0
DELAY_LIMIT_NS = 5.0
DELAY_LIMIT_CORNER = "ss_cold"

DELAY_CORNERS = ["ss_cold", "ss_hot", "tt", "ff_cold"]
STEP_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
STEP_OVERDRIVES_MV = [1.0, -1.0]
STEP_DIFFERENCE_TOLERANCE_MV = 0.2
STEP_SPLIT_MIN = 0.8  # outl and outr apart, in vdd, late in the strobe


class BenchError(Exception):
    pass


# SIMULATION

def spice_number(word):
    try:
        return sim_runs.number(word)
    except sim_runs.RunError as error:
        raise BenchError(str(error)) from error


def stop_time(text):
    lines = re.findall(r"^[ \t]*\.?tran[ \t]+(\S+)[ \t]+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE)
    if len(lines) != 1:
        raise BenchError(f"deck has {len(lines)} tran lines, expected exactly 1")
    return spice_number(lines[0][1])

def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"missing data file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path} holds no waveform")
    header = lines[0].split()
    columns = {}
    for name in ["time"] + list(names):
        if name not in header:
            raise BenchError(f"{path} has no column {name}")
        columns[name] = header.index(name)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise BenchError(f"{path}:{number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise BenchError(f"{path}:{number} is not numeric") from error
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds non-finite values")
    steps = np.diff(table[:, columns["time"]])
    if np.any(steps < 0):
        raise BenchError(f"{path} time goes backwards")
    table = table[np.append(steps > 0, True)]
    return {name: table[:, index] for name, index in columns.items()}


def wave_of(deck, folder, names):
    """The waveform that `deck` wrote in its run folder, checked to reach the deck's stop time."""
    data = pathlib.Path(folder) / (deck.stem + ".dat")
    wave = read_wrdata(data, names)
    stop = stop_time(deck.read_text())
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{data.name} ends at {wave['time'][-1]:.4g} s before the stop time {stop:.4g} s")
    return wave


def simulate(bench, work_dir, corners, at=(), samples=None, jobs=2):
    try:
        return sim_runs.sim(CONFIG, bench, work_dir, corners, at, samples, jobs=jobs)
    except sim_runs.RunError as error:
        raise BenchError(str(error)) from error


def run_figures(runs, corner, setting, wanted, sample=None):
    """The figures of the run at `corner`, `setting` and `sample`, which must have printed every
    name in `wanted`."""
    try:
        name = sim_runs.run_name(runs, corner, setting, sample)
    except sim_runs.RunError as error:
        raise BenchError(str(error)) from error
    missing = [figure for figure in wanted if figure not in runs[name]]
    if missing:
        raise BenchError(f"run {name} printed no {' '.join(missing)}")
    return runs[name]


# MEASUREMENTS

def crossings(time, signal, level, rising):
    """Interpolated times where signal crosses level in one direction."""
    before = signal[:-1] - level
    after = signal[1:] - level
    if rising:
        index = np.where((before < 0) & (after >= 0))[0]
    else:
        index = np.where((before >= 0) & (after < 0))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def strobe_decisions(wave, vdd, after=0.0):
    """Input difference just before each strobe and the decision held after it."""
    time = wave["time"]
    starts = crossings(time, wave["v(strobe)"], 0.1 * vdd, rising=True)
    starts = starts[starts > after]
    ends = crossings(time, wave["v(strobe)"], 0.5 * vdd, rising=False)
    ends = ends[ends > starts[0]] if len(starts) else ends
    count = min(len(starts), len(ends))
    if count < 2:
        raise BenchError("fewer than two complete strobes in the waveform")
    starts, ends = starts[:count], ends[:count]
    if np.any(ends <= starts) or np.any(starts[1:] <= ends[:-1]):
        raise BenchError("strobe edges are out of order")
    difference = np.interp(starts, time, wave["v(inp)"] - wave["v(inn)"])
    decision = np.interp(ends, time, wave["v(decision)"])
    if np.any((decision > 0.2 * vdd) & (decision < 0.8 * vdd)):
        raise BenchError("decision is not a logic level at the end of a strobe")
    return difference, decision > 0.5 * vdd


def flip_points(difference, decision):
    """Input difference at which the decision flips, on the way up and on the way down.

    The difference must rise monotonically to one maximum and fall back. Going up the
    decision must end 1 after starting 0, and the reverse going down. Numerical noise can
    toggle it a few times next to the threshold, which is accepted within CHATTER_LIMIT_V.
    The flip is placed halfway between the strobes around the first and last change.
    """
    turn = int(np.argmax(difference))
    halves = {"up": (slice(0, turn + 1), False), "down": (slice(turn, None), True)}
    points = {}
    for name, (part, start_level) in halves.items():
        values = difference[part]
        levels = decision[part]
        steps = np.diff(values)
        if (name == "up" and np.any(steps <= 0)) or (name == "down" and np.any(steps >= 0)):
            raise BenchError(f"input difference is not monotonic on the way {name}")
        changes = np.where(levels[1:] != levels[:-1])[0]
        if len(changes) == 0:
            raise BenchError(f"decision does not change on the way {name}")
        if levels[0] != start_level or levels[-1] == start_level:
            raise BenchError(f"decision flips the wrong way on the way {name}")
        first, last = changes[0], changes[-1] + 1
        if abs(values[last] - values[first]) > CHATTER_LIMIT_V:
            raise BenchError(f"decision chatters over {abs(values[last] - values[first]) * 1e3:.2f} mV "
                             f"on the way {name}")
        points[name] = 0.5 * (values[first] + values[last])
    return points["up"], points["down"]


def edge_delays(wave, vdd):
    """clk rise to decision crossing vdd/2, split into rising and falling decisions."""
    time = wave["time"]
    half = 0.5 * vdd
    clock_rises = crossings(time, wave["v(clk)"], half, rising=True)
    clock_falls = crossings(time, wave["v(clk)"], half, rising=False)
    if len(clock_rises) == 0:
        raise BenchError("no strobe in the waveform")
    # The operating point leaves the latch in either state, and at ff_hot_low the first strobe
    # pulsed the decision up and down again from one of them. The first strobe only sets the
    # latch, so its edges are not timed; its final decision is still checked.
    first_falls = clock_falls[clock_falls > clock_rises[0]]
    if len(first_falls) == 0:
        raise BenchError("the first strobe does not end")
    settled = first_falls[0]
    decision_rises = crossings(time, wave["v(decision)"], half, rising=True)
    decision_falls = crossings(time, wave["v(decision)"], half, rising=False)
    decision_rises = decision_rises[decision_rises > settled]
    decision_falls = decision_falls[decision_falls > settled]
    difference = wave["v(inp)"] - wave["v(inn)"]
    delays = {"rise": [], "fall": []}
    explained = 0
    for edge in clock_rises:
        later_falls = clock_falls[clock_falls > edge]
        if len(later_falls) == 0:
            break
        end = later_falls[0]
        expected = np.interp(edge - 1e-9, time, difference) > 0
        level = np.interp(end, time, wave["v(decision)"]) > half
        if level != expected:
            raise BenchError(f"wrong decision for the strobe at {edge * 1e9:.1f} ns")
        if end == settled:
            continue
        rises = decision_rises[(decision_rises > edge) & (decision_rises < end)]
        falls = decision_falls[(decision_falls > edge) & (decision_falls < end)]
        if len(rises) + len(falls) > 1:
            raise BenchError(f"decision glitches in the strobe at {edge * 1e9:.1f} ns")
        if len(rises):
            delays["rise"].append(rises[0] - edge)
        if len(falls):
            delays["fall"].append(falls[0] - edge)
        explained += len(rises) + len(falls)
    if explained != len(decision_rises) + len(decision_falls):
        raise BenchError("decision moves while clk is low")
    if not delays["rise"] or not delays["fall"]:
        raise BenchError("the waveform needs at least one rising and one falling decision")
    return max(delays["rise"]), max(delays["fall"])


def offset_statistics(offsets):
    values = np.asarray(offsets, dtype=float)
    if len(values) < 2:
        raise BenchError("mismatch statistics need at least two samples")
    sigma = float(np.std(values, ddof=1))
    if sigma < 1e-3:
        raise BenchError("offset does not vary between seeds, the mismatch section is inactive")
    return float(np.mean(values)), sigma


# STEP DECISIONS

def step_case(values, overdrive_mv):
    """Decisions at the coarse and the fine step; a disagreement or a wrong decision raises."""
    decisions = {}
    for step in ("coarse", "fine"):
        for name in (f"decision_{step}", f"difference_{step}_mv", f"split_{step}"):
            if name not in values:
                raise BenchError(f"the deck printed no {name}")
        if values[f"split_{step}"] < STEP_SPLIT_MIN:
            raise BenchError(f"the latch did not regenerate at the {step} step")
        difference = values[f"difference_{step}_mv"]
        if abs(difference - overdrive_mv) > STEP_DIFFERENCE_TOLERANCE_MV:
            raise BenchError(f"held inputs differ by {difference:.3f} mV at the {step} step, "
                             f"not {overdrive_mv:+.1f} mV")
        decision = values[f"decision_{step}"]
        if decision not in (0.0, 1.0):
            raise BenchError(f"decision at the {step} step is {decision}, not 0 or 1")
        decisions[step] = int(decision)
    expected = int(overdrive_mv > 0)
    if decisions["coarse"] != decisions["fine"]:
        raise BenchError(f"decision {decisions['coarse']} at 2 ns against {decisions['fine']} at 0.05 ns")
    if decisions["fine"] != expected:
        raise BenchError(f"decision {decisions['fine']} where {expected} is right")
    return decisions["coarse"], decisions["fine"]


# RUNS

def report(name, value):
    print(f"{name} = {value:.4g}", flush=True)


def offset_figures(folder, vdd):
    wave = wave_of(OFFSET_DECK, folder, OFFSET_NAMES)
    difference, decision = strobe_decisions(wave, vdd, after=RAMP_START_S)
    up, down = flip_points(difference, decision)
    return {"flip_up_mv": up * 1e3, "flip_down_mv": down * 1e3, "offset_mv": 0.5 * (up + down) * 1e3,
            "hysteresis_mv": (up - down) * 1e3}


def delay_figures(folder, vdd):
    rise, fall = edge_delays(wave_of(DELAY_DECK, folder, DELAY_NAMES), vdd)
    return {"delay_rise_ns": rise * 1e9, "delay_fall_ns": fall * 1e9, "delay_ns": max(rise, fall) * 1e9}


def post(kind):
    """Figures of the run that signoff has just made, from the waveform in its folder."""
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise BenchError("post needs SIGNOFF_DIR and SIGNOFF_VDD")
    measure = offset_figures if kind == "offset" else delay_figures
    for name, value in measure(folder, float(vdd)).items():
        report(name, value)


OFFSET_FIGURES = ("flip_up_mv", "flip_down_mv", "offset_mv", "hysteresis_mv")


def offset_bench(work_dir, held):
    setting = f"held={held}"
    runs = simulate("comparator_offset", work_dir / f"held{held}", ["tt"], [setting])
    values = run_figures(runs, "tt", setting, OFFSET_FIGURES)
    for name in OFFSET_FIGURES:
        report(f"tt.{name}", values[name])

    runs = simulate("comparator_offset", work_dir / f"held{held}_mismatch", ["tt"], [setting], SAMPLES)
    if len(runs) != SAMPLES:
        raise BenchError(f"{len(runs)} runs for {SAMPLES} samples")
    offsets = []
    for sample in range(1, SAMPLES + 1):
        values = run_figures(runs, "tt", setting, OFFSET_FIGURES, sample)
        offsets.append(values["offset_mv"])
        report(f"tt_mm.sample{sample}.offset_mv", values["offset_mv"])
        report(f"tt_mm.sample{sample}.hysteresis_mv", values["hysteresis_mv"])
    mean, sigma = offset_statistics(offsets)
    report("tt_mm.offset_min_mv", min(offsets))
    report("tt_mm.offset_max_mv", max(offsets))
    report("tt_mm.offset_mean_mv", mean)
    report("tt_mm.offset_sigma_mv", sigma)
    if sigma > OFFSET_SIGMA_LIMIT_MV:
        raise BenchError(f"offset sigma {sigma:.3f} mV exceeds {OFFSET_SIGMA_LIMIT_MV} mV")


def delay_bench(work_dir, corners=DELAY_CORNERS):
    runs = simulate("comparator_delay", work_dir, corners)
    worst = {}
    for corner in corners:
        values = run_figures(runs, corner, None, ("delay_rise_ns", "delay_fall_ns", "delay_ns"))
        worst[corner] = values["delay_ns"]
        for name in ("delay_rise_ns", "delay_fall_ns", "delay_ns"):
            report(f"{corner}.{name}", values[name])
    if worst.get(DELAY_LIMIT_CORNER, 0) > DELAY_LIMIT_NS:
        raise BenchError(f"{DELAY_LIMIT_CORNER} delay exceeds {DELAY_LIMIT_NS} ns")


def step_bench(work_dir, corners=STEP_CORNERS):
    settings = ",".join(f"{overdrive:g}m" for overdrive in STEP_OVERDRIVES_MV)
    runs = simulate("comparator_step", work_dir, corners, [f"overdrive={settings}"])
    failures = 0
    for corner in corners:
        for overdrive in STEP_OVERDRIVES_MV:
            case = f"{corner} {overdrive:+.0f} mV"
            try:
                values = run_figures(runs, corner, f"overdrive={overdrive:g}m", ())
                coarse, fine = step_case(values, overdrive)
            except BenchError as error:
                failures += 1
                print(f"{case}: FAIL, {error}", flush=True)
                continue
            print(f"{case}: decision {coarse} at 2 ns (0.1 ns over the strobe), {fine} at 0.05 ns, agree",
                  flush=True)
    if failures:
        raise BenchError(f"{failures} of {len(corners) * len(STEP_OVERDRIVES_MV)} cases failed")


# SELF TEST

def synthetic_strobes(vdd, differences, levels, period=250e-9):
    """Waveform with one strobe a period, the given input difference and held decision."""
    time, strobe, decision, inp = [], [], [], []
    level = levels[0]
    for index, (difference, new_level) in enumerate(zip(differences, levels)):
        start = 100e-9 + index * period
        points = [start - 50e-9, start, start + 1e-9, start + 2e-9, start + 3e-9,
                  start + 125e-9, start + 126e-9]
        clock = [0, 0, vdd, vdd, vdd, vdd, 0]
        output = [level, level, level, level, new_level, new_level, new_level]
        for moment, clock_value, output_value in zip(points, clock, output):
            time.append(moment)
            strobe.append(clock_value)
            decision.append(vdd * output_value)
            inp.append(1.164 + difference)
        level = new_level
    return {"time": np.array(time), "v(strobe)": np.array(strobe), "v(clk)": np.array(strobe),
            "v(decision)": np.array(decision), "v(inp)": np.array(inp),
            "v(inn)": np.full(len(time), 1.164)}


def synthetic_ramp(offset, hysteresis, count=101, span=5e-3):
    up = np.linspace(-span, span, count)
    down = up[::-1][1:]
    differences = np.concatenate([up, down])
    levels = np.concatenate([up > offset + hysteresis / 2, down > offset - hysteresis / 2])
    return differences, levels.astype(int)


def synthetic_edges(vdd, rise_delays, fall_delays, period=500e-9):
    """Strobes with alternating overdrive, the decision rising and falling after the delays given."""
    time, clock, decision, inp = [0.0], [0.0], [0.0], [1.164 - 1e-3]
    rise_delays, fall_delays = list(rise_delays), list(fall_delays)
    level = 0
    for index in range(1 + len(rise_delays) + len(fall_delays)):
        start = 100e-9 + index * period
        new_level = index % 2
        difference = 1e-3 if new_level else -1e-3
        if new_level == level:
            delay = 1e-9
        else:
            delay = (rise_delays if new_level else fall_delays).pop(0)
        for moment, clock_value, output in (
                (start - 200e-9, 0, level), (start - 1e-9, 0, level), (start, 0, level),
                (start + 1e-9, vdd, level), (start + 0.5e-9 + delay - 0.1e-9, vdd, level),
                (start + 0.5e-9 + delay + 0.1e-9, vdd, new_level),
                (start + 250e-9, vdd, new_level), (start + 251e-9, 0, new_level)):
            if moment > time[-1]:
                time.append(moment)
                clock.append(clock_value)
                decision.append(vdd * output)
                inp.append(1.164 + difference)
        level = new_level
    return {"time": np.array(time), "v(strobe)": np.array(clock), "v(clk)": np.array(clock),
            "v(decision)": np.array(decision), "v(inp)": np.array(inp),
            "v(inn)": np.full(len(time), 1.164)}


def with_pulse(wave, start, level, width=0.3e-9):
    """The waveform with the decision held at `level` for `width` from `start`."""
    edges = np.array([start - 1e-12, start, start + width, start + width + 1e-12])
    time = np.union1d(wave["time"], edges)
    pulsed = {name: np.interp(time, wave["time"], values) for name, values in wave.items()}
    pulsed["time"] = time
    inside = (time >= start) & (time <= start + width)
    pulsed["v(decision)"] = np.where(inside, level, pulsed["v(decision)"])
    return pulsed


def expect_failure(action, label):
    try:
        action()
    except BenchError:
        return
    raise AssertionError(f"{label} was accepted")


def self_test():
    vdd = 1.8

    # flip points with known offset and hysteresis, both signs
    for offset, hysteresis in ((1.3e-3, 0.6e-3), (-2.0e-3, 0.2e-3)):
        differences, levels = synthetic_ramp(offset, hysteresis)
        wave = synthetic_strobes(vdd, differences, levels)
        difference, decision = strobe_decisions(wave, vdd)
        up, down = flip_points(difference, decision)
        step = differences[1] - differences[0]
        assert abs(up - (offset + hysteresis / 2)) <= step, (up, offset)
        assert abs(down - (offset - hysteresis / 2)) <= step, (down, offset)

    # delays with known rise and fall, worst picked in both orders
    for rises, falls in (((2e-9, 3e-9), (1e-9, 4e-9)), ((3e-9, 2e-9), (4e-9, 1e-9))):
        measured_rise, measured_fall = edge_delays(synthetic_edges(vdd, rises, falls), vdd)
        assert abs(measured_rise - 3e-9) < 0.1e-9, measured_rise
        assert abs(measured_fall - 4e-9) < 0.1e-9, measured_fall

    # statistics
    mean, sigma = offset_statistics([1.0, -1.0, 3.0])
    assert abs(mean - 1.0) < 1e-12 and abs(sigma - 2.0) < 1e-12, (mean, sigma)
    expect_failure(lambda: offset_statistics([0.4, 0.4, 0.4]), "offsets equal for every seed")
    expect_failure(lambda: offset_statistics([0.4]), "a single mismatch sample")

    # decisions that never flip, flip twice or flip the wrong way
    differences, levels = synthetic_ramp(10e-3, 0)
    expect_failure(lambda: flip_points(differences, levels.astype(bool)), "a ramp without a flip")
    differences, levels = synthetic_ramp(0, 0)
    levels[10] = 1
    expect_failure(lambda: flip_points(differences, levels.astype(bool)), "a chattering decision")
    differences, levels = synthetic_ramp(0, 0)
    expect_failure(lambda: flip_points(differences, ~levels.astype(bool)), "an inverted decision")
    differences, levels = synthetic_ramp(1e-3, 0)
    flip = int(np.argmax(levels))
    levels[flip - 2:flip + 2] = [1, 0, 1, 0]
    up, _ = flip_points(differences, levels.astype(bool))
    assert abs(up - 1.05e-3) < 1e-9, up

    # a glitch inside a strobe and a decision that moves while clk is low
    wave = with_pulse(synthetic_edges(vdd, [2e-9], [2e-9]), 700e-9, 0.0)
    expect_failure(lambda: edge_delays(wave, vdd), "a glitch inside a strobe")
    wave = synthetic_edges(vdd, [2e-9], [2e-9])
    late = (wave["time"] > 390e-9) & (wave["time"] < 410e-9)
    wave["v(decision)"] = np.where(late, vdd, wave["v(decision)"])
    expect_failure(lambda: edge_delays(wave, vdd), "a decision moving while clk is low")
    wave = synthetic_edges(vdd, [2e-9], [2e-9])
    settling = wave["time"] < 50e-9
    wave["v(decision)"] = np.where(settling, vdd, wave["v(decision)"])
    assert np.allclose(edge_delays(wave, vdd), (2e-9, 2e-9), atol=0.2e-9)

    # a pulse from the operating point's state in the first strobe is not timed
    wave = with_pulse(synthetic_edges(vdd, [2e-9], [2e-9]), 102e-9, vdd)
    assert np.allclose(edge_delays(wave, vdd), (2e-9, 2e-9), atol=0.2e-9)
    wave = with_pulse(synthetic_edges(vdd, [2e-9], [2e-9]), 345e-9, vdd, width=10e-9)
    expect_failure(lambda: edge_delays(wave, vdd), "a first strobe that ends on the wrong decision")

    # a decision against the sign of the input
    wave = synthetic_edges(vdd, [2e-9], [2e-9])
    wave["v(inp)"] = 2 * 1.164 - wave["v(inp)"]
    expect_failure(lambda: edge_delays(wave, vdd), "a wrong decision")

    # missing and garbled data files
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        names = ["v(strobe)", "v(decision)"]
        expect_failure(lambda: read_wrdata(folder / "absent.dat", names), "a missing file")
        good = " time v(strobe) v(decision)\n 0 0 0\n 1e-9 1.8 0\n 2e-9 1.8 1.8\n"
        (folder / "good.dat").write_text(good)
        wave = read_wrdata(folder / "good.dat", names)
        assert wave["v(decision)"][2] == 1.8
        (folder / "garbled.dat").write_text(good.replace("1.8 1.8", "1.8 nan(x)"))
        expect_failure(lambda: read_wrdata(folder / "garbled.dat", names), "a garbled line")
        (folder / "short.dat").write_text(good.replace(" 1.8 1.8\n", "\n"))
        expect_failure(lambda: read_wrdata(folder / "short.dat", names), "a short line")
        (folder / "column.dat").write_text(good.replace("v(decision)", "v(other)"))
        expect_failure(lambda: read_wrdata(folder / "column.dat", names), "a missing column")
        (folder / "backwards.dat").write_text(good.replace(" 2e-9 ", " 0.5e-9 "))
        expect_failure(lambda: read_wrdata(folder / "backwards.dat", names), "time going back")
        (folder / "repeated.dat").write_text(good.replace(" 2e-9 ", " 1e-9 "))
        assert len(read_wrdata(folder / "repeated.dat", names)["time"]) == 2

    # numbers and stop times
    assert abs(spice_number("101u") - 101e-6) < 1e-18 and spice_number("2.5") == 2.5
    assert abs(spice_number("-3mV") + 3e-3) < 1e-15 and spice_number("2meg") == 2e6
    expect_failure(lambda: spice_number("1x5"), "a garbled number")
    assert abs(stop_time("set x\ntran 1n 2500n\n") - 2.5e-6) < 1e-15
    expect_failure(lambda: stop_time("op\n"), "a deck without tran")

    # step decisions, right and wrong
    good = {"difference_coarse_mv": 1.0, "difference_fine_mv": 0.98, "decision_coarse": 1.0,
            "decision_fine": 1.0, "split_coarse": 1.0, "split_fine": 0.99}
    assert step_case(good, 1.0) == (1, 1)
    low = dict(good, difference_coarse_mv=-1.0, difference_fine_mv=-1.0, decision_coarse=0.0,
               decision_fine=0.0)
    assert step_case(low, -1.0) == (0, 0)
    expect_failure(lambda: step_case(dict(good, decision_coarse=0.0), 1.0), "a disagreement")
    expect_failure(lambda: step_case(dict(low, decision_fine=1.0), -1.0), "a disagreement")
    expect_failure(lambda: step_case(good, -1.0), "a decision against the overdrive")
    expect_failure(lambda: step_case(dict(good, difference_fine_mv=2.0), 1.0), "an input twice too large")
    expect_failure(lambda: step_case(dict(good, decision_fine=0.5), 1.0), "a decision between levels")
    expect_failure(lambda: step_case(dict(low, split_coarse=0.02), -1.0), "a latch that never fired")
    missing = dict(good)
    del missing["decision_fine"]
    expect_failure(lambda: step_case(missing, 1.0), "a missing decision")
    text = "difference_coarse_mv = 1\ndecision_coarse = 1\nlevel               =  1.800460e+00\nlevel = x1\n"
    runs = {"tt_overdrive_1m": sim_runs.figures(text), "tt_overdrive_-1m": {}}
    assert run_figures(runs, "tt", "overdrive=0.001", ("level",)) == {
        "difference_coarse_mv": 1.0, "decision_coarse": 1.0, "level": 1.80046}
    expect_failure(lambda: run_figures(runs, "tt", "overdrive=2m", ()), "a run that is missing")
    expect_failure(lambda: run_figures(runs, "tt", "overdrive=1m", ("split_fine",)), "a figure that is missing")
    expect_failure(lambda: run_figures(runs, "tt", "overdrive=-1m", ("level",)), "a run with no figures")

    print("self test passed")


def main():
    parser = argparse.ArgumentParser(description="Comparator block benches")
    parser.add_argument("bench", choices=["offset", "delay", "step", "selftest", "post-offset", "post-delay"],
                        help="post-offset and post-delay measure the run signoff has just made")
    parser.add_argument("--work-dir", default="build/comparator",
                        help="--out folder of signoff sim, one for each call")
    parser.add_argument("--held", type=int, choices=[0, 1], default=1,
                        help="offset bench: 1 samples vthr onto Cv as the core does, "
                             "0 keeps it on Cv through 1 kOhm during the strobe")
    parser.add_argument("--corners", nargs="+",
                        help="delay and step benches: corners of records/blocks.toml in place of the usual four")
    arguments = parser.parse_args()
    work_dir = pathlib.Path(arguments.work_dir).resolve()
    try:
        if arguments.bench == "offset":
            offset_bench(work_dir, arguments.held)
        elif arguments.bench == "delay":
            delay_bench(work_dir, arguments.corners or DELAY_CORNERS)
        elif arguments.bench == "step":
            step_bench(work_dir, arguments.corners or STEP_CORNERS)
        elif arguments.bench.startswith("post-"):
            post(arguments.bench.removeprefix("post-"))
        else:
            self_test()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
