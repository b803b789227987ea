import numpy as np
import pytest

import measure
import model_drift
import model_parameters


def linear_parameters(offset=2.0, slope=0.5):
    """Every table a + b code; the scalars fixed."""
    parameters = {"c1": 17e-12, "c2": 7.6e-12, "cr": 10.3e-12, "offset": 0.3e-3}
    codes = np.arange(32)
    for index, key in enumerate(model_parameters.TABLES):
        parameters[key] = (offset + index) + slope * codes
    return parameters


def test_stepped_code():
    assert model_drift.stepped_code(0, 1.0) == pytest.approx(0.0)
    assert model_drift.stepped_code(0, 1.1) == pytest.approx(1.2)
    assert model_drift.stepped_code(31, 0.9) == pytest.approx(26.7)
    assert model_drift.stepped_code(10, 0.9) == pytest.approx(7.8)
    with pytest.raises(measure.MeasureError, match="not positive"):
        model_drift.stepped_code(3, 0.0)


def test_table_at_fractional_codes():
    values = 2.0 + 0.5 * np.arange(32)
    codes = [-1.2, 0.0, 7.8, 26.7, 31.0, 35.3]
    assert model_drift.table_at(values, codes) == pytest.approx([2.0 + 0.5 * code for code in codes])
    bent = np.arange(32.0) ** 2
    assert model_drift.table_at(bent, [2.5])[0] == pytest.approx(6.5)
    assert model_drift.table_at(bent, [32.0])[0] == pytest.approx(961 + 61)
    assert model_drift.table_at(bent, [-0.5])[0] == pytest.approx(-0.5)


@pytest.mark.parametrize("values", [np.ones(31), [1.0] * 31 + [float("nan")], ["a"] * 32])
def test_table_at_refuses_a_wrong_table(values):
    with pytest.raises(measure.MeasureError):
        model_drift.table_at(values, [3.0])


@pytest.mark.parametrize("scale, outside", [(0.9, 2), (1.1, 4), (1.0, 0)])
def test_stepped_parameters(scale, outside):
    parameters = linear_parameters()
    stepped, beyond = model_drift.stepped_parameters(parameters, scale)
    codes = (12 + np.arange(32)) * scale - 12
    for index, key in enumerate(model_parameters.TABLES):
        assert stepped[key] == pytest.approx((2.0 + index) + 0.5 * codes)
    for key in model_parameters.SCALARS:
        assert stepped[key] == parameters[key]
    assert beyond == outside


def test_a_larger_iref_reads_higher_codes():
    parameters = linear_parameters()
    lower, _ = model_drift.stepped_parameters(parameters, 0.9)
    higher, _ = model_drift.stepped_parameters(parameters, 1.1)
    assert np.all(lower["gm1"] < parameters["gm1"]) and np.all(higher["gm1"] > parameters["gm1"])
    assert higher["gm1"][10] == pytest.approx(2.0 + 0.5 * 12.2)


def test_stepped_parameters_need_every_table():
    parameters = linear_parameters()
    del parameters["gmr"]
    with pytest.raises(KeyError):
        model_drift.stepped_parameters(parameters, 0.9)


def test_pinned_parameters():
    parameters = linear_parameters()
    pinned = model_drift.pinned_parameters(parameters, 11)
    for key in model_parameters.TABLES:
        assert np.all(pinned[key] == parameters[key][11])
    assert pinned["c1"] == parameters["c1"]
    text = model_parameters.format_parameters(pinned, "tt", 1.8, 27, "case")
    assert model_parameters.parse_parameters(text)["gm3"][0] == pytest.approx(parameters["gm3"][11])
    for code in (-1, 32, 3.5):
        with pytest.raises(measure.MeasureError, match="out of range"):
            model_drift.pinned_parameters(parameters, code)


