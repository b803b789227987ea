from pathlib import Path

import numpy as np
import pytest

import code_step
import filterbench as fb
import measure

CASES = Path(__file__).resolve().parent / "cases"


def bump(peak_mv, dip_mv, step_at=1e-6, level=0.9):
    """A flat record that rises by peak_mv 50 ns after step_at and settles dip_mv below its start."""
    time = np.linspace(0, 4e-6, 4001)
    after = np.clip(time - step_at, 0, None)
    shape = (after / 50e-9) * np.exp(1 - after / 50e-9)
    settle = 1 - np.exp(-after / 300e-9)
    return time, level + 1e-3 * (peak_mv * shape - dip_mv * settle)


# EXCURSION

def test_excursion_known_answer():
    time, v = bump(0.4, 0.1)
    assert code_step.excursion_mv(time, v, 1e-6, 2e-6) == pytest.approx(0.4, abs=0.02)


def test_excursion_takes_either_sign():
    time, v = bump(-0.6, -0.1)
    assert code_step.excursion_mv(time, v, 1e-6, 2e-6) == pytest.approx(0.6, abs=0.02)
    time, v = bump(0.05, 0.7)
    assert code_step.excursion_mv(time, v, 1e-6, 2e-6) == pytest.approx(0.7, abs=0.02)


def test_excursion_ignores_before_the_step_and_after_the_window():
    time, v = bump(0.4, 0.0)
    v = v + 5e-3 * ((np.abs(time - 0.5e-6) < 5e-9) | (np.abs(time - 3.5e-6) < 5e-9))
    assert code_step.excursion_mv(time, v, 1e-6, 2e-6) == pytest.approx(0.4, abs=0.02)


def test_excursion_is_taken_from_the_value_at_the_step():
    time = np.linspace(0, 4e-6, 4001)
    v = 0.9 + 1e-3 * np.clip(time / 1e-6, 0, 1)
    assert code_step.excursion_mv(time, v, 1e-6, 2e-6) == pytest.approx(0.0, abs=1e-9)


def test_excursion_refuses_a_short_record_and_garbled_data():
    time, v = bump(0.4, 0.0)
    with pytest.raises(measure.MeasureError):
        code_step.excursion_mv(time, v, 1e-6, 5e-6)
    with pytest.raises(measure.MeasureError):
        code_step.excursion_mv(time, v, 0.0, 1e-6)
    broken = v.copy()
    broken[2000] = np.nan
    with pytest.raises(measure.MeasureError):
        code_step.excursion_mv(time, broken, 1e-6, 2e-6)
    with pytest.raises(measure.MeasureError):
        code_step.excursion_mv(time[::-1], v, 1e-6, 2e-6)
    with pytest.raises(measure.MeasureError):
        code_step.excursion_mv(time, v[:-1], 1e-6, 2e-6)


# A WHOLE STEP FROM ITS FILE

def test_step_figure_reads_a_file_with_a_known_answer():
    figure = code_step.step_figure(CASES / "code_step_15_16.txt", 15, 16, 0.2e-6, 2e-6)
    assert figure == pytest.approx(0.4, abs=1e-6)


def test_step_figure_refuses_a_step_that_did_not_happen():
    with pytest.raises(measure.MeasureError):
        code_step.step_figure(CASES / "code_step_15_16.txt", 15, 24, 0.2e-6, 2e-6)
    with pytest.raises(measure.MeasureError):
        code_step.step_figure(CASES / "code_step_15_16.txt", 7, 16, 0.2e-6, 2e-6)


def test_step_figure_refuses_garbled_and_missing_files():
    with pytest.raises(measure.MeasureError):
        code_step.step_figure(CASES / "code_step_garbled.txt", 15, 16, 0.2e-6, 2e-6)
    with pytest.raises(measure.MeasureError):
        code_step.step_figure(CASES / "absent.txt", 15, 16, 0.2e-6, 2e-6)


# WORST STEP

def test_worst_step_picks_the_largest_in_either_order():
    assert code_step.worst_step({"step_7_8_mv": 0.3, "step_15_16_mv": 0.8}) == ("step_15_16_mv", 0.8)
    assert code_step.worst_step({"step_15_16_mv": 0.8, "step_7_8_mv": 0.3}) == ("step_15_16_mv", 0.8)


def test_worst_step_refuses_empty_garbled_and_negative():
    for figures in ({}, {"step_7_8_mv": "0.3"}, {"step_7_8_mv": float("nan")}, {"step_7_8_mv": -0.2}, [0.3]):
        with pytest.raises(measure.MeasureError):
            code_step.worst_step(figures)


# DECK

def test_deck_needs_the_cell_library(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(fb.BenchError):
        code_step.cell_library()
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(fb.BenchError):
        code_step.cell_library()
