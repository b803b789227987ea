#!/usr/bin/env python3
"""Parameters of the real-number model, measured on the filter at one corner."""

import argparse
import math
import os
import pathlib
import re
import sys
import time

import numpy as np

import calibration
import filterbench as fb
import measure

CODES = tuple(range(32))
RAMP_CODES = (0, 8, 16, 24, 31)  # transients; the other codes are interpolated
CHECK_CODES = (1, 4, 12, 20, 28)  # between RAMP_CODES, measured only with --check
CR_CODE = 16  # Cr is measured once, with the replica in reset
RESPONSE_CODES = (4, 11, 21)  # where ff_cold, tt and ss_hot calibrate; --check only
RESPONSE_BAND = (10e3, 1.5e6)

F_LOW = 1e3  # low-frequency gm and conductance
F_FIT = 1e6  # poles and capacitances
AC_SWEEP = f"ac dec 10 {F_LOW:g} 10meg"

INTEGRATE = 8 * fb.CLOCK_PERIOD  # T
RAMP_START = 0.99e-6  # reset still high
RAMP_END = 3.0e-6  # integrate falls, strobe rises
STEP_FROM = 1.0e-6

SCALARS = ("c1", "c2", "cr", "offset")
TABLES = ("gm1", "gm2", "gm3", "gm4", "fp1", "fp2", "fp3", "fp4", "g1", "g2", "gmr", "fpr", "gr")
SIGNED = ("offset",)  # every other entry must be positive
NOTES = {
    "c2": "C2 holds the 0.1 pF load at out",
    "offset": "comparator input offset: a parameter for mismatch draws, 0 at a corner",
    "fp4": "OTA4 is not measured apart: its pole is OTA3's",
    "g2": "g2 is g1, since the same OTAs load both nodes",
    "gmr": f"gmr from the replica's ramp at codes {' '.join(map(str, RAMP_CODES))} through fpr and gr,"
           " linear in gmr / gm between them",
    "gr": "gr is g1 / 2",
}

SCHEMATIC_V1 = "xfilter.xcore.xbiquad.v1"
EXTRACTED_V1 = "xfilter.xcore.xbiquad_v1"
RAMP = "xfilter.ramp"


# FITS

def _point(freq, values, at):
    index = int(np.argmin(np.abs(freq - at)))
    if abs(freq[index] - at) > measure.GRID_TOLERANCE * at:
        raise measure.MeasureError(f"no grid point at {at:g} Hz")
    return values[index]


def _low(freq, values, at):
    if freq[0] > at / 100:
        raise measure.MeasureError(f"lowest frequency {freq[0]:g} Hz is not far enough below {at:g} Hz")
    return values[0]


def transconductance(freq, response, at=F_FIT):
    """(gm, fp) of a one-pole transconductance: gm from the real part at the lowest frequency,
    fp from the phase lag at `at`."""
    freq, response = measure._frequency_response(freq, response, "response")
    measure._positive(at, "at")
    gm = float(_low(freq, response, at).real)
    if gm <= 0:
        raise measure.MeasureError(f"transconductance is {gm:g} S, not positive (sign swapped?)")
    lag = -float(np.angle(_point(freq, response, at)))
    if not 0 < lag < math.pi / 2:
        raise measure.MeasureError(f"phase lag of {math.degrees(lag):.3g} deg at {at:g} Hz is no one-pole lag")
    return gm, at / math.tan(lag)


def admittance(freq, y, at=F_FIT):
    """(g, c) of a node: g from the real part at the lowest frequency, c from Im y / w at `at`."""
    freq, y = measure._frequency_response(freq, y, "y")
    measure._positive(at, "at")
    g = float(_low(freq, y, at).real)
    c = float(_point(freq, y, at).imag) / (2 * math.pi * at)
    if c <= 0:
        raise measure.MeasureError(f"capacitance is {c:g} F, not positive (sign swapped?)")
    if g <= 0:
        raise measure.MeasureError(f"conductance is {g:g} S, not positive")
    return g, c


