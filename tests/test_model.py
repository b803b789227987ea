import math

import numpy as np
import pytest

import measure
import model
import modelsim
from model_cases import INTEGRATE_HALF, ideal_parameters


def ramp(code):
    """Crosses 314 mV halfway between codes 16 and 17."""
    return 0.314 * (12 + code) / 28.5


def parameters(**values):
    return ideal_parameters(ramp, **values)


def parameters_half(**values):
    """Half the gm of parameters(), so the biquad is a 0.5 MHz Butterworth at code 16, and a ramp
    after sixteen clocks that crosses 314 mV between codes 20 and 21."""
    values.setdefault("gm", 62.83e-6 / 2)
    return ideal_parameters(lambda code: 0.314 * (8 + code) / 28.5, integrate=INTEGRATE_HALF, **values)


def biquad_cutoff_hz(gm, c1, c2, fp, g):
    """Cut-off of the model's node equations, solved in the frequency domain."""
    freq = np.logspace(3, 7, 40001)
    s = 2j * math.pi * freq
    pole = 1 / (1 + s / (2 * math.pi * fp))
    y1 = s * c1 + g
    y2 = s * c2 + g + gm * pole
    h = (gm * pole) * (gm * pole) / (y1 * y2 + (gm * pole) ** 2)
    return measure.cutoff_hz(freq, h)


# RESPONSE OUTPUT

SWEEPS = """precal 1e4 1 0
precal 1e6 0.1 -0.7
precal 2e6 0.1 -0.2
code = 11
done_us = 16.875
calibrated 1e4 1 0
calibrated 1e6 0 -0.7
calibrated 2e6 -0.2 -0.1
"""


def test_read_response_known_output():
    sweeps, code, done_us = model.read_response(SWEEPS)
    assert code == 11 and done_us == pytest.approx(16.875)
    freq, h = sweeps["calibrated"]
    assert freq == [1e4, 1e6, 2e6]
    assert h[1] == pytest.approx(-0.7j)


@pytest.mark.parametrize("text", [
    SWEEPS.replace("code = 11", "code = 40"),
    SWEEPS.replace("code = 11\n", ""),
    SWEEPS.replace("calibrated 1e6 0 -0.7", "calibrated 1e6 0 minus"),
    "\n".join(line for line in SWEEPS.splitlines() if not line.startswith("precal")),
])
def test_read_response_refuses_bad_output(text):
    with pytest.raises((measure.MeasureError, model.fb.BenchError)):
        model.read_response(text)


def test_tuning_steps_known_and_reversed():
    tables = {"gm2": [1.0, 1.1, 1.21], "gm3": [1.0, 1.1, 1.21]}
    assert model.tuning_steps_pct(tables) == pytest.approx((10.0, 10.0))
    tables = {"gm2": [1.0, 2.0, 1.0], "gm3": [1.0, 2.0, 1.0]}
    assert model.tuning_steps_pct(tables) == pytest.approx((-50.0, 100.0))


# THE MODEL ITSELF

@pytest.fixture(scope="module")
def response_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return folder, modelsim.build(modelsim.MODEL + [model.RESPONSE], "response", folder)


def run_response(response_bench, text, arguments, text_half=None):
    folder, executable = response_bench
    (folder / "p.txt").write_text(text)
    (folder / "h.txt").write_text(parameters_half() if text_half is None else text_half)
    return modelsim.run(executable, ["+vdd=1.8", *arguments], folder, "response")


def model_cutoffs(response_bench, text, range_level=0, text_half=None):
    output = run_response(response_bench, text, ["+parameters=p.txt", "+parameters_half=h.txt",
                                                 f"+range={range_level}"], text_half)
    sweeps, code, _ = model.read_response(output)
    return {tag: measure.cutoff_hz(*sweep) for tag, sweep in sweeps.items()}, code


def test_model_ideal_biquad_is_butterworth_at_1mhz(response_bench):
    cutoffs, _ = model_cutoffs(response_bench, parameters())
    assert cutoffs["precal"] == pytest.approx(1e6, rel=2e-3)


