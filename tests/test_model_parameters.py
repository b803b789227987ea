import math
from pathlib import Path

import numpy as np
import pytest

import filterbench as fb
import model_parameters as mp
from measure import MeasureError, cutoff_hz

CASES = Path(__file__).resolve().parent / "cases" / "model"
CIRCUIT = Path(__file__).resolve().parents[1] / "circuit"

FREQ = np.logspace(3, 7, 41)  # the decks' sweep, ac dec 10 1k 10meg
OMEGA = 2 * math.pi * FREQ

# values of ideal_filter.spice
IDEAL_C1 = 17.5e-12
IDEAL_C2 = 7.5e-12 + 2e-15 * 49  # and the bench's 0.1 pF load, 2 fF/um2 in that file
IDEAL_CR = 10e-12
IDEAL_G = 20e-9
IDEAL_POLES = (10e6, 8e6, 12e6, 12e6)
IDEAL_RATIO = 0.97


def ideal_gm(code):
    return 40e-6 * (1 + np.asarray(code) / 16)


def one_pole(gm, pole):
    return gm / (1 + 1j * FREQ / pole)


def parameters(gm=60e-6):
    table = np.full(32, 1.0)
    values = {key: table.copy() for key in mp.TABLES}
    for k in (1, 2, 3, 4):
        values[f"gm{k}"] = np.full(32, gm)
        values[f"fp{k}"] = np.full(32, 1e12)
    values.update(g1=np.full(32, 1e-12), g2=np.full(32, 1e-12), gr=np.full(32, 5e-13))
    values.update(c1=17e-12, c2=8e-12, cr=10e-12, offset=0.0)
    return values


# TRANSCONDUCTANCE

@pytest.mark.parametrize("gm, pole", [(60e-6, 15e6), (120e-6, 7.5e6), (42e-6, 30e6)])
def test_one_pole_transconductance_is_recovered(gm, pole):
    fitted_gm, fitted_pole = mp.transconductance(FREQ, one_pole(gm, pole))
    assert fitted_gm == pytest.approx(gm, rel=5e-3)
    assert fitted_pole == pytest.approx(pole, rel=5e-3)


def test_transconductance_tells_a_factor_of_two():
    fitted_gm, fitted_pole = mp.transconductance(FREQ, one_pole(120e-6, 15e6))
    assert fitted_gm != pytest.approx(60e-6, rel=0.1)
    fitted_gm, fitted_pole = mp.transconductance(FREQ, one_pole(60e-6, 30e6))
    assert fitted_pole != pytest.approx(15e6, rel=0.1)


def test_transconductance_swapped_sign_raises():
    with pytest.raises(MeasureError, match="not positive"):
        mp.transconductance(FREQ, -one_pole(60e-6, 15e6))


def test_transconductance_lead_raises():
    with pytest.raises(MeasureError, match="lag"):
        mp.transconductance(FREQ, np.conj(one_pole(60e-6, 15e6)))


def test_transconductance_needs_its_grid_point():
    grid = np.logspace(3, 7, 30)
    with pytest.raises(MeasureError, match="no grid point"):
        mp.transconductance(grid, 60e-6 / (1 + 1j * grid / 15e6))
    with pytest.raises(MeasureError, match="lowest frequency"):
        mp.transconductance(FREQ[25:], one_pole(60e-6, 15e6)[25:])


def test_transconductance_garbled_input_raises():
    response = one_pole(60e-6, 15e6)
    response[3] = np.nan
    with pytest.raises(MeasureError):
        mp.transconductance(FREQ, response)
    with pytest.raises(MeasureError):
        mp.transconductance(FREQ[:-1], one_pole(60e-6, 15e6))


# ADMITTANCE

@pytest.mark.parametrize("conductance, capacitance", [(15e-9, 17.5e-12), (30e-9, 8.75e-12)])
def test_admittance_is_recovered(conductance, capacitance):
    g, c = mp.admittance(FREQ, conductance + 1j * OMEGA * capacitance)
    assert g == pytest.approx(conductance, rel=5e-3)
    assert c == pytest.approx(capacitance, rel=5e-3)


def test_admittance_tells_a_factor_of_two():
    _, c = mp.admittance(FREQ, 15e-9 + 2j * OMEGA * 17.5e-12)
    assert c != pytest.approx(17.5e-12, rel=0.1)