def damping(freq, y_out, g2, fp4, at=F_FIT):
    """(gm4, c2) from the admittance at out, g2 + j w C2 + gm4 / (1 + j f / fp4).

    The lag of gm4 reads as a negative capacitance, so its one-pole term is taken off Im y_out.
    """
    freq, y_out = measure._frequency_response(freq, y_out, "y_out")
    g2 = measure._positive(g2, "g2")
    fp4 = measure._positive(fp4, "fp4")
    measure._positive(at, "at")
    gm4 = float(_low(freq, y_out, at).real) - g2
    if gm4 <= 0:
        raise measure.MeasureError(f"gm4 is {gm4:g} S, not positive (sign swapped?)")
    ratio = at / fp4
    wc2 = float(_point(freq, y_out, at).imag) + gm4 * ratio / (1 + ratio ** 2)
    c2 = wc2 / (2 * math.pi * at)
    if c2 <= 0:
        raise measure.MeasureError(f"C2 is {c2:g} F, not positive")
    return gm4, c2


def interpolate(codes, values, targets, reach=1.0):
    """Piecewise-linear values at `targets`, extended along the end segments by up to `reach`
    codes."""
    codes = measure._series(codes, "codes")
    values = measure._series(values, "values")
    targets = np.atleast_1d(measure._series(np.atleast_1d(targets), "targets"))
    measure._same_length(codes, values, "codes", "values")
    if np.any(np.diff(codes) <= 0):
        raise measure.MeasureError("codes must increase strictly")
    if np.any(targets < codes[0] - reach) or np.any(targets > codes[-1] + reach):
        raise measure.MeasureError(f"targets reach beyond codes {codes[0]:g} to {codes[-1]:g}")
    result = np.interp(targets, codes, values)
    below, above = targets < codes[0], targets > codes[-1]
    result[below] = values[0] + (targets[below] - codes[0]) * (values[1] - values[0]) / (codes[1] - codes[0])
    result[above] = values[-1] + (targets[above] - codes[-1]) * (values[-1] - values[-2]) / (codes[-1] - codes[-2])
    return result


def ramp_window(time, ramp, step, start=RAMP_START, end=RAMP_END, step_from=STEP_FROM):
    """(swing, step): the ramp's rise from `start` to `end`, and the mean step over
    `step_from` to `end`."""
    time, ramp = measure._waveform(time, ramp)
    _, step = measure._waveform(time, step)
    if start < time[0] or end > time[-1] or not start < step_from < end:
        raise measure.MeasureError(f"window {start:g} to {end:g} s lies outside the record")
    swing = float(np.interp(end, time, ramp) - np.interp(start, time, ramp))
    grid = np.concatenate(([step_from], time[(time > step_from) & (time < end)], [end]))
    mean = float(np.trapezoid(np.interp(grid, time, step), grid) / (end - step_from))
    if swing <= 0:
        raise measure.MeasureError(f"the ramp moves {swing:g} V, not up")
    if mean <= 0:
        raise measure.MeasureError(f"the step is {mean:g} V, not positive")
    return swing, mean


def ramp_transconductance(swing, step, cr, pole_hz, leak=0.0, period=INTEGRATE):
    """The gm that moves Cr by `swing` in `period` through a one-pole lag at `pole_hz`, against
    a conductance `leak` on the ramp: Cr dv/dt = gm step (1 - exp(-t/tau)) - leak v.

    With no leak this is Cr swing / (step (period - tau)).
    """
    swing = measure._positive(swing, "swing")
    step = measure._positive(step, "step")
    cr = measure._positive(cr, "cr")
    tau = 1 / (2 * math.pi * measure._positive(pole_hz, "pole_hz"))
    leak = measure._scalar(leak, "leak")
    period = measure._positive(period, "period")
    if tau >= period / 10:
        raise measure.MeasureError(f"pole lag {tau:g} s is no small part of {period:g} s")
    rate = leak / cr
    if not 0 <= rate * period < 0.1:
        raise measure.MeasureError(f"leak {leak:g} S is negative or drains Cr within the period")
    if rate == 0:
        window = period - tau * -math.expm1(-period / tau)
    else:
        window = (-math.expm1(-rate * period) / rate
                  - (math.exp(-period / tau) - math.exp(-rate * period)) / (rate - 1 / tau))
    return cr * swing / (step * window)


def model_response(freq, parameters, code):
    """out/in of the node equations with the parameters at `code`."""
    freq = measure._series(freq, "freq")
    s = 2j * math.pi * freq

    def gm(k):
        return parameters[f"gm{k}"][code] / (1 + s / (2 * math.pi * parameters[f"fp{k}"][code]))

    node1 = s * parameters["c1"] + parameters["g1"][code]
    node2 = s * parameters["c2"] + parameters["g2"][code] + gm(4)
    return gm(1) * gm(3) / (node1 * node2 + gm(2) * gm(3))


