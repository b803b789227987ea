import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import (
    MeasureError,
    butterworth_error_db,
    code_at,
    crossing_time,
    cutoff_hz,
    excursion,
    hd3_dbc,
    integrated_noise_rms,
    level_at,
    phase_margin_deg,
    print_figure,
    read_wrdata,
    settling_time,
    transitions,
    worst,
    worst_corner,
)

CASES = Path(__file__).resolve().parent / "cases"

# values of rc_lowpass.sp
RESISTANCE = 1e3
CAPACITANCE = 159.155e-12
TAU = RESISTANCE * CAPACITANCE
RC_CUTOFF = 1 / (2 * math.pi * TAU)
BOLTZMANN = 1.380649e-23
KELVIN = 300.15  # ngspice default of 27 C


def log_grid(start, stop, per_decade):
    count = round(per_decade * math.log10(stop / start)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def single_pole(freq, pole):
    return 1 / (1 + 1j * freq / pole)


def butterworth(freq, f0):
    s = 1j * freq / f0
    return 1 / (1 + math.sqrt(2) * s + s * s)


# WRDATA FROM NGSPICE

@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    """The tables that tests/cases/rc_lowpass.sp writes, made afresh by ngspice."""
    folder = tmp_path_factory.mktemp("rc_lowpass")
    shutil.copy(CASES / "rc_lowpass.sp", folder)
    result = subprocess.run(["ngspice", "-b", "rc_lowpass.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_rc_ac_file_reads_complex_vectors(rc_run):
    data = read_wrdata(rc_run / "rc_lowpass_ac.txt")
    assert list(data) == ["frequency", "v(out)", "v(in)"]
    assert data["frequency"].size == 81
    assert data["frequency"][0] == pytest.approx(1e4)
    assert np.iscomplexobj(data["v(out)"])
    assert np.allclose(data["v(in)"], 1)
    assert data["v(out)"][0].imag < 0


def test_rc_ac_file_cutoff(rc_run):
    data = read_wrdata(rc_run / "rc_lowpass_ac.txt")
    gain = data["v(out)"] / data["v(in)"]
    assert cutoff_hz(data["frequency"], gain) == pytest.approx(RC_CUTOFF, rel=1e-3)


def test_rc_ac_file_butterworth_error(rc_run):
    data = read_wrdata(rc_run / "rc_lowpass_ac.txt")
    freq = data["frequency"]
    band = (freq >= 1e4) & (freq <= 1e6 * (1 + 1e-6))
    x = freq[band] / 1e6
    expected = np.max(np.abs(10 * np.log10((1 + x ** 4) / (1 + (x * 1e6 / RC_CUTOFF) ** 2))))
    assert butterworth_error_db(freq, data["v(out)"]) == pytest.approx(expected, abs=1e-3)

    # the deepest dip of an RC against Butterworth is -0.8175 dB at 0.644 f0
    assert expected == pytest.approx(0.8175, abs=5e-3)


def test_rc_noise_file_integrates_resistor_noise(rc_run):
    data = read_wrdata(rc_run / "rc_lowpass_noise.txt")
    assert list(data) == ["frequency", "onoise_spectrum"]
    assert not np.iscomplexobj(data["onoise_spectrum"])
    spread = math.atan(1e6 / RC_CUTOFF) - math.atan(1e4 / RC_CUTOFF)
    expected = math.sqrt(4 * BOLTZMANN * KELVIN * RESISTANCE * RC_CUTOFF * spread)
    measured = integrated_noise_rms(data["frequency"], data["onoise_spectrum"], 1e4, 1e6)
    assert measured == pytest.approx(expected, rel=2e-3)


def test_rc_tran_file_step_crossing(rc_run):
    data = read_wrdata(rc_run / "rc_lowpass_tran.txt")
    assert list(data) == ["time", "v(out)", "v(in)"]

    # 1 ns ramp starting at 10 ns, then a settled exponential
    rise = 1e-9
    expected = 10e-9 + TAU * math.log(2 * (TAU / rise) * (math.exp(rise / TAU) - 1))
    assert crossing_time(data["time"], data["v(out)"], 0.5) == pytest.approx(expected, rel=1e-3)
    assert crossing_time(data["time"], data["v(in)"], 0.5) == pytest.approx(10.5e-9, rel=1e-3)


# GARBLED FILES

@pytest.mark.parametrize("name", [
    "wrdata_absent.txt",
    "wrdata_empty.txt",
    "wrdata_header_only.txt",
    "wrdata_no_names.txt",
    "wrdata_non_numeric.txt",
    "wrdata_short_row.txt",
    "wrdata_nan.txt",
    "wrdata_several_scales.txt",
    "wrdata_spaced_name.txt",
    "wrdata_split_sweep.txt",
    "wrdata_repeated_vector.txt",
])
def test_garbled_wrdata_raises(name):
    path = CASES / name
    assert path.exists() == (name != "wrdata_absent.txt")
    with pytest.raises(MeasureError):
        read_wrdata(path)


# CUTOFF

def test_cutoff_of_ideal_pole():
    freq = log_grid(1e3, 1e8, 20)
    assert cutoff_hz(freq, single_pole(freq, 1e6)) == pytest.approx(1e6, rel=1e-3)
    assert cutoff_hz(freq, single_pole(freq, 2e6)) == pytest.approx(2e6, rel=1e-3)
    assert cutoff_hz(freq, 5 * np.abs(single_pole(freq, 1e6))) == pytest.approx(1e6, rel=1e-3)


def test_cutoff_of_butterworth():
    freq = log_grid(1e3, 1e8, 20)
    assert cutoff_hz(freq, butterworth(freq, 1e6)) == pytest.approx(1e6, rel=1e-3)


def test_cutoff_raises():
    freq = log_grid(1e3, 1e5, 20)
    with pytest.raises(MeasureError, match="never falls"):
        cutoff_hz(freq, single_pole(freq, 1e6))
    gain = single_pole(log_grid(1e3, 1e8, 20), 1e6)
    with pytest.raises(MeasureError):
        cutoff_hz(log_grid(1e3, 1e8, 20)[::-1], gain)
    gain[3] = np.nan
    with pytest.raises(MeasureError):
        cutoff_hz(log_grid(1e3, 1e8, 20), gain)
    with pytest.raises(MeasureError):
        cutoff_hz([], [])
    with pytest.raises(MeasureError):
        cutoff_hz(["1e3", "1e4"], [1.0, 0.1])
    with pytest.raises(MeasureError):
        cutoff_hz([1e3, 1e4, 1e5], [1.0, 0.1])


# BUTTERWORTH ERROR

def test_butterworth_error_of_ideal_response():
    freq = log_grid(1e3, 1e7, 20)
    assert butterworth_error_db(freq, butterworth(freq, 1e6)) < 1e-9


def test_butterworth_error_of_shifted_cutoff():
    freq = log_grid(1e3, 1e7, 20)
    expected = 10 * math.log10(2 / (1 + 1.1 ** -4))
    assert expected == pytest.approx(0.7494, abs=1e-4)
    assert butterworth_error_db(freq, butterworth(freq, 1.1e6)) == pytest.approx(expected, rel=1e-6)
    assert butterworth_error_db(freq, butterworth(freq, 0.9e6)) > expected


def test_butterworth_error_counts_gain():
    freq = log_grid(1e3, 1e7, 20)
    assert butterworth_error_db(freq, 2 * butterworth(freq, 1e6)) == pytest.approx(6.0206, abs=1e-4)


def test_butterworth_error_raises():
    freq = log_grid(2e4, 1e7, 20)
    with pytest.raises(MeasureError, match="does not cover"):
        butterworth_error_db(freq, butterworth(freq, 1e6))
    with pytest.raises(MeasureError):
        butterworth_error_db(freq, butterworth(freq, 1e6), fmin=1e6, fmax=1e5)
    with pytest.raises(MeasureError):
        butterworth_error_db(freq, butterworth(freq, 1e6), f0=0)
    freq = np.array([1e3, 1e7])
    with pytest.raises(MeasureError, match="no grid point"):
        butterworth_error_db(freq, butterworth(freq, 1e6))


# INTEGRATED NOISE

def test_white_noise_with_band_edges_off_grid():
    freq = log_grid(1e2, 1e8, 10)
    density = np.full(freq.size, 20e-9)
    expected = math.sqrt(20e-9 ** 2 * (1.234e6 - 3.21e3))
    assert integrated_noise_rms(freq, density, 3.21e3, 1.234e6) == pytest.approx(expected, rel=1e-9)


def test_lorentzian_noise():
    freq = log_grid(1e2, 1e8, 50)
    corner = 5e5
    density = 10e-9 / np.sqrt(1 + (freq / corner) ** 2)
    expected = 10e-9 * math.sqrt(corner * (math.atan(2e6 / corner) - math.atan(1e3 / corner)))
    assert integrated_noise_rms(freq, density, 1e3, 2e6) == pytest.approx(expected, rel=2e-3)


def test_noise_raises():
    freq = log_grid(1e3, 1e6, 10)
    density = np.full(freq.size, 20e-9)
    with pytest.raises(MeasureError, match="does not cover"):
        integrated_noise_rms(freq, density, 1e2, 1e6)
    with pytest.raises(MeasureError):
        integrated_noise_rms(freq, density, 1e5, 1e4)
    with pytest.raises(MeasureError):
        integrated_noise_rms(freq, -density, 1e4, 1e5)
    with pytest.raises(MeasureError, match="no noise"):
        integrated_noise_rms(freq, 0 * density, 1e4, 1e5)
    with pytest.raises(MeasureError):
        integrated_noise_rms(freq, density + 0j, 1e4, 1e5)
    with pytest.raises(MeasureError):
        integrated_noise_rms(freq, density[:-1], 1e4, 1e5)


# THIRD HARMONIC

def distorted_sine(third, periods=6, f0=1e5, seed=7):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2, 1.8, 500 * periods) / (500 * f0)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    phase = 2 * np.pi * f0 * time
    v = 0.9 + 0.3 * np.sin(phase + 0.4) + 0.002 * np.sin(2 * phase) + 0.3 * third * np.sin(3 * phase + 1.1)
    return time, v


@pytest.mark.parametrize("third, expected", [(0.01, -40.0), (0.02, -33.979)])
def test_hd3_of_known_sine(third, expected):
    time, v = distorted_sine(third)
    assert time[-1] > 4 / 1e5
    assert hd3_dbc(time, v, 1e5, 4) == pytest.approx(expected, abs=0.02)


def test_hd3_uses_last_periods():
    time, v = distorted_sine(0.01)
    v = np.where(time < time[-1] - 3e-5, 0.9 + 0.3 * np.sin(2 * np.pi * 1e5 * time), v)
    assert hd3_dbc(time, v, 1e5, 3) == pytest.approx(-40.0, abs=0.02)


def test_hd3_raises():
    time, v = distorted_sine(0.01, periods=3)
    with pytest.raises(MeasureError, match="shorter"):
        hd3_dbc(time, v, 1e5, 4)
    with pytest.raises(MeasureError):
        hd3_dbc(time, v, 1e5, 1.5)
    with pytest.raises(MeasureError):
        hd3_dbc(time, v, 1e5, 0)
    with pytest.raises(MeasureError):
        hd3_dbc(time, v, -1e5, 2)
    with pytest.raises(MeasureError):
        hd3_dbc(time[::-1], v, 1e5, 2)
    with pytest.raises(MeasureError, match="no component"):
        hd3_dbc(time, np.ones(time.size), 1e5, 2)


# PHASE MARGIN

def test_phase_margin_of_single_pole_loop():
    freq = log_grid(1, 1e9, 50)
    loop = 1e4 * single_pole(freq, 1e2)
    expected = 180 - math.degrees(math.atan(math.sqrt(1e8 - 1)))
    assert phase_margin_deg(freq, loop) == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(90, abs=0.01)


@pytest.mark.parametrize("ratio, expected", [(1.0, 45.0), (math.sqrt(3), 30.0)])
def test_phase_margin_of_integrator_and_pole(ratio, expected):
    # K/(s(1 + s/p)) crosses 1 at ratio*p, where the phase is -90 - atan(ratio)
    freq = log_grid(1e2, 1e9, 50)
    pole = 1e6
    constant = 2 * math.pi * pole * ratio * math.sqrt(1 + ratio ** 2)
    s = 2j * math.pi * freq
    loop = constant / (s * (1 + s / (2 * math.pi * pole)))
    assert phase_margin_deg(freq, loop) == pytest.approx(expected, abs=0.05)


def test_phase_margin_past_minus_180():
    # three equal poles each giving -70 deg at the crossing
    freq = log_grid(1e2, 1e9, 50)
    pole = 1e5
    loop = single_pole(freq, pole) ** 3 / math.cos(math.radians(70)) ** 3
    assert phase_margin_deg(freq, loop) == pytest.approx(-30.0, abs=0.05)


def test_phase_margin_raises():
    freq = log_grid(1, 1e9, 20)
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin_deg(freq[:40], 1e4 * single_pole(freq[:40], 1e2))
    with pytest.raises(MeasureError, match="not above 1"):
        phase_margin_deg(freq, 0.5 * single_pole(freq, 1e2))
    with pytest.raises(MeasureError, match="wrong sign"):
        phase_margin_deg(freq, -1e4 * single_pole(freq, 1e2))
    with pytest.raises(MeasureError, match="complex"):
        phase_margin_deg(freq, np.abs(1e4 * single_pole(freq, 1e2)))


# CROSSING TIME

def test_crossing_of_sine():
    time = np.linspace(0, 2e-6, 4001)
    v = np.sin(2 * np.pi * 1e6 * time)
    rising = math.asin(0.5) / (2 * np.pi * 1e6)
    falling = 0.5e-6 - rising
    assert crossing_time(time, v, 0.5) == pytest.approx(rising, rel=1e-3)
    assert crossing_time(time, v, 0.5, rising=False) == pytest.approx(falling, rel=1e-3)
    assert crossing_time(time, v, 0.5, after=0.2e-6) == pytest.approx(1e-6 + rising, rel=1e-3)
    assert crossing_time(time, v, -0.5, rising=False, after=1e-6) == pytest.approx(1.5e-6 + rising, rel=1e-3)


def test_crossing_of_ramp_is_exact():
    time = np.array([0.0, 1e-9, 3e-9, 4e-9])
    v = np.array([0.0, 0.0, 1.8, 1.8])
    assert crossing_time(time, v, 0.9) == pytest.approx(2e-9, rel=1e-12)


def test_crossing_raises():
    time = np.linspace(0, 1e-6, 101)
    v = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError, match="no falling"):
        crossing_time(time, v, 0.5, rising=False)
    with pytest.raises(MeasureError, match="no rising"):
        crossing_time(time, v, 0.5, after=0.6e-6)
    with pytest.raises(MeasureError, match="past the end"):
        crossing_time(time, v, 0.5, after=2e-6)
    with pytest.raises(MeasureError):
        crossing_time(time, v, float("nan"))
    with pytest.raises(MeasureError):
        crossing_time(time, v[:-1], 0.5)


# WORST AND PRINT

@pytest.mark.parametrize("values", [[0.99e6, 1.03e6], [1.03e6, 0.99e6]])
def test_worst_in_both_orders(values):
    assert worst(values, limit_min=0.97e6) == 0.99e6
    assert worst(values, limit_max=1.04e6) == 1.03e6
    assert worst(values, limit_min=0.97e6, limit_max=1.03e6) == 1.03e6
    assert worst(values, limit_min=0.985e6, limit_max=1.1e6) == 0.99e6


@pytest.mark.parametrize("order", [["ss", "ff"], ["ff", "ss"]])
def test_worst_corner_in_both_orders(order):
    results = {"ss": -38.5, "ff": -45.0}
    results = {name: results[name] for name in order}
    assert worst_corner(results, limit_max=-40.0) == ("ss", -38.5)
    assert worst_corner(results, limit_min=-60.0) == ("ff", -45.0)


def test_worst_raises():
    with pytest.raises(MeasureError):
        worst([1.0, 2.0])
    with pytest.raises(MeasureError):
        worst([], limit_min=0)
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")], limit_min=0)
    with pytest.raises(MeasureError):
        worst([1.0, 2.0], limit_min=float("nan"))
    with pytest.raises(MeasureError):
        worst_corner({}, limit_min=0)
    with pytest.raises(MeasureError):
        worst_corner({"tt": None}, limit_min=0)


def test_print_figure(capsys):
    print_figure("cutoff_hz", 1000094.2386963643)
    print_figure("hd3_dbc", -40.00012)
    print_figure("noise_vrms", 3.5852949706e-06)
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["cutoff_hz = 1.00009e+06", "hd3_dbc = -40.0001", "noise_vrms = 3.58529e-06"]
    name, value = lines[2].split(" = ")
    assert float(value) == pytest.approx(3.5853e-06, rel=1e-4)


@pytest.mark.parametrize("name, value", [
    ("gain_db", float("nan")),
    ("gain_db", np.nan),
    ("gain_db", float("inf")),
    ("gain_db", "1.0"),
    ("gain_db", None),
    ("gain_db", True),
    ("gain db", 1.0),
    ("gain=db", 1.0),
    ("", 1.0),
])
def test_print_figure_refuses(name, value, capsys):
    with pytest.raises(MeasureError):
        print_figure(name, value)
    assert capsys.readouterr().out == ""


# CODES AND EXCURSIONS

def bit_waves(codes, vdd=1.8):
    """Five bit waveforms, least significant first, holding codes[k] from k us to k + 1 us
    with 1 ns edges."""
    time = [0.0]
    for index in range(1, len(codes)):
        time += [index * 1e-6, index * 1e-6 + 1e-9]
    time.append(len(codes) * 1e-6)
    levels = []
    for index in range(len(codes)):
        levels += [codes[index]] if index == 0 else [codes[index - 1], codes[index]]
    levels.append(codes[-1])
    return np.array(time), [np.array([vdd * ((code >> bit) & 1) for code in levels]) for bit in range(5)]


def test_code_at_reads_each_hold():
    time, bits = bit_waves([11, 22, 16, 0, 31])
    assert [code_at(time, bits, (index + 0.5) * 1e-6, 1.8) for index in range(5)] == [11, 22, 16, 0, 31]


def test_code_at_raises_between_rails_and_without_bits():
    time, bits = bit_waves([0, 1])
    with pytest.raises(MeasureError, match="between the rails"):
        code_at(time, bits, 1e-6 + 0.5e-9, 1.8)
    with pytest.raises(MeasureError, match="no bit"):
        code_at(time, [], 0.5e-6, 1.8)
    with pytest.raises(MeasureError, match="outside"):
        code_at(time, bits, 3e-6, 1.8)


def test_transitions_count_both_ways_inside_the_window():
    time, bits = bit_waves([0, 1, 0, 1, 1])
    assert transitions(time, bits[0], 0.9, 0.0, 4.9e-6) == 3
    assert transitions(time, bits[0], 0.9, 1.5e-6, 4.9e-6) == 2
    assert transitions(time, bits[0], 0.9, 3.5e-6, 4.9e-6) == 0
    assert transitions(time, bits[1], 0.9, 0.0, 4.9e-6) == 0
    with pytest.raises(MeasureError, match="not inside"):
        transitions(time, bits[0], 0.9, 2e-6, 1e-6)


def test_level_at_interpolates():
    time = np.array([0.0, 1e-6, 2e-6])
    v = np.array([0.0, 1.0, -1.0])
    assert level_at(time, v, 0.25e-6) == pytest.approx(0.25)
    assert level_at(time, v, 1.5e-6) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        level_at(time, v, float("nan"))


def test_excursion_takes_either_sign_and_the_window_edges():
    time = np.linspace(0, 10e-6, 1001)
    dip = 0.9 - 2e-3 * np.exp(-((time - 4e-6) / 0.2e-6) ** 2)
    bump = 0.9 + 1e-3 * np.exp(-((time - 6e-6) / 0.2e-6) ** 2)
    both = dip + bump - 0.9
    assert excursion(time, dip, 0.9, 1e-6, 9e-6) == pytest.approx(2e-3, rel=1e-3)
    assert excursion(time, bump, 0.9, 1e-6, 9e-6) == pytest.approx(1e-3, rel=1e-3)
    assert excursion(time, both, 0.9, 1e-6, 9e-6) == pytest.approx(2e-3, rel=1e-3)
    assert excursion(time, both[::-1], 0.9, 1e-6, 9e-6) == pytest.approx(2e-3, rel=1e-3)
    assert excursion(time, both, 0.9, 5e-6, 9e-6) == pytest.approx(1e-3, rel=1e-3)
    ramp = np.linspace(0.0, 1.0, 1001)
    assert excursion(time, ramp, 0.0, 1e-6, 2.05e-6) == pytest.approx(0.205, rel=1e-6)


def test_excursion_raises_on_bad_input():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="not inside"):
        excursion(time, np.zeros(11), 0.0, 0.5e-6, 2e-6)
    with pytest.raises(MeasureError):
        excursion(time, np.zeros(10), 0.0, 0.1e-6, 0.5e-6)
    with pytest.raises(MeasureError):
        excursion(time, np.full(11, np.nan), 0.0, 0.1e-6, 0.5e-6)