def test_admittance_swapped_sign_raises():
    with pytest.raises(MeasureError, match="not positive"):
        mp.admittance(FREQ, -(15e-9 + 1j * OMEGA * 17.5e-12))
    with pytest.raises(MeasureError, match="conductance"):
        mp.admittance(FREQ, -15e-9 + 1j * OMEGA * 17.5e-12)


# DAMPING

@pytest.mark.parametrize("gm4, pole", [(78e-6, 12e6), (42e-6, 7.5e6), (102e-6, 15e6)])
def test_damping_separates_gm4_from_c2(gm4, pole):
    g2, c2 = 15e-9, 7.6e-12
    y_out = g2 + 1j * OMEGA * c2 + one_pole(gm4, pole)
    fitted_gm4, fitted_c2 = mp.damping(FREQ, y_out, g2, pole)
    assert fitted_gm4 == pytest.approx(gm4, rel=5e-3)
    assert fitted_c2 == pytest.approx(c2, rel=5e-3)

    # Read as a plain admittance, the lag of gm4 would take several percent off C2.
    _, naive = mp.admittance(FREQ, y_out)
    assert naive < c2 * 0.97


def test_damping_swapped_sign_raises():
    y_out = 15e-9 + 1j * OMEGA * 7.6e-12 + one_pole(78e-6, 12e6)
    with pytest.raises(MeasureError, match="gm4"):
        mp.damping(FREQ, -y_out, 15e-9, 12e6)


def test_damping_needs_positive_arguments():
    y_out = 15e-9 + 1j * OMEGA * 7.6e-12 + one_pole(78e-6, 12e6)
    with pytest.raises(MeasureError):
        mp.damping(FREQ, y_out, 15e-9, -12e6)
    with pytest.raises(MeasureError):
        mp.damping(FREQ, y_out, float("nan"), 12e6)


# INTERPOLATION

def test_interpolation_is_linear_and_reaches_past_the_ends():
    codes = [0, 4, 10, 31]
    values = [2 * code + 1 for code in codes]
    targets = np.array([-0.5, 0, 3, 7.5, 30.5, 31.5])
    assert mp.interpolate(codes, values, targets) == pytest.approx(2 * targets + 1)


def test_interpolation_raises():
    with pytest.raises(MeasureError, match="beyond"):
        mp.interpolate([0, 31], [1, 2], [-2])
    with pytest.raises(MeasureError, match="increase"):
        mp.interpolate([0, 10, 10, 31], [1, 2, 3, 4], [5])
    with pytest.raises(MeasureError):
        mp.interpolate([0, 31], [1, float("nan")], [5])


# RAMP

def ramp_record(slope=150e3, step=0.025, start=1.0e-6):
    time = np.linspace(0, 3.02e-6, 3021)
    ramp = np.where(time > start, slope * (time - start), 0.0)
    return time, ramp, np.where(time > start, step, 0.0)


def test_ramp_window_reads_swing_and_step():
    swing, step = mp.ramp_window(*ramp_record())
    assert swing == pytest.approx(150e3 * 2e-6, rel=1e-4)
    assert step == pytest.approx(0.025, rel=1e-4)


def test_ramp_window_raises():
    time, ramp, step = ramp_record()
    with pytest.raises(MeasureError, match="not up"):
        mp.ramp_window(time, -ramp, step)
    with pytest.raises(MeasureError, match="step"):
        mp.ramp_window(time, ramp, -step)
    with pytest.raises(MeasureError, match="outside"):
        mp.ramp_window(time[:2900], ramp[:2900], step[:2900])


def integrated_swing(gmr, step, cr, pole, leak, period=mp.INTEGRATE, count=200000):
    """Cr dv/dt = gmr step (1 - exp(-t/tau)) - leak v, integrated by the midpoint rule."""
    tau = 1 / (2 * math.pi * pole)
    dt = period / count
    v = 0.0
    for index in range(count):
        t = (index + 0.5) * dt
        v += dt * (gmr * step * (1 - math.exp(-t / tau)) - leak * v) / cr
    return v


@pytest.mark.parametrize("leak", [0.0, 13e-9, 50e-9])
def test_ramp_transconductance_reproduces_the_swing_through_the_pole(leak):
    cr, step, pole = 10e-12, 0.025, 12e6
    gmr = mp.ramp_transconductance(0.314, step, cr, pole, leak)
    assert integrated_swing(gmr, step, cr, pole, leak) == pytest.approx(0.314, rel=1e-4)


