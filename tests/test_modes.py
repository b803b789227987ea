import numpy as np
import pytest

import filterbench as fb
import power_down
import recal
from measure import MeasureError

VDD = 1.8


def record(stop, codes, out_points, extra=None):
    """A wrdata-like record on a 1 ns grid: `codes` is [(time, code)] with each code held
    from its time on, `out_points` is [(time, volts)] interpolated, `extra` names more waves."""
    time = np.arange(0.0, stop, 1e-9)
    code = np.zeros(time.size, dtype=int)
    for start, value in codes:
        code[time >= start] = value
    data = {"time": time, "v(out)": np.interp(time, *zip(*out_points))}
    for bit in range(5):
        data[f"v(code{bit})"] = VDD * ((code >> bit) & 1)
    for name, points in (extra or {}).items():
        data[name] = np.interp(time, *zip(*points))
    return data


# RECALIBRATION

def test_recal_schedule_is_ordered_and_between_edges():
    power_up_end, events = recal.schedule()
    assert power_up_end == pytest.approx(fb.RELEASE + 16.875e-6, abs=0.3e-6)
    previous = power_up_end
    for event in events:
        assert previous < event["step"] < event["rise"] < event["start"] < event["end"]
        for name in ("step", "rise"):
            phase = (event[name] - fb.CLOCK_DELAY) / fb.CLOCK_PERIOD
            assert abs(phase - round(phase)) > 0.2
        assert event["end"] - event["start"] == pytest.approx(65 * fb.CLOCK_PERIOD)
        previous = event["end"]


def recal_record(mid_search_code=None, bump=2e-3):
    _, events = recal.schedule()
    first, second = events
    codes = [(0.0, 11), (first["end"] + 5e-9, 13), (second["end"] + 5e-9, 9)]
    if mid_search_code is not None:
        codes.insert(1, ((first["start"] + first["end"]) / 2, mid_search_code))
    peak = (first["start"] + first["end"]) / 2
    out = [(0.0, 0.9), (peak - 0.2e-6, 0.9), (peak, 0.9 + bump), (peak + 0.2e-6, 0.9),
           (second["end"] + 1e-6, 0.9)]
    return record(second["end"] + recal.RECORD_AFTER, codes, out)


def test_recal_judges_codes_changes_and_excursion():
    codes, changes, excursion = recal.judge_record(recal_record(), VDD)
    assert {name: codes[name] for name in ("power_up", "minus", "plus")} == {"power_up": 11, "minus": 13, "plus": 9}
    assert changes == 0
    assert excursion == pytest.approx(2e-3, rel=1e-3)

    codes, _, excursion = recal.judge_record(recal_record(bump=-3e-3), VDD)
    assert excursion == pytest.approx(3e-3, rel=1e-3)


def test_recal_measures_out_dc_across_each_code_change():
    # out steps up 1 mV at the first code change, with a 3 mV spike, and down 2 mV at the second
    _, events = recal.schedule()
    first, second = events
    out = [(0.0, 0.9), (first["end"], 0.9), (first["end"] + 20e-9, 0.903), (first["end"] + 200e-9, 0.901),
           (second["end"], 0.901), (second["end"] + 200e-9, 0.899), (second["end"] + recal.RECORD_AFTER, 0.899)]
    data = record(second["end"] + recal.RECORD_AFTER, [(0.0, 11), (first["end"] + 5e-9, 13),
                                                      (second["end"] + 5e-9, 9)], out)
    codes, _, _ = recal.judge_record(data, VDD)
    assert codes["dc_after_minus"] - codes["dc_before_minus"] == pytest.approx(1e-3, abs=1e-6)
    assert codes["dc_after_plus"] - codes["dc_before_plus"] == pytest.approx(-2e-3, abs=1e-6)
    assert codes["end_excursion_minus"] == pytest.approx(3e-3, rel=1e-2)
    assert codes["end_excursion_plus"] == pytest.approx(2e-3, rel=1e-2)


def test_recal_raises_without_a_settled_window():
    _, events = recal.schedule()
    data = recal_record()
    short = data["time"] <= events[-1]["end"] + 0.6e-6
    with pytest.raises(MeasureError, match="settled window"):
        recal.judge_record({name: wave[short] for name, wave in data.items()}, VDD)


