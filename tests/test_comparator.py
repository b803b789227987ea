import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))

import comparator_bench  # noqa: E402


def test_measurement_self_test():
    comparator_bench.self_test()


def write_wave(path, wave, stop):
    """A wrdata file of the delay deck's vectors that ends at the deck's stop time."""
    names = ["time"] + comparator_bench.DELAY_NAMES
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