def test_ramp_transconductance_without_leak():
    tau = 1 / (2 * math.pi * 12e6)
    gmr = mp.ramp_transconductance(0.314, 0.025, 10e-12, 12e6)
    assert gmr == pytest.approx(10e-12 * 0.314 / (0.025 * (2e-6 - tau)), rel=1e-9)
    assert mp.ramp_transconductance(0.314, 0.025, 10e-12, 12e6, 50e-9) > gmr * 1.004


def test_ramp_transconductance_raises():
    with pytest.raises(MeasureError):
        mp.ramp_transconductance(-0.314, 0.025, 10e-12, 12e6)
    with pytest.raises(MeasureError):
        mp.ramp_transconductance(0.314, -0.025, 10e-12, 12e6)
    with pytest.raises(MeasureError):
        mp.ramp_transconductance(0.314, 0.025, 10e-12, 1e3)
    with pytest.raises(MeasureError, match="leak"):
        mp.ramp_transconductance(0.314, 0.025, 10e-12, 12e6, -13e-9)


# NODE EQUATIONS

def test_model_response_is_butterworth_for_ideal_parameters():
    capacitance = 10e-12
    gm = 2 * math.pi * 1e6 * capacitance
    values = parameters(gm)
    values.update(c1=math.sqrt(2) * capacitance, c2=capacitance / math.sqrt(2))
    freq = np.logspace(3, 8, 201)
    response = mp.model_response(freq, values, 16)
    assert abs(response[0]) == pytest.approx(1, rel=1e-3)
    assert cutoff_hz(freq, response) == pytest.approx(1e6, rel=2e-3)


# PARAMETER FILE

def written(tmp_path, values=None):
    path = tmp_path / "parameters.txt"
    mp.write_parameters(path, values or parameters(), "tt", 1.8, 27, "extracted core")
    return path


def test_parameter_file_round_trip(tmp_path):
    values = parameters()
    values["gm3"] = np.linspace(40e-6, 100e-6, 32)
    read = mp.read_parameters(written(tmp_path, values))
    assert read["gm3"] == pytest.approx(values["gm3"], rel=1e-6)
    assert read["c1"] == pytest.approx(17e-12)
    assert read["offset"] == 0
    text = (tmp_path / "parameters.txt").read_text()
    assert "# corner tt, vdd 1.8 V, temperature 27 C" in text
    assert "gm3 31 1.000000e-04" in text


def test_missing_parameter_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        mp.read_parameters(tmp_path / "absent.txt")


def edited(tmp_path, old, new):
    path = written(tmp_path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, match", [
    ("gm2 7 ", "gm2 7 1.0 ", "cannot read"),
    ("gm2 7 6.000000e-05", "gm2 7 one", "not a number"),
    ("gm2 7 ", "gm2 7.5 ", "not a number"),
    ("gm2 7 ", "gm2 32 ", "out of range"),
    ("gm2 7 ", "gm2 6 ", "given twice"),
    ("gm2 7 ", "gx 7 ", "cannot read"),
    ("c1 1.7", "c1 1.7 pF", "cannot read"),
    ("gm2 7 6.000000e-05\n", "", "missing gm2 7"),
    ("cr 1.000000e-11\n", "", "missing cr"),
    ("gm2 7 6.000000e-05", "gm2 7 nan", "nan"),
    ("gm2 7 6.000000e-05", "gm2 7 inf", "inf"),
    ("gm2 7 6.000000e-05", "gm2 7 -1.0", "not positive"),
])
def test_garbled_parameter_file_raises(tmp_path, old, new, match):
    with pytest.raises(MeasureError, match=match):
        mp.read_parameters(edited(tmp_path, old, new))


