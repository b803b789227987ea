#!/usr/bin/env python3
import argparse
import pathlib
import re
import subprocess
import sys
import tempfile

import numpy as np

BENCH_DIR = pathlib.Path(__file__).resolve().parent
OFFSET_DECK = BENCH_DIR / "comparator_offset.sp"
DELAY_DECK = BENCH_DIR / "comparator_delay.sp"

SEEDS = range(1, 21)
CHATTER_LIMIT_V = 0.5e-3
RAMP_START_S = 1e-6  # hold at the start of the ramp in comparator_offset.sp
OFFSET_SIGMA_LIMIT_MV = 2.0
DELAY_LIMIT_NS = 5.0
DELAY_LIMIT_CORNER = "ss_cold"

# name, process, vdd, temp
DELAY_CORNERS = [
    ("ss_cold", "ss", 1.7, -40),
    ("ss_hot", "ss", 1.7, 85),
    ("tt", "tt", 1.8, 27),
    ("ff_cold", "ff", 1.9, -40),
]


class BenchError(Exception):
    pass


# DECK VARIANTS

def variant(text, deck_dir, process=None, vdd=None, temp=None, seed=None):
    """Return the deck text with corner lines replaced and includes made absolute."""
    replacements = []
    if process is not None:
        replacements.append((r"^(\.lib[ \t]+\S+[ \t]+)\S+[ \t]*$", r"\g<1>" + process))
    if vdd is not None:
        replacements.append((r"^\.param[ \t]+vsupply[ \t]*=[ \t]*\S+[ \t]*$", f".param vsupply={vdd}"))
    if temp is not None:
        replacements.append((r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temp}"))
    if seed is not None:
        replacements.append((r"^\.option[ \t]+seed[ \t]*=[ \t]*\S+[ \t]*$", f".option seed={seed}"))
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise BenchError(f"deck has {count} lines matching {pattern!r}, expected exactly 1")

    def absolute(match):
        path = pathlib.Path(match.group(2))
        if not path.is_absolute():
            path = (deck_dir / path).resolve()
        return match.group(1) + str(path)

    return re.sub(r"^(\.include[ \t]+)(\S+)", absolute, text, flags=re.MULTILINE | re.IGNORECASE)


# SIMULATION

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
         "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg]?)[a-z]*",
                         word.lower())
    if not match:
        raise BenchError(f"cannot read {word!r} as a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def stop_time(text):
    lines = re.findall(r"^[ \t]*\.?tran[ \t]+(\S+)[ \t]+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE)
    if len(lines) != 1:
        raise BenchError(f"deck has {len(lines)} tran lines, expected exactly 1")
    return spice_number(lines[0][1])

def run_deck(text, work_dir, name, data_file):
    work_dir.mkdir(parents=True, exist_ok=True)
    deck = work_dir / f"{name}.sp"
    log = work_dir / f"{name}.log"
    data = work_dir / data_file
    deck.write_text(text)
    if data.exists():
        data.unlink()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work_dir,
                                capture_output=True, text=True, timeout=1800)
    except FileNotFoundError as error:
        raise BenchError(f"ngspice not found: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{deck} timed out") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if re.match(r"\s*error", lowered) or "fatal" in lowered or "too small" in lowered:
            raise BenchError(f"ngspice reported '{line.strip()}' on {deck}, see {log}")
    if not data.exists():
        raise BenchError(f"ngspice wrote no {data}, see {log}")
    return data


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


def simulate(text, work_dir, name, data_file, names):
    data = run_deck(text, work_dir, name, data_file)
    wave = read_wrdata(data, names)
    stop = stop_time(text)
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{data} ends at {wave['time'][-1]:.4g} s before the stop time {stop:.4g} s")
    return wave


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
    decision_rises = crossings(time, wave["v(decision)"], half, rising=True)
    decision_falls = crossings(time, wave["v(decision)"], half, rising=False)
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


# RUNS

def report(name, value):
    print(f"{name} = {value:.4g}", flush=True)


def offset_run(work_dir, process, seed, vdd=1.8):
    text = variant(OFFSET_DECK.read_text(), BENCH_DIR, process=process, vdd=vdd, seed=seed)
    wave = simulate(text, work_dir, f"offset_{process}_seed{seed}", "comparator_offset.dat",
                    ["v(strobe)", "v(decision)", "v(inp)", "v(inn)"])
    difference, decision = strobe_decisions(wave, vdd, after=RAMP_START_S)
    up, down = flip_points(difference, decision)
    return up * 1e3, down * 1e3


def offset_bench(work_dir):
    up, down = offset_run(work_dir, "tt", 1)
    report("tt.flip_up_mv", up)
    report("tt.flip_down_mv", down)
    report("tt.offset_mv", 0.5 * (up + down))
    report("tt.hysteresis_mv", up - down)

    offsets = []
    for seed in SEEDS:
        up, down = offset_run(work_dir, "tt_mm", seed)
        offset = 0.5 * (up + down)
        offsets.append(offset)
        report(f"tt_mm.seed{seed}.offset_mv", offset)
        report(f"tt_mm.seed{seed}.hysteresis_mv", up - down)
    mean, sigma = offset_statistics(offsets)
    report("tt_mm.offset_min_mv", min(offsets))
    report("tt_mm.offset_max_mv", max(offsets))
    report("tt_mm.offset_mean_mv", mean)
    report("tt_mm.offset_sigma_mv", sigma)
    if sigma > OFFSET_SIGMA_LIMIT_MV:
        raise BenchError(f"offset sigma {sigma:.3f} mV exceeds {OFFSET_SIGMA_LIMIT_MV} mV")


def delay_bench(work_dir):
    worst = {}
    for name, process, vdd, temp in DELAY_CORNERS:
        text = variant(DELAY_DECK.read_text(), BENCH_DIR, process=process, vdd=vdd, temp=temp)
        wave = simulate(text, work_dir, f"delay_{name}", "comparator_delay.dat",
                        ["v(strobe)", "v(clk)", "v(decision)", "v(inp)", "v(inn)"])
        rise, fall = edge_delays(wave, vdd)
        worst[name] = max(rise, fall) * 1e9
        report(f"{name}.delay_rise_ns", rise * 1e9)
        report(f"{name}.delay_fall_ns", fall * 1e9)
        report(f"{name}.delay_ns", worst[name])
    if worst[DELAY_LIMIT_CORNER] > DELAY_LIMIT_NS:
        raise BenchError(f"{DELAY_LIMIT_CORNER} delay exceeds {DELAY_LIMIT_NS} ns")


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
    wave = synthetic_edges(vdd, [2e-9], [2e-9])
    glitch = (wave["time"] > 101e-9) & (wave["time"] < 200e-9)
    wave["v(decision)"] = np.where(glitch, vdd, wave["v(decision)"])
    expect_failure(lambda: edge_delays(wave, vdd), "a glitch inside a strobe")
    wave = synthetic_edges(vdd, [2e-9], [2e-9])
    late = (wave["time"] > 390e-9) & (wave["time"] < 410e-9)
    wave["v(decision)"] = np.where(late, vdd, wave["v(decision)"])
    expect_failure(lambda: edge_delays(wave, vdd), "a decision moving while clk is low")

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

    # deck variants
    deck = ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.param vsupply=1.8\n.temp 27\n.option seed=1\n"
    text = variant(deck, BENCH_DIR, process="ss", vdd=1.7, temp=-40, seed=7)
    assert ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss\n" in text and ".param vsupply=1.7\n" in text
    assert ".temp -40\n" in text and ".option seed=7\n" in text
    expect_failure(lambda: variant(".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n", BENCH_DIR, seed=3),
                   "a deck without a seed line")
    print("self test passed")


def main():
    parser = argparse.ArgumentParser(description="Comparator block benches")
    parser.add_argument("bench", choices=["offset", "delay", "selftest"])
    parser.add_argument("--work-dir", default="build/comparator",
                        help="folder for generated decks, logs and waveforms")
    arguments = parser.parse_args()
    work_dir = pathlib.Path(arguments.work_dir).resolve()
    try:
        if arguments.bench == "offset":
            offset_bench(work_dir)
        elif arguments.bench == "delay":
            delay_bench(work_dir)
        else:
            self_test()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