# PARAMETER FILE

def _check_entry(key, value, label=None):
    label = label or key
    if not math.isfinite(value):
        raise measure.MeasureError(f"{label} is {value}")
    if key not in SIGNED and value <= 0:
        raise measure.MeasureError(f"{label} is {value:g}, not positive")


def format_parameters(parameters, corner, vdd, temperature, netlist):
    lines = [
        "# foretunefilter model parameters",
        f"# corner {corner}, vdd {vdd:g} V, temperature {temperature:g} C",
        f"# range {fb.RANGE.number}, cut-off {fb.RANGE.cutoff_hz / 1e6:g} MHz",
        f"# netlist {netlist}",
    ]
    for key in SCALARS:
        value = float(parameters[key])
        _check_entry(key, value)
        if key in NOTES:
            lines.append(f"# {NOTES[key]}")
        lines.append(f"{key} {value:.6e}")
    for key in TABLES:
        if key in NOTES:
            lines.append(f"# {NOTES[key]}")
        values = [float(value) for value in parameters[key]]
        if len(values) != len(CODES):
            raise measure.MeasureError(f"{key} has {len(values)} codes, not {len(CODES)}")
        for code, value in zip(CODES, values):
            _check_entry(key, value, f"{key} {code}")
            lines.append(f"{key} {code} {value:.6e}")
    return "\n".join(lines) + "\n"


def _number(text, where, kind=float):
    try:
        value = kind(text)
    except ValueError:
        raise measure.MeasureError(f"{where}: {text!r} is not a number") from None
    return value


def parse_parameters(text, source="parameters"):
    scalars, tables = {}, {key: {} for key in TABLES}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{source}:{number}"
        key = fields[0]
        if key in SCALARS and len(fields) == 2:
            entries, entry = scalars, key
        elif key in TABLES and len(fields) == 3:
            entries, entry = tables[key], _number(fields[1], where, int)
            if entry not in CODES:
                raise measure.MeasureError(f"{where}: code {entry} out of range")
        else:
            raise measure.MeasureError(f"{where}: cannot read {line.strip()!r}")
        label = f"{where}: {' '.join(fields[:-1])}"
        if entry in entries:
            raise measure.MeasureError(f"{label} is given twice")
        entries[entry] = _number(fields[-1], where)
        _check_entry(key, entries[entry], label)

    missing = [key for key in SCALARS if key not in scalars]
    missing += [f"{key} {code}" for key in TABLES for code in CODES if code not in tables[key]]
    if missing:
        more = f" and {len(missing) - 5} more" if len(missing) > 5 else ""
        raise measure.MeasureError(f"{source}: missing {', '.join(missing[:5])}{more}")
    parameters = dict(scalars)
    parameters.update({key: np.array([tables[key][code] for code in CODES]) for key in TABLES})
    return parameters


def read_parameters(path):
    try:
        text = pathlib.Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise measure.MeasureError(f"{path}: cannot read ({error})") from error
    return parse_parameters(text, str(path))


def write_parameters(path, parameters, corner, vdd, temperature, netlist):
    text = format_parameters(parameters, corner, vdd, temperature, netlist)
    parse_parameters(text, str(path))
    pathlib.Path(path).write_text(text)


# DECKS

def v1_node(texts):
    """(kind, name) of the flattened node v1 in the netlist text that the decks include."""
    blocks = {}
    for name, ports, body in re.findall(r"^\s*\.subckt\s+(\S+)([^\n]*)\n(.*?)^\s*\.ends",
                                        "\n".join(texts), re.M | re.I | re.S):
        blocks[name.lower()] = (ports.lower().split(), body.lower())
    if "core" not in blocks:
        raise fb.BenchError("no subcircuit core in the netlist")
    _, core = blocks["core"]
    if re.search(r"\bxbiquad_v1\b", core):
        return "extracted", EXTRACTED_V1
    ports, biquad = blocks.get("biquad", ([], ""))
    if re.search(r"^\s*xbiquad\s.*\sbiquad\s*$", core, re.M) and "v1" in biquad.split() and "v1" not in ports:
        return "schematic", SCHEMATIC_V1
    raise fb.BenchError("the core has neither xbiquad_v1 (extracted) nor xbiquad with v1 inside (schematic)")


