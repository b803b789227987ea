import numpy as np
import pytest

import measure
import model_mismatch
import model_parameters


def nominal():
    parameters = {"c1": 17e-12, "c2": 7e-12, "cr": 10e-12, "offset": 0.0}
    for key in model_parameters.TABLES:
        parameters[key] = np.linspace(1.0, 2.0, 32)
    return parameters


def scaled(parameters, key, factor):
    sample = {name: (value.copy() if isinstance(value, np.ndarray) else value)
              for name, value in parameters.items()}
    sample[key] = sample[key] * factor
    return sample


def test_draws_without_spread_are_nominal():
    base = nominal()
    sets = model_mismatch.draw(base, [base, base, base], 5, np.random.default_rng(1))
    for parameters in sets:
        assert parameters["c1"] == pytest.approx(17e-12)
        assert np.allclose(parameters["gm3"], base["gm3"])


def test_draws_keep_the_samples_mean_spread_and_sign():
    base = nominal()
    # gm1 and gm2 move against each other by 2 % around a 1 % mean shift of gm1
    samples = [scaled(scaled(base, "gm1", 1.03), "gm2", 0.98), scaled(scaled(base, "gm1", 0.99), "gm2", 1.02)]
    sets = model_mismatch.draw(base, samples, 4000, np.random.default_rng(2))
    gm1 = np.array([parameters["gm1"][5] / base["gm1"][5] - 1 for parameters in sets])
    gm2 = np.array([parameters["gm2"][5] / base["gm2"][5] - 1 for parameters in sets])
    assert gm1.mean() == pytest.approx(0.01, abs=1e-3)
    assert gm1.std() == pytest.approx(0.02 * np.sqrt(2), rel=0.05)
    assert np.corrcoef(gm1, gm2)[0, 1] == pytest.approx(-1.0, abs=1e-6)
    assert np.allclose([parameters["gm4"] for parameters in sets], base["gm4"])


def test_offsets_are_drawn_with_the_comparator_sigma():
    base = nominal()
    sets = model_mismatch.draw(base, [base, base], 4000, np.random.default_rng(3))
    offsets = np.array([parameters["offset"] for parameters in sets])
    assert offsets.std() == pytest.approx(model_mismatch.COMPARATOR_SIGMA, rel=0.05)


def test_draws_need_two_samples():
    with pytest.raises(measure.MeasureError):
        model_mismatch.draw(nominal(), [nominal()], 3, np.random.default_rng(1))


def test_summary_known_values():
    figures = model_mismatch.summary([1.0, 3.0, 2.0])
    assert figures == {"mean": 2.0, "sigma": 1.0, "min": 1.0, "max": 3.0}
    with pytest.raises(measure.MeasureError):
        model_mismatch.summary([])
