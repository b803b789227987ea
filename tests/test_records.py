import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))

import measure  # noqa: E402
import mismatch_loop  # noqa: E402
import sim_runs  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "records"


def make_run(out, bench, name, logs):
    folder = out / "spec" / bench / name
    folder.mkdir(parents=True)
    for log, text in logs.items():
        (folder / log).write_text(text)
    return folder


def test_figures_keep_the_last_value():
    text = "gm_us               =  7.047162e-05\nnoise\ngm_us = 70.4716\nsplit = x1\nlevel = -1.5e-3\n"
    assert sim_runs.figures(text) == {"gm_us": 70.4716, "level": -1.5e-3}


def test_post_figures_follow_the_deck(tmp_path):
    make_run(tmp_path, "comparator_delay", "tt", {"run.log": "delay_ns = 9\nstop = 2.5e-06\n",
                                                  "post.log": "delay_ns = 1.494\n"})
    make_run(tmp_path, "comparator_delay", "ss_cold", {"run.log": "delay_ns = 1.907\n"})
    runs = sim_runs.read_runs(tmp_path, "comparator_delay")
    assert runs == {"ss_cold": {"delay_ns": 1.907}, "tt": {"delay_ns": 1.494, "stop": 2.5e-6}}


def test_command_log_is_read(tmp_path):
    make_run(tmp_path, "calibration", "tt_sample_3", {"command.log": "code = 11\ncutoff_mhz = 0.9965\n"})
    assert sim_runs.read_runs(tmp_path, "calibration") == {"tt_sample_3": {"code": 11, "cutoff_mhz": 0.9965}}


@pytest.mark.parametrize("logs, message", [
    ({}, "holds no log"),
    ({"run.log": "Error: unknown subckt\nhalf = nan\n"}, "printed no figure"),
])
def test_a_run_without_figures_fails(tmp_path, logs, message):
    make_run(tmp_path, "divider", "tt", {"run.log": "half = 0.9\n"})
    make_run(tmp_path, "divider", "ff_cold", logs)
    with pytest.raises(sim_runs.RunError, match=message):
        sim_runs.read_runs(tmp_path, "divider")


def test_a_bench_without_runs_fails(tmp_path):
    with pytest.raises(sim_runs.RunError, match="no runs"):
        sim_runs.read_runs(tmp_path, "divider")
    (tmp_path / "spec" / "divider").mkdir(parents=True)
    with pytest.raises(sim_runs.RunError, match="no runs"):
        sim_runs.read_runs(tmp_path, "divider")


def test_command_line():
    line = sim_runs.command("records/filter.toml", "mismatch", "build/x", ["tt", "ss_cold"], ["code=3,4"],
                            samples=10, seed=2, jobs=2)
    assert line == ["signoff", "sim", "records/filter.toml", "mismatch", "--out", "build/x", "-j", "2",
                    "--corner", "tt,ss_cold", "--at", "code=3,4", "--samples", "10", "--seed", "2"]


def test_run_names_compare_values_as_numbers():
    runs = ["tt_code_10.0", "tt_code_1.0", "ss_cold_code_10.0", "tt_overdrive_-1m", "tt_overdrive_1m",
            "tt_temp_-27.5", "tt_sample_7", "tt_sample_17", "tt_held_1.0_sample_3", "tt"]
    assert sim_runs.run_name(runs, "tt", "code=10") == "tt_code_10.0"
    assert sim_runs.run_name(runs, "tt", "code=1") == "tt_code_1.0"
    assert sim_runs.run_name(runs, "tt", "overdrive=-0.001") == "tt_overdrive_-1m"
    assert sim_runs.run_name(runs, "tt", "overdrive=1m") == "tt_overdrive_1m"
    assert sim_runs.run_name(runs, "tt", "temp=-27.5") == "tt_temp_-27.5"
    assert sim_runs.run_name(runs, "tt", sample=7) == "tt_sample_7"
    assert sim_runs.run_name(runs, "tt", "held=1", sample=3) == "tt_held_1.0_sample_3"
    assert sim_runs.run_name(runs, "tt") == "tt"
    for setting in ("code=20", "temp=27.5", "code=x"):
        with pytest.raises(sim_runs.RunError):
            sim_runs.run_name(runs, "tt", setting)
    with pytest.raises(sim_runs.RunError, match="0 runs"):
        sim_runs.run_name(runs, "ff_cold", "code=10")


def test_numbers():
    assert sim_runs.number("101u") == pytest.approx(101e-6)
    assert sim_runs.number("-3mV") == pytest.approx(-3e-3)
    assert sim_runs.number("2meg") == 2e6 and sim_runs.number("10.0") == 10.0
    with pytest.raises(sim_runs.RunError):
        sim_runs.number("1x5")


def test_signoff_runs_the_corner_and_the_setting(tmp_path):
    runs = sim_runs.sim(CASES / "divider.toml", "divider", tmp_path / "out", ["ss_cold", "ff_cold"],
                        ["ratio=0.25"])
    assert runs[sim_runs.run_name(runs, "ss_cold", "ratio=0.25")]["half"] == pytest.approx(0.425, rel=1e-6)
    assert runs[sim_runs.run_name(runs, "ff_cold", "ratio=0.25")]["half"] == pytest.approx(0.475, rel=1e-6)
    runs = sim_runs.sim(CASES / "divider.toml", "divider", tmp_path / "tt", ["tt"])
    assert list(runs) == ["tt"] and runs["tt"]["half"] == pytest.approx(0.9, rel=1e-6)


@pytest.mark.parametrize("config, bench", [("divider.toml", "broken"), ("nokit.toml", "divider"),
                                           ("divider.toml", "absent")])
def test_signoff_failures_raise(tmp_path, config, bench):
    with pytest.raises(sim_runs.RunError, match="failed"):
        sim_runs.sim(CASES / config, bench, tmp_path / "out", ["tt"])


def test_samples_are_paired_by_number():
    runs = {"tt_sample_2": {"code": 12}, "tt_sample_1": {"code": 11}}
    assert mismatch_loop.by_sample(runs, "tt", 2) == {1: {"code": 11}, 2: {"code": 12}}
    with pytest.raises(measure.MeasureError, match="not 1 to 3"):
        mismatch_loop.by_sample(runs, "tt", 3)
    with pytest.raises(measure.MeasureError, match="no sample"):
        mismatch_loop.by_sample({"ss_cold_sample_1": {}}, "tt", 1)
    with pytest.raises(measure.MeasureError, match="no sample"):
        mismatch_loop.by_sample({"tt": {}}, "tt", 1)
    with pytest.raises(measure.MeasureError, match="printed no cutoff_mhz"):
        mismatch_loop.figure({"code": 11}, "cutoff_mhz", 4)