def test_recal_counts_a_code_that_moves_inside_the_search():
    codes, changes, _ = recal.judge_record(recal_record(mid_search_code=10), VDD)
    assert changes == 1  # 11 -> 10 flips bit 0 alone
    assert codes["minus"] == 13


def test_recal_raises_on_a_bit_between_the_rails_and_a_short_record():
    data = recal_record()
    data["v(code3)"] = np.full(data["time"].size, VDD / 2)
    with pytest.raises(MeasureError, match="between the rails"):
        recal.judge_record(data, VDD)
    data = recal_record()
    short = {name: wave[: wave.size // 2] for name, wave in data.items()}
    with pytest.raises(MeasureError):
        recal.judge_record(short, VDD)


def test_iref_wave_steps_down_then_up():
    _, events = recal.schedule()
    wave = recal.iref_wave(events)
    assert wave.startswith("pwl(0 10u ")
    assert wave.count("9u") == 2 and wave.count("11u") == 1


# POWER-DOWN

def power_down_record(wake=6e-6, offset=0.5e-3, code_after=12, rerun=True):
    times = power_down.schedule()
    rerun_done = times["rerun_done"] + 5e-9
    woke = times["second_fall"] + wake
    done = [(0.0, 0.0), (rerun_done, 0.0), (rerun_done + 1e-9, VDD), (times["second_rise"] + 5e-9, VDD),
            (times["second_rise"] + 6e-9, 0.0), (woke, 0.0), (woke + 1e-9, VDD), (times["stop"], VDD)]
    if not rerun:
        done = [(0.0, 0.0), (woke, 0.0), (woke + 1e-9, VDD), (times["stop"], VDD)]
    out = [(0.0, 0.9), (times["clamp_from"], 0.9), (times["clamp_from"] + 20e-9, VDD),
           (times["second_fall"], VDD), (woke - 0.5e-6, 0.9 + offset), (times["stop"], 0.9 + offset)]
    codes = [(0.0, 16), (rerun_done, 12), (woke, code_after)]
    return record(times["stop"], codes, out, {"v(done)": done}), times


def test_power_down_judges_a_clean_wake():
    data, times = power_down_record()
    results = power_down.judge_record(data, VDD)
    assert results["code"] == 12
    assert results["code_change"] == 0
    assert results["wake_us"] == pytest.approx(6.0, abs=0.01)
    assert results["wake_out_mv"] == pytest.approx(0.5, rel=1e-3)
    # out falls from vdd to 0.9 V + 0.5 mV in a straight line over wake - 0.5 us
    assert results["out_settled_us"] == pytest.approx(5.5 * (1 - 0.5e-3 / 0.8995), abs=0.01)
    assert results["rerun_done_us"] == pytest.approx((times["rerun_done"] - times["first_fall"]) * 1e6, abs=0.01)


def test_power_down_sees_a_late_settle_a_code_change_and_either_sign():
    results = power_down.judge_record(power_down_record(offset=-2e-3, code_after=11)[0], VDD)
    assert results["wake_out_mv"] == pytest.approx(2.0, rel=1e-3)
    assert "out_settled_us" not in results
    assert results["code_change"] == -1
    results = power_down.judge_record(power_down_record(wake=3e-6, code_after=13)[0], VDD)
    assert results["wake_us"] == pytest.approx(3.0, abs=0.01)
    assert results["code_change"] == 1


def test_power_down_raises_without_a_rerun_or_a_wake():
    with pytest.raises(MeasureError, match="rerun"):
        power_down.judge_record(power_down_record(rerun=False)[0], VDD)
    data, times = power_down_record()
    data["v(done)"] = np.where(data["time"] > times["second_rise"], 0.0, data["v(done)"])
    with pytest.raises(MeasureError, match="no rising"):
        power_down.judge_record(data, VDD)


def test_power_down_rail_is_vdd_unless_named():
    assert power_down.rail_level(None) == 1
    assert power_down.rail_level("0.0") == 0
    assert power_down.rail_level("1") == 1
    for text in ("0.5", "vss", ""):
        with pytest.raises(fb.BenchError):
            power_down.rail_level(text)
