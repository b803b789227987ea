import math
import re
import subprocess
from pathlib import Path

import pytest

import calibration
import filterbench as fb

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
    # The control block of the mismatch deck around a stand-in: a 1 MHz RC for the filter, a ramp
    # from 0.9 V to 1.2 V over the integration window, and a comparator with a known offset.
    deck = (ROOT / "benches/mismatch.sp").read_text()
    control = deck[deck.index("* CONTROL"):]
    return f"""mismatch stand-in
.param vdd=1.8 offset=0
vdd vdd 0 {{vdd}}
vthr vthr 0 {{vdd/2 + 0.314 + offset}}
vin_source in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 159.155p
xfilter vthr vdd decision stand_in
.subckt stand_in vthr vdd decision
vramp ramp 0 pwl(0 0.9 1u 0.9 3u 1.2)
bdecision decision 0 v = v(ramp) > v(vthr) + {offset_mv / 1000} ? v(vdd) : 0
.ends
{control}"""


@pytest.mark.parametrize("offset_mv", [5.0, -5.0])
def test_mismatch_estimate_has_the_known_answer(tmp_path, offset_mv):
    log = run_deck(tmp_path, mismatch_stand_in(offset_mv))

    # The search is at balance where vthr = 1.2 V - offset, so the swing of 0.3 V must move by
    # 14 mV + offset and the cut-off in proportion.
    expected = ((1 + (0.014 + offset_mv / 1000) / 0.3) - 1) * 100
    assert math.isclose(fb.value(log, "cutoff_error_pct"), expected, abs_tol=0.15)
    assert math.isclose(fb.value(log, "swing_mv"), 300, abs_tol=0.5)


# STABILITY MARGINS

def loop_stand_in(pole_a, pole_b):
    # Each loop is an integrator crossing at 1 MHz times one pole, as the deck's probes see it.
    deck = (ROOT / "benches/stability.sp").read_text()
    control = deck[deck.index("* CONTROL"):]
    loops = []
    for name, pole in (("a", pole_a), ("b", pole_b)):
        node = "v1_a" if name == "a" else "out_b"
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


@pytest.mark.parametrize("poles", [(1e6, 3e6), (3e6, 1e6)])
def test_stability_margin_is_the_worse_loop(tmp_path, poles):
    log = run_deck(tmp_path, loop_stand_in(*poles))
    assert math.isclose(fb.value(log, "biquad_margin_deg"), integrator_pole_margin(poles[0]), abs_tol=0.5)
    assert math.isclose(fb.value(log, "damping_margin_deg"), integrator_pole_margin(poles[1]), abs_tol=0.5)
    assert math.isclose(fb.value(log, "phase_margin_deg"), integrator_pole_margin(1e6), abs_tol=0.5)
