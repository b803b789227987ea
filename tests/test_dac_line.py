import numpy as np
import pytest

import dac_line
import measure


def line(unit, low_code=None, shortfall=0.0, falling=False):
    """Tail currents of an ideal line of 12 + code units, with one step short by a fraction of a unit."""
    currents = unit * (12 + np.arange(dac_line.CODES, dtype=float))
    if low_code is not None:
        currents[low_code:] -= shortfall * unit
    return currents[::-1] if falling else currents


def write_table(path, lines):
    rows = ["range code tail_ua"]
    for line_range, currents in lines.items():
        rows += [f"{line_range} {code} {current:.6g}" for code, current in enumerate(currents)]
    path.write_text("\n".join(rows) + "\n")


def test_code_steps_of_an_even_line_are_one_unit():
    steps, unit = measure.code_steps(line(0.4))
    assert unit == pytest.approx(0.4)
    assert np.allclose(steps, 1.0)


def test_code_steps_refuse_a_falling_or_short_line():
    with pytest.raises(measure.MeasureError, match="does not rise"):
        measure.code_steps(line(0.4, falling=True))
    with pytest.raises(measure.MeasureError, match="two codes"):
        measure.code_steps([1.0])


def test_smallest_step_finds_the_short_carry_in_either_range(tmp_path):
    # Half a unit short at the carry into code 16 of one range, a tenth short at code 8 of the other.
    for short, other in ((0, 1), (1, 0)):
        write_table(tmp_path / "dac_line.dat", {short: line(0.4, 16, 0.5), other: line(0.16, 8, 0.1)})
        result = dac_line.figures(dac_line.read_table(tmp_path / "dac_line.dat"))
        unit = (0.4 * 31 - 0.2) / 31
        assert result[f"smallest_step_range{short}"] == pytest.approx(0.2 / unit, rel=1e-4)
        assert result[f"smallest_step_code_range{short}"] == 16
        assert result[f"smallest_step_code_range{other}"] == 8
        assert result["smallest_step_units"] == pytest.approx(0.2 / unit, rel=1e-4)
        assert result[f"unit_ua_range{short}"] == pytest.approx(unit, rel=1e-4)


def test_read_table_refuses_a_missing_or_garbled_table(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        dac_line.read_table(tmp_path / "dac_line.dat")
    write_table(tmp_path / "dac_line.dat", {0: line(0.4)})
    with pytest.raises(measure.MeasureError, match="range 1 lacks"):
        dac_line.read_table(tmp_path / "dac_line.dat")
    write_table(tmp_path / "dac_line.dat", {0: line(0.4), 1: line(0.16)})
    text = (tmp_path / "dac_line.dat").read_text().replace("1 5 ", "1 x ")
    (tmp_path / "dac_line.dat").write_text(text)
    with pytest.raises(measure.MeasureError, match="unreadable"):
        dac_line.read_table(tmp_path / "dac_line.dat")
    (tmp_path / "dac_line.dat").write_text("code tail_ua\n")
    with pytest.raises(measure.MeasureError, match="header"):
        dac_line.read_table(tmp_path / "dac_line.dat")
