import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import calibration
import filterbench as fb
import measure
import mismatch
import mismatch_loop
import response

ROOT = Path(__file__).resolve().parents[1]


def run_deck(tmp_path, text):
    (tmp_path / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"^Error", result.stdout, re.M), result.stdout
    return result.stdout


# PRINTED FIGURES

def test_value_reads_one_line():
    assert fb.value("a = 1\ncode = 21\n", "code") == 21


def test_value_refuses_missing_repeated_and_garbled():
    with pytest.raises(fb.BenchError):
        fb.value("a = 1\n", "code")
    with pytest.raises(fb.BenchError):
        fb.value("code = 1\ncode = 2\n", "code")
    with pytest.raises(fb.BenchError):
        fb.value("code = twelve\n", "code")


def test_environment_refuses_missing_variables(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(fb.BenchError):
        fb.environment()


def test_environment_refuses_missing_netlist(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(fb.BenchError):
        fb.environment()


# SCHEMATICS AROUND THE NETLIST

def names(paths):
    return sorted(path.stem for path in paths)


def test_schematic_files_add_what_the_netlist_lacks():
    leaves = ".subckt ota a b\n.ends\n.SUBCKT dac c\n.ends\n.subckt comparator d\n.ends\n"
    assert names(fb.schematic_files(leaves)) == ["biquad", "core", "filter", "replica"]
    drawn = ".subckt core a b\n.ends\n.subckt dac c\n.ends\n.subckt comparator d\n.ends\n"
    assert names(fb.schematic_files(drawn)) == ["filter"]
    core_alone = "* extracted\n.subckt core a b\n.ends\n"
    assert names(fb.schematic_files(core_alone)) == ["comparator", "dac", "filter"]
    assert len(fb.schematic_files("")) == 7


# CODE FROM THE LOGIC'S OUTPUT LEVELS

def levels(*volts):
    return "".join(f"bit{bit} = {level}\n" for bit, level in enumerate(volts))


def test_bits_weights_each_output():
    assert calibration.bits(levels(1.8, 0, 1.8, 0, 0), 1.8) == 5
    assert calibration.bits(levels(0, 0, 0, 0, 1.8), 1.8) == 16
    assert calibration.bits(levels(1.7, 1.7, 1.7, 1.7, 1.7), 1.7) == 31


def test_bits_refuses_a_level_between_rails_and_a_missing_bit():
    with pytest.raises(fb.BenchError):
        calibration.bits(levels(0.9, 0, 0, 0, 0), 1.8)
    with pytest.raises(fb.BenchError):
        calibration.bits("bit0 = 0\nbit1 = 0\n", 1.8)


def test_code_sources_refuse_out_of_range():
    with pytest.raises(fb.BenchError):
        fb.code_sources(32)
    assert "vcode4 code4 0 {1*vdd}" in fb.code_sources(16)


# FINE STEPS AT THE STROBE

def test_fine_steps_hold_the_step_inside_each_window(tmp_path):
    deck = f"""fine steps
vslow slow 0 pwl(0 0 10u 1)
rslow slow 0 1k
{fb.fine_steps([2e-6, 5e-6])}.control
set wr_singlescale
tran 2n 6u
wrdata steps.txt v(slow)
.endc
.end
"""
    run_deck(tmp_path, deck)
    time = np.loadtxt(tmp_path / "steps.txt")[:, 0]
    steps = np.diff(time)
    for start in (2e-6, 5e-6):
        inside = (time[:-1] >= start) & (time[1:] <= start + fb.FINE_SPAN)
        assert inside.sum() >= fb.FINE_SPAN / fb.FINE_STEP
        assert steps[inside].max() <= fb.FINE_STEP * 1.001
    assert steps[(time[:-1] > 3e-6) & (time[1:] < 4.9e-6)].min() > 10 * fb.FINE_STEP


def test_fine_steps_refuse_overlapping_or_missing_windows():
    with pytest.raises(fb.BenchError):
        fb.fine_steps([3e-6, 3e-6 + fb.FINE_SPAN / 2])
    with pytest.raises(fb.BenchError):
        fb.fine_steps([])
    with pytest.raises(fb.BenchError):
        fb.fine_steps([0.0])


def test_strobe_edges_follow_the_logic_schedule():
    # release at 1 us, clock edges at 125 ns + k * 250 ns: the search starts at 1.625 us
    expected = [4.625e-6 + bit * 3.25e-6 for bit in range(5)]
    assert np.allclose(calibration.strobe_edges(), expected, rtol=0, atol=1e-12)


def test_clock_edges_and_a_later_search():
    assert fb.clock_edge(1e-6) == pytest.approx(1.125e-6)
    assert fb.clock_edge(1.125e-6) == pytest.approx(1.125e-6)
    assert fb.clock_edge(1.126e-6) == pytest.approx(1.375e-6)
    assert fb.search_strobes(20.625e-6)[0] == pytest.approx(23.625e-6)
    assert fb.search_strobes(20.625e-6)[-1] - fb.search_strobes(20.625e-6)[0] == pytest.approx(13e-6)


def test_digital_source_toggles_at_each_edge():
    text = fb.digital_source("pd", [2e-6, 3e-6])
    assert "2.000000e-06 {0*vdd} 2.001000e-06 {1*vdd}" in text
    assert "3.000000e-06 {1*vdd} 3.001000e-06 {0*vdd}" in text
    assert text.rstrip().endswith("rpd pd_s pd 1k")
    assert "{1*vdd}" not in fb.digital_source("recal", [])


def strobe_log(*lates):
    return "".join(f"strobe_late{bit}_ns = {late}\n" for bit, late in enumerate(lates, start=1))


def test_check_strobes_refuses_a_late_early_or_missing_strobe():
    fb.check_strobes(strobe_log(3.1, 3.1, 3.1, 3.1, 3.1), 5)
    for lates in ((3.1, 3.1, 3.1, 3.1, 9), (-1, 3.1, 3.1, 3.1, 3.1), (3.1, 3.1, 3.1, 3.1)):
        with pytest.raises(fb.BenchError):
            fb.check_strobes(strobe_log(*lates), 5)


# TRIM SEARCH

def trim_stand_in(target):
    # A comparator stand-in that calls every code above the target too high.
    return f"""trim search stand-in
.param code=16
vsupply vdd 0 1.8
vdecision decision 0 {{(code > {target}) * 1.8}}
rdecision decision 0 1k
.control
{fb.TRIM_SEARCH}.endc
.end
"""


@pytest.mark.parametrize("target", [0, 1, 21, 30, 31])
def test_trim_search_finds_the_target(tmp_path, target):
    log = run_deck(tmp_path, trim_stand_in(target))
    assert fb.value(log, "code") == target


# MISMATCH ESTIMATE

def mismatch_stand_in(offset_mv):
    # The control block of the mismatch bench around a stand-in: an RC whose cut-off is
    # code/10 MHz for the filter, a ramp from 0.9 V to 1.2 V over the integration window, and a
    # comparator with a known offset.
    return f"""mismatch stand-in
.param vdd=1.8 code=10 threshold_offset=0
vdd vdd 0 {{vdd}}
vthr vthr 0 {{vdd/2 + 0.314 + threshold_offset}}
vin_source in 0 dc 0 ac 1
r1 in out {{1k*10/code}}
c1 out 0 159.155p
xfilter vthr vdd decision stand_in
.subckt stand_in vthr vdd decision
vramp ramp 0 pwl(0 0.9 1u 0.9 3u 1.2)
eheld vthr_held 0 vthr 0 1
bdecision decision 0 v = v(ramp) > v(vthr) + {offset_mv / 1000} ? v(vdd) : 0
.ends
.control
set wr_singlescale
set wr_vecnames
{mismatch.control(10)}.endc
.end
"""


@pytest.mark.parametrize("offset_mv", [3.0, -3.0])
def test_mismatch_control_finds_the_trip_point(tmp_path, offset_mv):
    log = run_deck(tmp_path, mismatch_stand_in(offset_mv))

    # The comparator trips where 1.2 V = 1.214 V + threshold offset + its own offset.
    assert math.isclose(fb.value(log, "distance_mv"), -14, abs_tol=0.01)
    assert math.isclose(mismatch.bracketed_trip(log), -14 - offset_mv, abs_tol=0.6)
    assert math.isclose(fb.value(log, "swing_mv"), 300, abs_tol=0.5)
    for name, cutoff in (("fixed", 1e6), ("lower", 0.9e6)):
        data = measure.read_wrdata(tmp_path / f"response_{name}.txt")
        assert math.isclose(measure.cutoff_hz(data["frequency"], data["response"]), cutoff, rel_tol=2e-3)


@pytest.mark.parametrize("offset_mv", [8.0, -8.0])
def test_mismatch_trip_outside_its_bracket_fails(tmp_path, offset_mv):
    log = run_deck(tmp_path, mismatch_stand_in(offset_mv))
    with pytest.raises(fb.BenchError, match="end of its bracket"):
        mismatch.bracketed_trip(log)


def test_calibrated_cutoff_has_the_known_answer():
    # A swing of 300 mV that trips 15 mV low must grow to 315 mV, 5 % more gm, and the half
    # code between 0.9 and 1 MHz takes sqrt(0.9) of the cut-off.
    assert math.isclose(mismatch.calibrated_cutoff_hz(1e6, 0.9e6, -15, 300), 1.05e6 * math.sqrt(0.9), rel_tol=1e-9)
    assert math.isclose(mismatch.calibrated_cutoff_hz(1e6, 0.9e6, 15, 300), 0.95e6 * math.sqrt(0.9), rel_tol=1e-9)
    assert math.isclose(mismatch.calibrated_cutoff_hz(2e6, 1.8e6, 0, 300), 2e6 * math.sqrt(0.9), rel_tol=1e-9)


@pytest.mark.parametrize("arguments", [
    (1e6, 1.1e6, 0, 300),  # the code below is faster
    (1e6, 0.9e6, 300, 300),  # trips past the whole swing
    (1e6, 0.9e6, 0, -300),
    (float("nan"), 0.9e6, 0, 300),
    (1e6, 0.9e6, "12", 300),
])
def test_calibrated_cutoff_refuses_garbled_inputs(arguments):
    with pytest.raises(measure.MeasureError):
        mismatch.calibrated_cutoff_hz(*arguments)


def test_mismatch_control_needs_a_code_below():
    with pytest.raises(fb.BenchError):
        mismatch.control(0)


# STABILITY MARGINS

def loop_stand_in(pole_a, pole_b, pole_c):
    # Each loop is an integrator crossing at 1 MHz times one pole, as the deck's probes see it.
    deck = (ROOT / "benches/stability.sp").read_text()
    control = deck[deck.index("* CONTROL"):]
    loops = []
    for name, pole, node in (("a", pole_a, "v1_a"), ("b", pole_b, "out_b"), ("c", pole_c, "hold_c")):
        loops.append(f"""vdrive_{name} test_{name} 0 dc 0 ac 1
g{name} int_{name} 0 test_{name} 0 {2 * math.pi * 1e6 * 1e-9}
c{name} int_{name} 0 1n
r{name}dc int_{name} 0 1e12
e{name} buf_{name} 0 int_{name} 0 1
r{name} buf_{name} {node} 1k
cp{name} {node} 0 {1 / (2 * math.pi * pole * 1e3)}""")
    return "loop stand-in\n" + "\n".join(loops) + "\n" + control


def integrator_pole_margin(pole):
    # crossing of (f/1 MHz) * sqrt(1 + (f/pole)^2) = 1
    low, high = 1e4, 1e7
    for _ in range(100):
        middle = math.sqrt(low * high)
        if middle / 1e6 * math.hypot(1, middle / pole) > 1:
            high = middle
        else:
            low = middle
    return 90 - math.degrees(math.atan(low / pole))


@pytest.mark.parametrize("poles", [(1e6, 3e6, 2e6), (3e6, 1e6, 2e6), (3e6, 2e6, 1e6)])
def test_stability_margin_is_the_worse_loop(tmp_path, poles):
    log = run_deck(tmp_path, loop_stand_in(*poles))
    assert math.isclose(fb.value(log, "biquad_margin_deg"), integrator_pole_margin(poles[0]), abs_tol=0.5)
    assert math.isclose(fb.value(log, "damping_margin_deg"), integrator_pole_margin(poles[1]), abs_tol=0.5)
    assert math.isclose(fb.value(log, "autozero_margin_deg"), integrator_pole_margin(poles[2]), abs_tol=0.5)
    assert math.isclose(fb.value(log, "phase_margin_deg"), integrator_pole_margin(1e6), abs_tol=0.5)


# REPLICA HOLD NODE

def hold_stand_in(peak, final, instance="xrep"):
    # hold falls 0.2 mV as auto-zero ends, then moves to peak and settles at final while the
    # ramp rises 314 mV.
    deck = (ROOT / "benches/blocks/replica_hold.sp").read_text()
    control = deck[deck.index("* CONTROL"):]
    return f"""hold stand-in
.subckt stand_in ramp
vhold hold 0 pwl(0 0.9 0.74u 0.9 0.76u 0.8998 1u 0.8998 2u {peak} 3u {final} 3.05u {final})
rhold hold 0 1k
.ends
{instance} ramp stand_in
vramp ramp 0 pwl(0 0.9 1u 0.9 3u 1.214 3.05u 1.214)
""" + control


@pytest.mark.parametrize("peak, final, largest, end", [(0.9008, 0.9003, 1.0, 0.5), (0.899, 0.8995, 0.8, -0.3)])
def test_hold_drift_is_the_largest_movement_after_auto_zero(tmp_path, peak, final, largest, end):
    log = run_deck(tmp_path, hold_stand_in(peak, final))
    assert math.isclose(fb.value(log, "hold_injection_mv"), -0.2, abs_tol=0.01)
    assert math.isclose(fb.value(log, "hold_drift_max_mv"), largest, abs_tol=0.01)
    assert math.isclose(fb.value(log, "hold_drift_end_mv"), end, abs_tol=0.01)
    assert math.isclose(fb.value(log, "swing_mv"), 314, abs_tol=0.1)


def test_hold_drift_needs_the_hold_node(tmp_path):
    log = run_deck(tmp_path, hold_stand_in(0.9008, 0.9003, instance="xother"))
    assert "failed!" in log
    with pytest.raises(fb.BenchError):
        fb.value(log, "hold_drift_max_mv")


# LOOP AGAINST ESTIMATE

def test_summary_gives_mean_sigma_and_the_furthest_value():
    assert np.allclose(mismatch_loop.summary([1.0, -3.0]), (-1.0, 2 * math.sqrt(2), -3.0))
    assert np.allclose(mismatch_loop.summary([-3.0, 1.0]), (-1.0, 2 * math.sqrt(2), -3.0))
    assert np.allclose(mismatch_loop.summary([3.0, -1.0, 1.0]), (1.0, 2.0, 3.0))


@pytest.mark.parametrize("values", [[], [1.0], [float("nan"), 1.0], ["a", "b"]])
def test_summary_refuses_short_or_garbled_input(values):
    with pytest.raises(measure.MeasureError):
        mismatch_loop.summary(values)


def test_response_takes_a_whole_code_and_refuses_others():
    assert response.code_from("11") == 11
    assert response.code_from("11.0") == 11
    assert response.code_from("0") == 0
    for text in ("", "eleven", "11.5", "32", "-1", "nan"):
        with pytest.raises(fb.BenchError):
            response.code_from(text)


def test_range_from_its_setting():
    assert fb.bench_range(None).number == 0
    assert fb.bench_range("1.0").number == 1
    assert fb.bench_range("0").cutoff_hz == 1e6
    for text in ("2", "-1", "half", ""):
        with pytest.raises(fb.BenchError):
            fb.bench_range(text)


def test_range_timing_of_a_bit():
    # 13 clocks a bit at 1 MHz: auto-zero 3, break 1, integrate 8, strobe; 24 at 0.5 MHz
    low, high = fb.RANGES
    assert (low.strobe_phase, low.bit_clocks) == (12, 13)
    assert (high.strobe_phase, high.bit_clocks) == (23, 24)
    assert high.integrate_clocks == 2 * low.integrate_clocks
    assert high.cutoff_hz == low.cutoff_hz / 2
    assert 2 + 5 * high.bit_clocks + 1 == 123


def test_phase_sources_at_range_zero():
    # auto-zero ends at 750 ns, reset falls at 1 us, integration runs to the strobe at 3 us
    text = fb.phase_sources()
    assert "vautozero autozero 0 pwl(0 {1*vdd} 7.5e-07 {1*vdd} 7.51e-07 {0*vdd})" in text
    assert "vreset reset 0 pwl(0 {1*vdd} 1e-06 {1*vdd} 1.001e-06 {0*vdd} 3.4e-06 {0*vdd}" in text
    assert "vintegrate integrate 0 pwl(0 {0*vdd} 1e-06 {0*vdd} 1.001e-06 {1*vdd} 3e-06 {1*vdd}" in text
    assert "vstrobe strobe 0 pwl(0 {0*vdd} 3e-06 {0*vdd} 3.001e-06 {1*vdd}" in text
    assert fb.STROBE == pytest.approx(3e-6) and fb.DECIDED == pytest.approx(3.24e-6)
    assert fb.half_source() == "vhalf half 0 {0*vdd}\n"