def netlist_texts(env):
    texts = [pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()]
    texts += [path.read_text() for path in fb.schematic_files(texts[0])]
    return texts


def _code_lines(code, vdd):
    if code not in CODES:
        raise fb.BenchError(f"code {code} out of range")
    return "\n".join(f"alter vcode{bit} dc = {((code >> bit) & 1) * vdd:g}" for bit in range(5))


def _ac_run(name, source, vectors):
    lets = "\n".join(f"let {vector} = {expression}" for vector, expression in vectors)
    names = " ".join(vector for vector, _ in vectors)
    return f"""alter {source} acmag = 1
{AC_SWEEP}
{lets}
wrdata {name} {names}
destroy all
alter {source} acmag = 0"""


def ac_deck(env, v1):
    """The filter as in the calibration's response deck, with v1, out, vcm and the ramp held."""
    runs = []
    for code in CODES:
        runs += [
            f"* CODE {code}",
            _code_lines(code, env["vdd"]),
            _ac_run(f"ac_{code:02d}_in.txt", "vin_source",
                    [("vin", "v(in)"), ("i_v1", "i(vhold_v1)")]),
            _ac_run(f"ac_{code:02d}_v1.txt", "vhold_v1",
                    [("i_v1", "i(vhold_v1)"), ("i_out", "i(vhold_out)")]),
            _ac_run(f"ac_{code:02d}_out.txt", "vhold_out",
                    [("i_v1", "i(vhold_v1)"), ("i_out", "i(vhold_out)")]),
        ]
        if code == CR_CODE:
            runs.append(_ac_run("ac_ramp.txt", "vhold_ramp", [("i_ramp", "i(vhold_ramp)")]))
    control = "\n".join(runs)
    return f"""model parameters, small signal
{fb.includes(env)}

{fb.references()}
* HOLDS
* vcm is held as well, so no drive current returns through its 1 kOhm.
vcm_hold vcm 0 {{vdd/2}}
vhold_v1 {v1} 0 dc {{vdd/2}} ac 0
vhold_out out 0 dc {{vdd/2}} ac 0
vhold_ramp {RAMP} 0 dc {{vdd/2}} ac 0

* INPUT AND CODE
vin_source in_s 0 dc {{vdd/2}} ac 0
rin in_s in 1k
{fb.code_sources(0)}{fb.half_source()}
* DUT
vhigh high 0 {{vdd}}
xfilter in out vcm vstep vthr iref code0 code1 code2 code3 code4 code0 code1 code2 code3 code4 half 0 0 high 0 0
+ decision vdd 0 filter
.save v(in) i(vhold_v1) i(vhold_out) i(vhold_ramp)

{fb.control_block(control)}"""


def ramp_deck(env, codes):
    """The replica's phases, one transient a code, with the input at vcm and strobe low."""
    runs = []
    for code in codes:
        runs += [
            _code_lines(code, env["vdd"]),
            f"tran 1n {RAMP_END + 20e-9:.4g} 0 {fb.MAX_STEP:.4g}",
            f"let ramp = v({RAMP}) - v(vcm)",
            "let step = v(vstep) - v(vcm)",
            f"wrdata ramp_{code:02d}.txt ramp step",
            "destroy all",
        ]
    control = "\n".join(runs)
    return f"""model parameters, replica ramp
{fb.includes(env)}

{fb.references()}
* INPUT AND CODE
vin_source in_s 0 dc {{vdd/2}}
rin in_s in 1k
{fb.code_sources(0)}{fb.half_source()}
* PHASES, 1 NS EDGES
vautozero autozero 0 pwl(0 {{vdd}} 750n {{vdd}} 751n 0)
vreset reset 0 pwl(0 {{vdd}} 1u {{vdd}} 1.001u 0)
vintegrate integrate 0 pwl(0 0 1u 0 1.001u {{vdd}} 3u {{vdd}} 3.001u 0)

* DUT
xfilter in out vcm vstep vthr iref code0 code1 code2 code3 code4 code0 code1 code2 code3 code4 half 0
+ autozero reset integrate 0 decision vdd 0 filter
.save v({RAMP}) v(vstep) v(vcm)

{fb.control_block(control)}"""


# EXTRACTION