def test_settling_time_of_an_exponential_from_either_side():
    time = np.linspace(0, 10e-6, 100001)
    tau = 0.5e-6
    above = 0.9 + 0.9 * np.exp(-time / tau)
    below = 0.9 - 0.9 * np.exp(-time / tau)
    expected = tau * math.log(0.9 / 1e-3)
    assert settling_time(time, above, 0.9, 1e-3, 0.0, 9e-6) == pytest.approx(expected, rel=1e-3)
    assert settling_time(time, below, 0.9, 1e-3, 0.0, 9e-6) == pytest.approx(expected, rel=1e-3)
    assert settling_time(time, above, 0.9, 2e-3, 0.0, 9e-6) == pytest.approx(tau * math.log(450), rel=1e-3)
    assert settling_time(time, above, 0.9, 1e-3, 1e-6, 9e-6) == pytest.approx(expected - 1e-6, rel=1e-3)


def test_settling_time_is_zero_inside_and_raises_when_never_settled():
    time = np.linspace(0, 1e-6, 101)
    assert settling_time(time, np.full(101, 0.9005), 0.9, 1e-3, 0.0, 0.9e-6) == 0.0
    with pytest.raises(MeasureError, match="still outside"):
        settling_time(time, np.full(101, 0.95), 0.9, 1e-3, 0.0, 0.9e-6)
    with pytest.raises(MeasureError):
        settling_time(time, np.full(101, 0.95), 0.9, -1e-3, 0.0, 0.9e-6)