def test_model_follows_gm_and_capacitance(response_bench):
    cutoffs, _ = model_cutoffs(response_bench, parameters(gm=0.8 * 62.83e-6))
    assert cutoffs["precal"] == pytest.approx(0.8e6, rel=2e-3)
    cutoffs, _ = model_cutoffs(response_bench, parameters(c1=2 * 14.142e-12, c2=2 * 7.071e-12))
    assert cutoffs["precal"] == pytest.approx(0.5e6, rel=2e-3)


def test_model_poles_and_conductance_match_node_equations(response_bench):
    gm, c1, c2, fp, g = 62.83e-6, 17e-12, 7e-12, 20e6, 5e-9
    cutoffs, _ = model_cutoffs(response_bench, parameters(gm=gm, c1=c1, c2=c2, fp=fp, g=g))
    assert cutoffs["precal"] == pytest.approx(biquad_cutoff_hz(gm, c1, c2, fp, g), rel=2e-3)


def test_model_calibrates_to_the_ramp(response_bench):
    # The ramp crosses 314 mV between codes 16 and 17, so the search ends on 16.
    _, code = model_cutoffs(response_bench, parameters())
    assert code == 16


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("gm4 5 ", "#gm4 5 "),
    lambda text: text.replace("c1 ", "c1 x", 1),
])
def test_model_refuses_bad_parameter_file(response_bench, edit):
    with pytest.raises(modelsim.SimulationError):
        model_cutoffs(response_bench, edit(parameters()))
    with pytest.raises(modelsim.SimulationError):
        model_cutoffs(response_bench, parameters(), text_half=edit(parameters_half()))


# RANGE 1

def test_model_at_range_one_uses_the_half_tables(response_bench):
    # The range 0 tables would end on 16 at 1 MHz; the half tables end on 20 at about 0.5 MHz.
    cutoffs, code = model_cutoffs(response_bench, parameters(), range_level=1)
    assert cutoffs["precal"] == pytest.approx(0.5e6, rel=2e-3)
    assert code == 20
    assert cutoffs["calibrated"] == pytest.approx(0.5e6 * (12 + 20) / 28, rel=2e-3)


def test_model_range_zero_ignores_the_half_tables(response_bench):
    cutoffs, code = model_cutoffs(response_bench, parameters(), range_level=0,
                                  text_half=parameters_half(gm=3 * 62.83e-6))
    assert cutoffs["precal"] == pytest.approx(1e6, rel=2e-3)
    assert code == 16


def test_response_sweep_centred_on_the_range(response_bench):
    for range_level, lowest in ((0, 0.4e6), (1, 0.2e6)):
        output = run_response(response_bench, parameters(), ["+parameters=p.txt", "+parameters_half=h.txt",
                                                             f"+range={range_level}"])
        sweeps, _, done_us = model.read_response(output)
        freq = sweeps["precal"][0]
        assert freq[0] == pytest.approx(1e4)
        assert freq[1] == pytest.approx(lowest) and freq[-1] == pytest.approx(lowest * 10 ** 0.8)
        # 68 or 123 clocks from the release, which comes half a period after an edge
        assert done_us == pytest.approx((68, 123)[range_level] * 0.25 - 0.125)


@pytest.mark.parametrize("arguments", [
    ["+parameters=p.txt", "+parameters_half=h.txt"],
    ["+parameters=p.txt", "+parameters_half=h.txt", "+range=2"],
    ["+parameters=p.txt", "+parameters_half=h.txt", "+range=one"],
    ["+parameters=p.txt", "+parameters_half=h.txt", "+range="],
    ["+parameters=p.txt", "+range=1"],
    ["+parameters_half=h.txt", "+range=0"],
    ["+range=0"],
])
def test_response_refuses_missing_range_or_tables(response_bench, arguments):
    with pytest.raises(modelsim.SimulationError):
        run_response(response_bench, parameters(), arguments)