def test_empty_parameter_file_raises(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("# nothing\n")
    with pytest.raises(MeasureError, match="missing"):
        mp.read_parameters(path)


def test_write_refuses_a_bad_table(tmp_path):
    values = parameters()
    values["fp2"][4] = np.nan
    with pytest.raises(MeasureError, match="fp2 4"):
        written(tmp_path, values)
    assert not (tmp_path / "parameters.txt").exists()
    values = parameters()
    values["gmr"] = values["gmr"][:31]
    with pytest.raises(MeasureError, match="31 codes"):
        written(tmp_path, values)


# NODE NAMES

def test_v1_node_of_the_schematic():
    texts = [(CIRCUIT / f"{cell}.spice").read_text() for cell in ("core", "biquad")]
    assert mp.v1_node(texts) == ("schematic", "xfilter.xcore.xbiquad.v1")


def test_v1_node_of_the_extraction():
    assert mp.v1_node([(CASES / "ideal_filter.spice").read_text()]) == ("extracted", "xfilter.xcore.xbiquad_v1")


def test_v1_node_missing_raises():
    core = ".subckt core in out vcm\nxloop in out vcm biquad_loop\n.ends core\n"
    with pytest.raises(fb.BenchError, match="neither"):
        mp.v1_node([core])

    # v1 as a port of biquad takes its name from the core
    core = ".subckt core in out vcm\nxbiquad in out vcm v1 biquad\n.ends core\n"
    biquad = ".subckt biquad in out vcm v1\nxloop in out vcm v1 v1 out biquad_loop\n.ends biquad\n"
    with pytest.raises(fb.BenchError, match="neither"):
        mp.v1_node([core, biquad])
    with pytest.raises(fb.BenchError, match="no subcircuit core"):
        mp.v1_node([(CIRCUIT / "biquad.spice").read_text()])


# DECKS ON AN IDEAL FILTER

def ideal_environment(folder):
    header = folder / "header.spice"
    header.write_text(".param vdd=1.8\n.temp 27\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(CASES / "ideal_filter.spice"),
            "SIGNOFF_CORNER": "tt", "vdd": 1.8, "dir": folder}


@pytest.fixture(scope="module")
def ideal_extraction(tmp_path_factory):
    environment = ideal_environment(tmp_path_factory.mktemp("ideal_filter"))
    return mp.measure_parameters(environment, log=lambda line: None)


def test_ideal_filter_small_signal(ideal_extraction):
    values, extras = ideal_extraction
    assert extras["kind"] == "extracted"
    codes = np.arange(32)
    for k, pole in zip((1, 2, 3, 4), IDEAL_POLES):
        assert values[f"gm{k}"] == pytest.approx(ideal_gm(codes), rel=5e-3)
        assert values[f"fp{k}"] == pytest.approx(np.full(32, pole), rel=5e-3)
    assert values["g1"] == pytest.approx(np.full(32, IDEAL_G), rel=5e-3)
    assert values["g2"] == pytest.approx(np.full(32, IDEAL_G), rel=5e-3)
    assert values["gr"] == pytest.approx(np.full(32, IDEAL_G / 2), rel=5e-3)
    assert values["c1"] == pytest.approx(IDEAL_C1, rel=5e-3)
    assert values["c2"] == pytest.approx(IDEAL_C2, rel=5e-3)
    assert values["cr"] == pytest.approx(IDEAL_CR, rel=5e-3)


def test_ideal_filter_ramp(ideal_extraction):
    values, extras = ideal_extraction
    codes = np.arange(32)
    assert values["fpr"] == pytest.approx(np.full(32, 10e6), rel=5e-3)
    assert values["gmr"] == pytest.approx(IDEAL_RATIO * ideal_gm(codes - 0.75), rel=5e-3)
    assert extras["ratio"] == pytest.approx(np.full(32, IDEAL_RATIO), rel=5e-3)
    swing, step = extras["ramps"][mp.RAMP_CODES[-1]]
    assert step == pytest.approx(0.025, rel=1e-3)


def test_hold_on_a_node_that_is_not_there_fails(tmp_path):
    environment = ideal_environment(tmp_path)
    fb.run(mp.ac_deck(environment, "xfilter.xcore.xbiquad.v1"), "model_ac", environment)
    with pytest.raises(MeasureError, match="not positive"):
        mp.small_signal(tmp_path)


def test_extract_writes_a_file_that_reads_back(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    path = tmp_path / "parameters.txt"
    mp.extract(ideal_environment(tmp_path), path, log=lambda line: None)
    assert mp.read_parameters(path)["gm1"] == pytest.approx(ideal_gm(np.arange(32)), rel=5e-3)
    assert "# netlist extracted core" in path.read_text()


def test_extract_needs_the_temperature(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(fb.BenchError, match="SIGNOFF_TEMP"):
        mp.extract(ideal_environment(tmp_path), tmp_path / "parameters.txt")