def test_error_and_worst_in_both_orders():
    assert model_drift.error_pct(0.97e6) == pytest.approx(-3.0)
    assert model_drift.error_pct(1.02e6) == pytest.approx(2.0)
    assert model_drift.worst({-40: -3.0, 85: 2.0}) == (-40, -3.0)
    assert model_drift.worst({85: 2.0, -40: -3.0}) == (-40, -3.0)
    assert model_drift.worst({10: 0.5, 20: -4.5, 30: 4.0}) == (20, -4.5)
    with pytest.raises(measure.MeasureError):
        model_drift.worst({})


def test_conditions_from_the_header(tmp_path):
    path = tmp_path / "parameters.txt"
    text = model_parameters.format_parameters(linear_parameters(), "ss_hot", 1.7, -27.5, "case")
    path.write_text(text)
    assert model_drift.conditions(path) == ("ss_hot", 1.7, -27.5, 0)
    path.write_text(text.replace("vdd 1.7 V", "vdd x V"))
    with pytest.raises(measure.MeasureError, match="garbled"):
        model_drift.conditions(path)
    path.write_text(text.replace("# corner", "# corners"))
    with pytest.raises(measure.MeasureError, match="no single line"):
        model_drift.conditions(path)


def test_block_runs_are_read_with_their_conditions(tmp_path):
    folder = tmp_path / "spec" / "model_parameters" / "tt_temp_-40.0"
    folder.mkdir(parents=True)
    parameters = linear_parameters()
    model_parameters.write_parameters(folder / "parameters.txt", parameters, "tt", 1.8, -40, "case")
    blocks = model_drift.parameter_files(tmp_path, ["tt"], simulate=False)
    assert list(blocks) == ["tt_temp_-40.0"]
    block = blocks["tt_temp_-40.0"]
    assert (block.corner, block.vdd, block.temperature, block.range) == ("tt", 1.8, -40.0, 0)
    assert block.parameters["gm2"] == pytest.approx(parameters["gm2"])


def test_pick_finds_the_one_block_of_its_conditions(tmp_path):
    spec = tmp_path / "spec" / "model_parameters"
    for name, temperature in (("tt_temp_27.0", 27), ("tt_temp_85.0", 85)):
        (spec / name).mkdir(parents=True)
        model_parameters.write_parameters(spec / name / "parameters.txt", linear_parameters(), "tt", 1.8,
                                          temperature, "case")
    blocks = model_drift.parameter_files(tmp_path, ["tt"], simulate=False)
    assert model_drift.pick(blocks, corner="tt", temperature=85).temperature == 85
    assert model_drift.pick(blocks, temperature=27, range=0).temperature == 27
    with pytest.raises(measure.MeasureError, match="2 block runs"):
        model_drift.pick(blocks, corner="tt")
    with pytest.raises(measure.MeasureError, match="0 block runs"):
        model_drift.pick(blocks, corner="tt", temperature=27, range=1)


def test_conditions_need_the_range_line(tmp_path):
    path = tmp_path / "parameters.txt"
    text = model_parameters.format_parameters(linear_parameters(), "tt", 1.8, 27, "case")
    path.write_text(text.replace("# range 0,", "# range 2,"))
    with pytest.raises(measure.MeasureError, match="range"):
        model_drift.conditions(path)


def test_range_one_steps_tails_of_twelve_and_a_half_units():
    assert model_drift.stepped_code(0, 1.1, 12.5) == pytest.approx(1.25)
    assert model_drift.stepped_code(10, 0.9, 12.5) == pytest.approx(7.75)
    assert model_drift.error_pct(0.49e6, 0.5e6) == pytest.approx(-2.0)
    assert model_drift.error_pct(1.02e6) == pytest.approx(2.0)


def test_missing_block_runs_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="no runs"):
        model_drift.parameter_files(tmp_path, ["tt"], simulate=False)
    (tmp_path / "spec" / "model_parameters" / "tt").mkdir(parents=True)
    with pytest.raises(measure.MeasureError, match="cannot read"):
        model_drift.parameter_files(tmp_path, ["tt"], simulate=False)
