import re
import shutil
import subprocess

import pytest

import logic
import modelsim
from model_cases import INTEGRATE_HALF, ideal_parameters

CASES = 249


def ramp(code):
    return 0.314 * (11.5 + code) / 28


def ramp_half(code):
    return 0.314 * (7.5 + code) / 28


def parameters(offset=0.0):
    """An ideal model whose ramp reaches 314 mV at code 16.5, so code 16 is the search's end."""
    return ideal_parameters(ramp, offset=offset)


def parameters_half(integrate=INTEGRATE_HALF):
    """The same at half, with half the gm, and a ramp after sixteen clocks that reaches 314 mV
    at code 20.5, so code 20 is the search's end."""
    return ideal_parameters(ramp_half, gm=62.83e-6 / 2, integrate=integrate)


def output(cases=CASES, failures=0, listed=None):
    lines = ["ramp 128.964 mV at code 0 to 476.607 mV at code 31, threshold 314.000 mV, offset 0.000 mV"]
    lines += [f"FAIL case {n} (factor 1.0000): done rose on edge 67, expected 68"
              for n in range(failures if listed is None else listed)]
    lines += [f"cases = {cases}", f"failures = {failures}", "- Verilator: $finish at 1ms"]
    return "\n".join(lines) + "\n"


# COUNTS

def test_counts_known():
    assert logic.counts(output(failures=0)) == (CASES, 0)
    assert logic.counts(output(cases=7, failures=3)) == (7, 3)


def test_counts_in_either_order():
    text = "failures = 2\nFAIL a: x\nFAIL b: y\ncases = 9\n"
    assert logic.counts(text) == (9, 2)


@pytest.mark.parametrize("text", [
    output().replace(f"cases = {CASES}\n", ""),
    output().replace("failures = 0\n", ""),
    "",
])
def test_counts_refuse_missing(text):
    with pytest.raises(logic.LogicError):
        logic.counts(text)


@pytest.mark.parametrize("line", ["failures = two", "failures = -1", "failures = 2.5", "failures =",
                                  "failures = 0 1", "cases = 5x"])
def test_counts_refuse_garbled(line):
    name = line.split()[0]
    text = re.sub(rf"^{name} = .*$", line, output(), flags=re.M)
    with pytest.raises(logic.LogicError):
        logic.counts(text)


def test_counts_refuse_repeated():
    with pytest.raises(logic.LogicError):
        logic.counts(output() + "failures = 0\n")


def test_counts_refuse_unlisted_failures():
    with pytest.raises(logic.LogicError):
        logic.counts(output(failures=2, listed=1))
    with pytest.raises(logic.LogicError):
        logic.counts(output(failures=0, listed=1))


def test_counts_refuse_no_case():
    with pytest.raises(logic.LogicError):
        logic.counts(output(cases=0))


# BENCH

@pytest.fixture(scope="module")
def logic_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    return folder, modelsim.build([*modelsim.MODEL, logic.BENCH], "bench", folder)


def run_bench(logic_bench, text, name, text_half=None):
    folder, executable = logic_bench
    path = folder / f"{name}.txt"
    path.write_text(text)
    path_half = folder / f"{name}_half.txt"
    path_half.write_text(parameters_half() if text_half is None else text_half)
    return modelsim.run(executable, [f"+parameters={path}", f"+parameters_half={path_half}"], folder, name)


def nominal_line(text, prefix=""):
    return next(line for line in text.splitlines()
                if re.match(rf"case \d+ \({prefix}factor 1\.0000\):", line))


def test_bench_passes_with_offset(logic_bench):
    # 10 mV of offset moves the end from code 16 to 15; the wrong sign would give 17
    text = run_bench(logic_bench, parameters(offset=-0.010), "offset")
    assert logic.counts(text) == (CASES, 0)
    assert nominal_line(text).startswith("case 36 (factor 1.0000): code 15, expected 15 to 15")
    assert "note:" not in text


def test_bench_searches_range_one_on_its_own_tables(logic_bench):
    # code 20 at range 1 only if the bench reads the half tables over sixteen clocks; over
    # eight the ramp would stay below the threshold and the search would end on 31
    text = run_bench(logic_bench, parameters(), "half")
    assert logic.counts(text) == (CASES, 0)
    assert nominal_line(text).endswith("code 16, expected 16 to 16, done at edge 68")
    assert nominal_line(text, "range 1, ").endswith("code 20, expected 20 to 20, done at edge 123")


