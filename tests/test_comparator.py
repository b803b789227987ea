import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))

import comparator_bench  # noqa: E402
import run  # noqa: E402

DIVIDER = """supply divider at the corner's vdd
.include header.spice
.param ratio=0.5
v1 a 0 {vdd}
r1 a b {1k*(1-ratio)/ratio}
r2 b 0 1k
.control
set num_threads=1
op
let half = v(b)
echo "half = $&half"
.endc
.end
"""

def test_measurement_self_test():
    comparator_bench.self_test()


def test_header_carries_the_corner():
    text = run.header("ss_cold", None)
    assert "parameters_fet_ss.spice" in text and "res_high__cap_high.spice" in text
    assert ".temp -40\n" in text and ".param vdd=1.7\n" in text
    assert "MC_MM_SWITCH=0" in text
    seeded = run.header("ff_cold", 7)
    assert "MC_MM_SWITCH=1" in seeded and ".option seed=7\n" in seeded
    assert ".param vdd=1.9\n" in seeded and "res_low__cap_low.spice" in seeded


def test_unknown_corner(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    with pytest.raises(run.RunError):
        run.run(deck, "nokit", folder=tmp_path / "out")


def test_run_prints_the_deck_figures(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    folder, lines = run.run(deck, "ss_cold", folder=tmp_path / "out")
    assert (folder / "header.spice").is_file()
    values = comparator_bench.figures(lines)
    assert values["half"] == pytest.approx(0.85, rel=1e-6)
    _, lines = run.run(deck, "ff_cold", settings=["ratio=0.25"], folder=tmp_path / "quarter")
    assert comparator_bench.figures(lines)["half"] == pytest.approx(0.475, rel=1e-6)


def test_run_failures(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    with pytest.raises(run.RunError, match="no line"):
        run.run(deck, "tt", settings=["absent=1"], folder=tmp_path / "a")
    with pytest.raises(run.RunError, match="wrote no"):
        run.run(deck, "tt", folder=tmp_path / "b", data="wave.dat")
    silent = tmp_path / "silent.sp"
    silent.write_text(DIVIDER.replace('echo "half = $&half"\n', ""))
    with pytest.raises(run.RunError, match="failed"):
        run.run(silent, "tt", folder=tmp_path / "c")
    broken = tmp_path / "broken.sp"
    broken.write_text(DIVIDER.replace("r2 b 0 1k", "r2 b 0 1k\nxmissing b 0 nothing"))
    with pytest.raises(run.RunError):
        run.run(broken, "tt", folder=tmp_path / "d")