def small_signal(folder):
    """Every table but the replica's from the files of ac_deck, with C1 and C2 at each code
    and Cr."""
    tables = {key: np.zeros(len(CODES)) for key in TABLES if key not in ("gmr", "fpr", "gr")}
    nodes = {"c1": np.zeros(len(CODES)), "c2": np.zeros(len(CODES))}
    for code in CODES:
        drive_in = measure.read_wrdata(folder / f"ac_{code:02d}_in.txt")
        drive_v1 = measure.read_wrdata(folder / f"ac_{code:02d}_v1.txt")
        drive_out = measure.read_wrdata(folder / f"ac_{code:02d}_out.txt")
        freq = drive_in["frequency"]
        for data in (drive_v1, drive_out):
            if data["frequency"].size != freq.size or not np.allclose(data["frequency"], freq):
                raise measure.MeasureError(f"code {code}: the three runs have different grids")

        # A hold source's current is what the filter drives into its node.
        gm1, fp1 = transconductance(freq, drive_in["i_v1"] / drive_in["vin"])
        g1, c1 = admittance(freq, -drive_v1["i_v1"])
        gm3, fp3 = transconductance(freq, drive_v1["i_out"])
        gm2, fp2 = transconductance(freq, -drive_out["i_v1"])
        gm4, c2 = damping(freq, -drive_out["i_out"], g1, fp3)

        values = {"gm1": gm1, "gm2": gm2, "gm3": gm3, "gm4": gm4, "fp1": fp1, "fp2": fp2,
                  "fp3": fp3, "fp4": fp3, "g1": g1, "g2": g1, "c1": c1, "c2": c2}
        for key, value in values.items():
            (nodes if key in nodes else tables)[key][code] = value

    ramp = measure.read_wrdata(folder / "ac_ramp.txt")
    _, nodes["cr"] = admittance(ramp["frequency"], -ramp["i_ramp"])
    return tables, nodes


def filter_pole(tables):
    """The mean pole of the OTAs that the filter measures apart (OTA4 copies OTA3)."""
    return (tables["fp1"] + tables["fp2"] + tables["fp3"]) / 3


def filter_gm(tables):
    return (tables["gm1"] + tables["gm2"] + tables["gm3"]) / 3


def replica_ramps(folder, codes):
    """{code: (swing, step)} from the files of ramp_deck."""
    ramps = {}
    for code in codes:
        data = measure.read_wrdata(folder / f"ramp_{code:02d}.txt")
        ramps[code] = ramp_window(data["time"], data["ramp"], data["step"])
    return ramps


def replica_tables(tables, cr, ramps):
    """gmr, fpr, gr and the gmr / gm ratio at every code. The replica's line runs below the
    filter's by the difference of their fixed units (0.75 of a code at range 0, 1 at range 1), so
    its pole and its small-signal gm are the filter's that much lower."""
    below = fb.RANGE.filter_units - fb.REPLICA_UNITS
    shifted = np.array(CODES) - below
    fpr = interpolate(CODES, filter_pole(tables), shifted, reach=below)
    gm = interpolate(CODES, filter_gm(tables), shifted, reach=below)
    gr = tables["g1"] / 2
    measured = sorted(ramps)
    if measured[0] != CODES[0] or measured[-1] != CODES[-1]:
        raise measure.MeasureError("the ramp codes must include both ends of the range")
    ratio = [ramp_transconductance(*ramps[code], cr, fpr[code], gr[code]) / gm[code] for code in measured]
    ratio = interpolate(measured, ratio, CODES)
    return ratio * gm, fpr, gr, ratio


def _log(line):
    print(line, file=sys.stderr, flush=True)


def measure_parameters(env, check=False, log=_log):
    """(parameters, extras) at the corner of `env`; `check` adds the ramps at CHECK_CODES."""
    kind, v1 = v1_node(netlist_texts(env))
    log(f"v1 is {v1} ({kind} core)")
    started = time.monotonic()
    fb.run(ac_deck(env, v1), "model_ac", env)
    tables, nodes = small_signal(env["dir"])
    log(f"small-signal deck {time.monotonic() - started:.0f} s")

    codes = sorted(set(RAMP_CODES) | (set(CHECK_CODES) if check else set()))
    started = time.monotonic()
    fb.run(ramp_deck(env, codes), "model_ramp", env)
    ramps = replica_ramps(env["dir"], codes)
    log(f"ramp deck, {len(codes)} codes, {time.monotonic() - started:.0f} s")
    gmr, fpr, gr, ratio = replica_tables(tables, nodes["cr"], {code: ramps[code] for code in RAMP_CODES})

    # C1 and C2 move by a few tenths of a percent over the codes, and the model takes them fixed.
    parameters = dict(tables, c1=float(np.mean(nodes["c1"])), c2=float(np.mean(nodes["c2"])), cr=nodes["cr"],
                      offset=0.0, gmr=gmr, fpr=fpr, gr=gr)
    extras = {"kind": kind, "ramps": ramps, "ratio": ratio, "nodes": nodes}
    return parameters, extras


