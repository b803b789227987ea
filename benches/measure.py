import math
import numbers
from collections.abc import Mapping

import numpy as np

HALF_POWER_DB = -3.0103

GRID_TOLERANCE = 1e-6  # relative, wrdata prints nine digits


class MeasureError(ValueError):
    """A figure cannot be measured from the data given."""


# INPUT CHECKS

def _series(values, name, complex_ok=False):
    array = np.asarray(values)
    kinds = "iufc" if complex_ok else "iuf"
    if array.dtype.kind not in kinds:
        raise MeasureError(f"{name} is not a numeric series")
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D series")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or infinite values")
    return array.astype(complex if array.dtype.kind == "c" else float)


def _scalar(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def _positive(value, name):
    value = _scalar(value, name)
    if value <= 0:
        raise MeasureError(f"{name} must be positive, got {value}")
    return value


def _same_length(x, y, x_name, y_name, minimum=2):
    if x.size != y.size:
        raise MeasureError(f"{x_name} has {x.size} points but {y_name} has {y.size}")
    if x.size < minimum:
        raise MeasureError(f"{x_name} needs at least {minimum} points")


def _frequency_response(freq, h, name="h"):
    freq = _series(freq, "freq")
    h = _series(h, name, complex_ok=True)
    _same_length(freq, h, "freq", name)
    if freq[0] <= 0:
        raise MeasureError("freq must be positive")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("freq must increase strictly")
    return freq, h


def _waveform(time, v):
    time = _series(time, "time")
    v = _series(v, "v")
    _same_length(time, v, "time", "v")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not decrease")
    if time[-1] <= time[0]:
        raise MeasureError("time record has zero length")
    return time, v


def _band(fmin, fmax):
    fmin = _positive(fmin, "fmin")
    fmax = _positive(fmax, "fmax")
    if fmin >= fmax:
        raise MeasureError(f"fmin {fmin} is not below fmax {fmax}")
    return fmin, fmax


def _check_coverage(freq, fmin, fmax):
    if freq[0] > fmin * (1 + GRID_TOLERANCE) or freq[-1] < fmax * (1 - GRID_TOLERANCE):
        raise MeasureError(
            f"frequency grid {freq[0]:g} to {freq[-1]:g} Hz does not cover {fmin:g} to {fmax:g} Hz")


def _log_crossing(x, y, level):
    """x where y reaches level between two points, interpolated log-log."""
    if np.any(y <= 0):
        raise MeasureError("zero magnitude at a crossing")
    fraction = (math.log(level) - math.log(y[0])) / (math.log(y[1]) - math.log(y[0]))
    return math.exp(math.log(x[0]) + fraction * (math.log(x[1]) - math.log(x[0])))


# FILE READER

def read_wrdata(path):
    """Read a table written by ngspice wrdata with wr_vecnames and wr_singlescale set.

    Returns a dict of arrays keyed by vector name, the scale first. A vector
    whose name fills two adjacent columns under a frequency scale is complex
    (real part, imaginary part). A name with spaces (a quoted expression)
    cannot be read, so such a vector is named with let before wrdata.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # HEADER
    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise MeasureError(f"{path}: no vector names in line 1 (set wr_vecnames)")
    scale, columns = names[0], names[1:]
    if not columns:
        raise MeasureError(f"{path}: no vectors besides the scale {scale}")
    if scale in columns:
        raise MeasureError(f"{path}: the scale {scale} is repeated (set wr_singlescale)")
    layout = _column_layout(path, scale, columns)

    # ROWS
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{path}:{number}: blank line inside the table"
                               " (several sweeps in one file are not supported)")
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields under {len(names)} names"
                               " (a vector name with spaces also causes this)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    if not rows:
        raise MeasureError(f"{path}: header without data")

    table = np.array(rows)
    finite = np.isfinite(table).all(axis=1)
    if not finite.all():
        number = int(np.argmin(finite)) + 2
        raise MeasureError(f"{path}:{number}: NaN or infinite value")

    data = {scale: table[:, 0]}
    for name, column, is_complex in layout:
        if is_complex:
            data[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            data[name] = table[:, column]
    return data


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _column_layout(path, scale, columns):
    layout = []
    seen = set()
    index = 0
    while index < len(columns):
        name = columns[index]
        if name in seen:
            raise MeasureError(f"{path}: vector {name} is written twice")
        seen.add(name)
        paired = index + 1 < len(columns) and columns[index + 1] == name
        if paired and scale != "frequency":
            raise MeasureError(f"{path}: vector {name} is written twice")
        layout.append((name, index + 1, paired))
        index += 2 if paired else 1
    return layout


# FREQUENCY DOMAIN

def cutoff_hz(freq, h):
    """Frequency where |h| falls 3.0103 dB below |h[0]|, interpolated log-log."""
    freq, h = _frequency_response(freq, h)
    gain = np.abs(h)
    if gain[0] <= 0:
        raise MeasureError("zero gain at the lowest frequency")
    target = gain[0] * 10 ** (HALF_POWER_DB / 20)
    below = np.nonzero(gain < target)[0]
    if below.size == 0:
        raise MeasureError(f"response never falls 3 dB below its gain at {freq[0]:g} Hz")
    index = below[0]
    return _log_crossing(freq[index - 1:index + 1], gain[index - 1:index + 1], target)


def butterworth_error_db(freq, h, f0=1e6, fmin=1e4, fmax=1e6):
    """Largest |dB difference| of |h| from a unity-gain second-order Butterworth
    low-pass at f0, over the grid points in [fmin, fmax]."""
    freq, h = _frequency_response(freq, h)
    f0 = _positive(f0, "f0")
    fmin, fmax = _band(fmin, fmax)
    _check_coverage(freq, fmin, fmax)

    inside = (freq >= fmin * (1 - GRID_TOLERANCE)) & (freq <= fmax * (1 + GRID_TOLERANCE))
    if not inside.any():
        raise MeasureError(f"no grid point between {fmin:g} and {fmax:g} Hz")
    gain = np.abs(h[inside])
    if np.any(gain <= 0):
        raise MeasureError("zero gain inside the band")
    ideal_db = -10 * np.log10(1 + (freq[inside] / f0) ** 4)
    return float(np.max(np.abs(20 * np.log10(gain) - ideal_db)))


def integrated_noise_rms(freq, density, fmin, fmax):
    """RMS voltage of a noise density (V/sqrt(Hz)) over [fmin, fmax].

    density^2 is integrated by the trapezoidal rule on the given grid, with
    both band edges interpolated linearly onto it.
    """
    freq, density = _frequency_response(freq, density, "density")
    if np.iscomplexobj(density):
        raise MeasureError("density must be real")
    if np.any(density < 0):
        raise MeasureError("density is negative")
    fmin, fmax = _band(fmin, fmax)
    _check_coverage(freq, fmin, fmax)

    power = density ** 2
    inside = (freq > fmin) & (freq < fmax)
    grid = np.concatenate(([fmin], freq[inside], [fmax]))
    total = float(np.trapezoid(np.interp(grid, freq, power), grid))
    if total <= 0:
        raise MeasureError(f"no noise between {fmin:g} and {fmax:g} Hz")
    return math.sqrt(total)


def phase_margin_deg(freq, loop):
    """180 degrees plus the phase of the complex loop gain where |loop| first falls through 1.

    The loop gain is taken without the feedback sign, so a negative-feedback
    loop has a phase near 0 at low frequency. The phase is unwrapped from the
    lowest frequency.
    """
    freq, loop = _frequency_response(freq, loop, "loop")
    if not np.iscomplexobj(loop):
        raise MeasureError("loop must be the complex loop gain")
    gain = np.abs(loop)
    if gain[0] <= 1:
        raise MeasureError(f"|loop| is {gain[0]:g} at {freq[0]:g} Hz, not above 1")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 135:
        raise MeasureError(f"loop phase is {phase[0]:.1f} deg at {freq[0]:g} Hz (wrong sign?)")

    below = np.nonzero(gain < 1)[0]
    if below.size == 0:
        raise MeasureError("|loop| never falls through 1")
    index = below[0]
    span = slice(index - 1, index + 1)
    crossing = _log_crossing(freq[span], gain[span], 1.0)
    phase_at = np.interp(math.log(crossing), np.log(freq[span]), phase[span])
    return float(180 + phase_at)


# TIME DOMAIN

def hd3_dbc(time, v, f0, periods):
    """Third harmonic of v relative to its fundamental f0, in dBc, from the
    last `periods` whole periods of a transient with any time steps."""
    time, v = _waveform(time, v)
    f0 = _positive(f0, "f0")
    if isinstance(periods, bool) or not isinstance(periods, numbers.Integral) or periods < 1:
        raise MeasureError(f"periods must be a whole number of at least 1, got {periods!r}")

    window = periods / f0
    start = time[-1] - window
    if start < time[0] - window * GRID_TOLERANCE:
        raise MeasureError(f"record of {time[-1] - time[0]:g} s is shorter than"
                           f" {periods} periods of {f0:g} Hz")
    start = max(start, time[0])

    # Resample at least four times finer than the simulator steps so that
    # no point of the record is skipped.
    steps = int(np.count_nonzero(time >= start))
    count = max(128 * int(periods), 4 * steps)
    offsets = window * np.arange(count) / count
    samples = np.interp(start + offsets, time, v)
    samples = samples - samples.mean()

    fundamental = abs(_projection(offsets, samples, f0))
    third = abs(_projection(offsets, samples, 3 * f0))
    if fundamental == 0:
        raise MeasureError(f"no component at {f0:g} Hz")
    if third == 0:
        raise MeasureError(f"no component at {3 * f0:g} Hz")
    return float(20 * math.log10(third / fundamental))


def _projection(offsets, samples, frequency):
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * offsets))


def crossing_time(time, v, level, rising=True, after=0.0):
    """First time at or after `after` where v crosses level, interpolated linearly."""
    time, v = _waveform(time, v)
    level = _scalar(level, "level")
    after = _scalar(after, "after")
    if after >= time[-1]:
        raise MeasureError(f"after = {after:g} s is past the end of the record")

    before, later = v[:-1], v[1:]
    if rising:
        hits = np.nonzero((before < level) & (later >= level))[0]
    else:
        hits = np.nonzero((before > level) & (later <= level))[0]
    times = time[hits] + (level - before[hits]) * (time[hits + 1] - time[hits]) / (later[hits] - before[hits])
    times = times[times >= after]
    if times.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"no {edge} crossing of {level:g} after {after:g} s")
    return float(times[0])


def _window(time, start, stop):
    start = _scalar(start, "start")
    stop = _scalar(stop, "stop")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the record "
                           f"{time[0]:g} to {time[-1]:g} s")
    return start, stop


def level_at(time, v, at):
    """v at time `at`, interpolated linearly."""
    time, v = _waveform(time, v)
    at = _scalar(at, "at")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s is outside the record {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(at, time, v))


def code_at(time, bits, at, vdd):
    """The code that the bit waveforms (least significant first) hold at `at`; a bit more
    than a tenth of vdd from both rails raises."""
    vdd = _positive(vdd, "vdd")
    if not bits:
        raise MeasureError("no bit waveforms")
    code = 0
    for index, bit in enumerate(bits):
        level = level_at(time, bit, at)
        if abs(level - vdd) < 0.1 * vdd:
            code |= 1 << index
        elif abs(level) >= 0.1 * vdd:
            raise MeasureError(f"bit {index} sits at {level:.3g} V at {at:g} s, between the rails")
    return code


def transitions(time, v, level, start, stop):
    """How often v crosses level, either way, between start and stop."""
    time, v = _waveform(time, v)
    level = _scalar(level, "level")
    start, stop = _window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    above = v[inside] > level
    return int(np.count_nonzero(above[1:] != above[:-1]))


def excursion(time, v, reference, start, stop):
    """Largest |v - reference| between start and stop, the interpolated ends included."""
    time, v = _waveform(time, v)
    reference = _scalar(reference, "reference")
    start, stop = _window(time, start, stop)
    inside = (time > start) & (time < stop)
    values = np.concatenate(([np.interp(start, time, v)], v[inside], [np.interp(stop, time, v)]))
    return float(np.max(np.abs(values - reference)))


def settling_time(time, v, reference, band, start, stop):
    """Time from start until v last leaves reference +- band before stop; 0 when it never
    leaves the band."""
    time, v = _waveform(time, v)
    reference = _scalar(reference, "reference")
    band = _positive(band, "band")
    start, stop = _window(time, start, stop)
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    outside = inside[np.abs(v[inside] - reference) > band]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size or time[last + 1] > stop:
        raise MeasureError(f"v is still outside the band at {stop:g} s")
    # interpolate the re-entry between the last sample outside and the next one
    edge = reference + band if v[last] > reference else reference - band
    entry = time[last] + (edge - v[last]) * (time[last + 1] - time[last]) / (v[last + 1] - v[last])
    return float(entry - start)


def code_steps(currents):
    """Steps between successive codes in units of the mean step, and the mean step.

    A line that does not rise from its first code to its last has no unit to measure in.
    """
    currents = _series(currents, "currents")
    if currents.size < 2:
        raise MeasureError("currents needs at least two codes")
    unit = (currents[-1] - currents[0]) / (currents.size - 1)
    if unit <= 0:
        raise MeasureError("the line does not rise with the code")
    return np.diff(currents) / unit, float(unit)


# LIMITS AND REPORTING

def _margins(values, limit_min, limit_max):
    if limit_min is None and limit_max is None:
        raise MeasureError("a worst value needs limit_min, limit_max or both")
    margins = np.full(values.shape, np.inf)
    if limit_min is not None:
        margins = np.minimum(margins, values - _scalar(limit_min, "limit_min"))
    if limit_max is not None:
        margins = np.minimum(margins, _scalar(limit_max, "limit_max") - values)
    return margins


def worst(values, limit_min=None, limit_max=None):
    """The value closest to its limits, or furthest past them."""
    values = _series(values, "values")
    return float(values[np.argmin(_margins(values, limit_min, limit_max))])


def worst_corner(results, limit_min=None, limit_max=None):
    """(name, value) of the corner closest to its limits, or furthest past them."""
    if not isinstance(results, Mapping) or not results:
        raise MeasureError("results must be a non-empty mapping of corner names to values")
    names = list(results)
    values = _series([results[name] for name in names], "results")
    index = int(np.argmin(_margins(values, limit_min, limit_max)))
    return names[index], float(values[index])


def print_figure(name, value):
    """Print `name = value` for the bench log."""
    if not isinstance(name, str) or not name or "=" in name or any(c.isspace() for c in name):
        raise MeasureError(f"figure name {name!r} must be one word without '='")
    value = _scalar(value, name)
    print(f"{name} = {value:.6g}", flush=True)