def test_bench_catches_half_tables_for_the_wrong_window(logic_bench):
    # half tables whose ramp reaches ramp_half after eight clocks reach twice it after sixteen,
    # which crosses 314 mV at code 6.5
    text = run_bench(logic_bench, parameters(), "window", parameters_half(integrate=2e-6))
    assert logic.counts(text) == (CASES, 0)
    assert nominal_line(text, "range 1, ").endswith("code 6, expected 6 to 6, done at edge 123")


def test_bench_accepts_either_code_at_a_tie(logic_bench):
    text = run_bench(logic_bench, parameters(offset=ramp(16) - 0.314), "tie")
    assert logic.counts(text) == (CASES, 0)
    assert "expected 15 to 16" in nominal_line(text)
    assert "note: case 36 (factor 1.0000): a ramp lies within 0.05 mV" in text


def bench_with_fault(folder, fault):
    """The logic bench's output on a copy of the RTL with the planted fault's patch applied."""
    patch = logic.ROOT / "tests/faults" / f"{fault}.patch"
    (folder / "rtl").mkdir()
    shutil.copy(modelsim.RTL[0], folder / "rtl/calibration.sv")
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=folder, check=True)
    executable = modelsim.build([folder / "rtl/calibration.sv", *modelsim.MODEL[1:], logic.BENCH], "bench",
                                folder)
    (folder / "p.txt").write_text(parameters())
    (folder / "h.txt").write_text(parameters_half())
    return modelsim.run(executable, ["+parameters=p.txt", "+parameters_half=h.txt"], folder, "fault")


def test_bench_catches_code_following_trial_in_a_recal(tmp_path):
    text = bench_with_fault(tmp_path, "recal_code_follows_trial")
    cases, failures = logic.counts(text)
    assert cases == CASES and failures > 0
    assert re.search(r"^FAIL case \d+ \(recal from code 15 to 16, .*\): code is 16 at edge 77, expected 15",
                     text, re.M)
    assert re.search(r"^FAIL case \d+ \(range 0 to 1 after edge 30 of a recal\): code is 16 at edge 77, "
                     r"expected 9", text, re.M)


def test_bench_catches_integrate_seven_clocks_at_both_ranges(tmp_path):
    text = bench_with_fault(tmp_path, "integrate_seven_clocks")
    cases, failures = logic.counts(text)
    assert cases == CASES and failures > 0
    assert re.search(r"^FAIL case \d+ \(factor 1\.0000\): bit 4: integrate high from edge 8 for 7 clocks", text,
                     re.M)
    assert re.search(r"^FAIL case \d+ \(range 1, factor 1\.0000\): bit 4: integrate high from edge 11 for 15 "
                     r"clocks", text, re.M)


def test_bench_fails_on_garbled_parameters(logic_bench):
    with pytest.raises(modelsim.SimulationError):
        run_bench(logic_bench, parameters().replace("cr ", "cr ten "), "garbled")
    with pytest.raises(modelsim.SimulationError):
        run_bench(logic_bench, parameters(), "garbled_half", parameters_half().replace("gmr 3 ", "gmr 3 x"))


def test_bench_fails_without_half_parameters(logic_bench):
    folder, executable = logic_bench
    (folder / "alone.txt").write_text(parameters())
    with pytest.raises(modelsim.SimulationError):
        modelsim.run(executable, [f"+parameters={folder / 'alone.txt'}"], folder, "alone")


# COMMAND

def test_main_refuses_missing_parameters(tmp_path, monkeypatch):
    (tmp_path / "p.txt").write_text(parameters())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("LOGIC_PARAMETERS", str(tmp_path / "none.txt"))
    monkeypatch.setenv("LOGIC_PARAMETERS_HALF", str(tmp_path / "p.txt"))
    with pytest.raises(logic.LogicError, match="none.txt"):
        logic.main()


def test_main_refuses_missing_half_parameters(tmp_path, monkeypatch):
    (tmp_path / "p.txt").write_text(parameters())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("LOGIC_PARAMETERS", str(tmp_path / "p.txt"))
    monkeypatch.setenv("LOGIC_PARAMETERS_HALF", str(tmp_path / "none.txt"))
    with pytest.raises(logic.LogicError, match="none.txt"):
        logic.main()


def test_main_fails_on_build_error(tmp_path, monkeypatch):
    broken = tmp_path / "bench.sv"
    broken.write_text("module bench; initial begin $display(\"x\") end endmodule\n")
    (tmp_path / "p.txt").write_text(parameters())
    (tmp_path / "h.txt").write_text(parameters_half())
    monkeypatch.setattr(logic, "BENCH", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("LOGIC_PARAMETERS", str(tmp_path / "p.txt"))
    monkeypatch.setenv("LOGIC_PARAMETERS_HALF", str(tmp_path / "h.txt"))
    with pytest.raises(modelsim.SimulationError):
        logic.main()