def extract(env, path, check=False, log=_log):
    """Measures the parameters at the corner of `env` and writes them to `path`."""
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise fb.BenchError("missing environment: SIGNOFF_TEMP")
    parameters, extras = measure_parameters(env, check, log)
    netlist = f"{extras['kind']} core; written by benches/model_parameters.py from block runs"
    write_parameters(path, parameters, env["SIGNOFF_CORNER"], env["vdd"], float(temperature), netlist)
    read_parameters(path)
    return parameters, extras


def interpolation_errors(parameters, ramps):
    """{code: % error} of the interpolated gmr against each measured ramp off RAMP_CODES."""
    errors = {}
    for code in sorted(set(ramps) - set(RAMP_CODES)):
        measured = ramp_transconductance(*ramps[code], parameters["cr"], parameters["fpr"][code],
                                         parameters["gr"][code])
        errors[code] = (parameters["gmr"][code] / measured - 1) * 100
    return errors


def response_errors(env, parameters, code):
    """(cut-off error in %, largest |dB| difference in RESPONSE_BAND) of the node equations
    against the filter's own response at `code`."""
    fb.run(calibration.ac_deck(env, code), f"model_response_{code:02d}", env)
    data = measure.read_wrdata(env["dir"] / "response.txt")
    freq, response = data["frequency"], data["response"]
    model = model_response(freq, parameters, code)
    cutoff = (measure.cutoff_hz(freq, model) / measure.cutoff_hz(freq, response) - 1) * 100
    band = (freq >= RESPONSE_BAND[0]) & (freq <= RESPONSE_BAND[1])
    difference = 20 * np.log10(np.abs(model[band]) / np.abs(response[band]))
    return cutoff, float(np.max(np.abs(difference)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", help="parameter file to write")
    parser.add_argument("--check", action="store_true",
                        help="also measure the ramp at CHECK_CODES and the free filter's response")
    args = parser.parse_args()

    env = fb.environment()
    started = time.monotonic()
    parameters, extras = extract(env, args.output, args.check)

    for code in (0, 16, 31):
        measure.print_figure(f"gm3_us_{code}", parameters["gm3"][code] * 1e6)
        measure.print_figure(f"gmr_us_{code}", parameters["gmr"][code] * 1e6)
    poles = np.concatenate([parameters[f"fp{k}"] for k in (1, 2, 3)])
    measure.print_figure("fp_min_mhz", poles.min() / 1e6)
    measure.print_figure("fp_max_mhz", poles.max() / 1e6)
    for key in ("c1", "c2"):
        measure.print_figure(f"{key}_pf", parameters[key] * 1e12)
        spread = np.ptp(extras["nodes"][key]) / parameters[key]
        measure.print_figure(f"{key}_spread_pct", spread * 100)
    measure.print_figure("cr_pf", parameters["cr"] * 1e12)
    measure.print_figure("fpr_min_mhz", parameters["fpr"].min() / 1e6)
    measure.print_figure("fpr_max_mhz", parameters["fpr"].max() / 1e6)
    measure.print_figure("ratio_min", extras["ratio"].min())
    measure.print_figure("ratio_max", extras["ratio"].max())

    if args.check:
        errors = interpolation_errors(parameters, extras["ramps"])
        for code, error in errors.items():
            measure.print_figure(f"gmr_interpolation_pct_{code}", error)
        worst = max(errors.values(), key=abs)
        measure.print_figure("gmr_interpolation_worst_pct", worst)
        for code in RESPONSE_CODES:
            cutoff, difference = response_errors(env, parameters, code)
            measure.print_figure(f"model_cutoff_error_pct_{code}", cutoff)
            measure.print_figure(f"model_response_error_db_{code}", difference)
    measure.print_figure("seconds", time.monotonic() - started)


if __name__ == "__main__":
    try:
        main()
    except (fb.BenchError, measure.MeasureError) as error:
        sys.exit(f"model_parameters: {error}")
