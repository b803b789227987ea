import re
from pathlib import Path

import pytest

import flow
from flow import FlowError, check_metrics, corner_slacks, route_violations, worst_slacks

CASES = Path(__file__).resolve().parent / "cases" / "flow"


# ROUTING AND ANTENNA

def test_clean_route_has_no_violations():
    assert route_violations(CASES / "route_clean.log") == 0


def test_route_counts_last_pass_and_last_antenna_check():
    assert route_violations(CASES / "route_violations.log") == 3


@pytest.mark.parametrize("name", [
    "route_garbled.log",
    "route_no_antenna.log",
    "route_no_drc.log",
    "route_stale_antenna.log",
    "route_missing.log",
])
def test_bad_route_log_fails(name):
    with pytest.raises(FlowError):
        route_violations(CASES / name)


# SLACK READ-OUT

def test_slacks_read_both_corners():
    slacks = corner_slacks(CASES / "slack_slow_worse.log")
    assert slacks == {"slow": (1.25, 0.3), "fast": (4.0, 0.05)}


def test_worst_setup_slow_hold_fast():
    setup, hold = worst_slacks(corner_slacks(CASES / "slack_slow_worse.log"))
    assert setup == ("slow", 1.25)
    assert hold == ("fast", 0.05)


def test_worst_setup_fast_hold_slow():
    setup, hold = worst_slacks(corner_slacks(CASES / "slack_fast_worse.log"))
    assert setup == ("fast", 0.75)
    assert hold == ("slow", 0.2)


def test_negative_slack_keeps_its_sign():
    setup, hold = worst_slacks(corner_slacks(CASES / "slack_negative.log"))
    assert setup == ("slow", -0.25)
    assert hold == ("fast", -0.03)


@pytest.mark.parametrize("name", [
    "slack_missing_corner.log",
    "slack_garbled.log",
    "slack_truncated.log",
    "slack_untimed.log",
    "slack_repeated.log",
    "slack_missing.log",
])
def test_bad_slack_readout_fails(name):
    with pytest.raises(FlowError):
        corner_slacks(CASES / name)


def test_unknown_corner_fails():
    with pytest.raises(FlowError):
        corner_slacks(CASES / "slack_slow_worse.log", corners=("slow", "nokit"))


# FLOW METRICS

def test_metrics_agree_with_readout():
    check_metrics(CASES / "metrics.json", 6.6471, 0.1020)


@pytest.mark.parametrize("setup, hold", [(6.6471, 0.1489), (9.0694, 0.1020), (-6.6471, 0.1020)])
def test_metrics_disagreeing_with_readout_fail(setup, hold):
    with pytest.raises(FlowError):
        check_metrics(CASES / "metrics.json", setup, hold)


@pytest.mark.parametrize("name", ["metrics_no_hold.json", "metrics_garbled.json", "metrics_missing.json"])
def test_bad_metrics_fail(name):
    with pytest.raises(FlowError):
        check_metrics(CASES / name, 6.6471, 0.1020)


# FLOW SCRIPT

def test_failed_flow_raises(tmp_path):
    log = tmp_path / "flow.log"
    with pytest.raises(FlowError, match="exited with"):
        flow.run_flow(tmp_path / "orfs", log, "no_such_target")
    assert "no_such_target" in log.read_text()


def test_bench_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(FlowError, match="SIGNOFF_DIR"):
        flow.main()


# CONSTRAINTS

ROOT = Path(__file__).resolve().parent.parent


def sdc_ports(text, line_start):
    """Ports named in braces on the one SDC line that begins with line_start."""
    lines = [line for line in text.splitlines() if line.startswith(line_start)]
    assert len(lines) == 1, line_start
    return set(re.search(r"get_ports \{([^}]*)\}", lines[0]).group(1).split())


def rtl_inputs(text):
    return set(re.findall(r"^\s*input\s+logic\s+(?:\[[^]]*\]\s*)?(\w+)", text, re.M))


def test_rtl_inputs_parse():
    assert rtl_inputs("module m (\n  input  logic       clk,\n  input  logic [4:0] code,\n  output logic x\n);") \
        == {"clk", "code"}


def test_every_asynchronous_input_is_constrained():
    # everything but the clock and decision goes through a synchroniser
    inputs = rtl_inputs((ROOT / "rtl/calibration.sv").read_text())
    assert {"clk", "decision", "rst_n", "recal", "range", "pd"} == inputs
    sdc = (ROOT / "flow/calibration.sdc").read_text()
    assert sdc_ports(sdc, "set async_inputs") == inputs - {"clk", "decision"}
    assert sdc_ports(sdc, "set_driving_cell") == inputs - {"clk"}
