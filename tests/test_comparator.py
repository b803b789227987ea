import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))

import comparator_bench  # noqa: E402


def test_measurement_self_test():
    comparator_bench.self_test()


def write_wave(path, wave, stop, names=comparator_bench.DELAY_NAMES):
    """A wrdata file of the deck's vectors that ends at the deck's stop time."""
    names = ["time"] + names
    rows = np.column_stack([wave[name] for name in names])
    rows = np.vstack([rows, np.append(stop, rows[-1, 1:])])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_post_delay_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    wave = comparator_bench.synthetic_edges(1.8, [2e-9, 3e-9], [4e-9, 1e-9])
    write_wave(tmp_path / "comparator_delay.dat", wave, 2500e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    comparator_bench.post("delay")
    printed = capsys.readouterr().out
    assert "delay_rise_ns = 3" in printed and "delay_fall_ns = 4" in printed and "delay_ns = 4" in printed


def test_post_delay_refuses_a_short_wave(tmp_path):
    wave = comparator_bench.synthetic_edges(1.8, [2e-9], [2e-9])
    write_wave(tmp_path / "comparator_delay.dat", wave, 1400e-9)
    with pytest.raises(comparator_bench.BenchError, match="before the stop time"):
        comparator_bench.delay_figures(tmp_path, 1.8)


def test_post_needs_its_run_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(comparator_bench.BenchError, match="SIGNOFF_DIR"):
        comparator_bench.post("delay")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(comparator_bench.BenchError, match="missing data file"):
        comparator_bench.post("offset")


# OFFSET RUNS

OFFSET_STOP = comparator_bench.stop_time(comparator_bench.OFFSET_DECK.read_text())


def write_offset_run(folder, offset, hysteresis=0.0, stop=OFFSET_STOP, count=101):
    differences, levels = comparator_bench.synthetic_ramp(offset, hysteresis, count)
    wave = comparator_bench.synthetic_strobes(1.8, differences, levels)
    write_wave(folder / "comparator_offset.dat", wave, stop, comparator_bench.OFFSET_NAMES)
    return differences[1] - differences[0]


@pytest.mark.parametrize("offset, hysteresis", [(1.3e-3, 0.6e-3), (-2.0e-3, 0.2e-3)])
def test_post_offset_reads_the_run_folder(tmp_path, monkeypatch, capsys, offset, hysteresis):
    step = write_offset_run(tmp_path, offset, hysteresis)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    comparator_bench.post("offset")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert abs(float(printed["offset_mv"]) - offset * 1e3) <= step * 1e3
    assert abs(float(printed["hysteresis_mv"]) - hysteresis * 1e3) <= 2 * step * 1e3


def test_post_offset_fails_without_a_flip(tmp_path, monkeypatch, capsys):
    write_offset_run(tmp_path, 10e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(sys, "argv", ["comparator_bench.py", "post-offset"])
    assert comparator_bench.main() == 1
    captured = capsys.readouterr()
    assert "offset_mv" not in captured.out and "does not change" in captured.err


def test_post_offset_refuses_a_short_or_garbled_wave(tmp_path):
    write_offset_run(tmp_path, 0.5e-3, stop=0.6 * OFFSET_STOP, count=51)
    with pytest.raises(comparator_bench.BenchError, match="before the stop time"):
        comparator_bench.offset_figures(tmp_path, 1.8)
    write_offset_run(tmp_path, 0.5e-3)
    data = tmp_path / "comparator_offset.dat"
    lines = data.read_text().splitlines()
    lines[40] = lines[40].rsplit(" ", 1)[0] + " garbled"
    data.write_text("\n".join(lines) + "\n")
    with pytest.raises(comparator_bench.BenchError, match="not numeric"):
        comparator_bench.offset_figures(tmp_path, 1.8)
