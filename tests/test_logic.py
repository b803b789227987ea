import re
import shutil
import subprocess

import pytest

import logic
import modelsim
from model_cases import ideal_parameters

CASES = 158


def ramp(code):
    return 0.314 * (11.5 + code) / 28


def parameters(offset=0.0):
    """An ideal model whose ramp reaches 314 mV at code 16.5, so code 16 is the search's end."""
    return ideal_parameters(ramp, offset=offset)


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


def run_bench(logic_bench, text, name):
    folder, executable = logic_bench
    path = folder / f"{name}.txt"
    path.write_text(text)
    return modelsim.run(executable, [f"+parameters={path}"], folder, name)


def nominal_line(text):
    return next(line for line in text.splitlines() if re.match(r"case \d+ \(factor 1\.0000\):", line))


def test_bench_passes_with_offset(logic_bench):
    # 10 mV of offset moves the end from code 16 to 15; the wrong sign would give 17
    text = run_bench(logic_bench, parameters(offset=-0.010), "offset")
    assert logic.counts(text) == (CASES, 0)
    assert nominal_line(text).startswith("case 36 (factor 1.0000): code 15, expected 15 to 15")
    assert "note:" not in text


def test_bench_accepts_either_code_at_a_tie(logic_bench):
    text = run_bench(logic_bench, parameters(offset=ramp(16) - 0.314), "tie")
    assert logic.counts(text) == (CASES, 0)
    assert "expected 15 to 16" in nominal_line(text)
    assert "note: case 36 (factor 1.0000): a ramp lies within 0.05 mV" in text


def test_bench_catches_code_following_trial_in_a_recal(tmp_path):
    # the planted fault, applied to a copy of the RTL
    patch = logic.ROOT / "tests/faults/recal_code_follows_trial.patch"
    (tmp_path / "rtl").mkdir()
    shutil.copy(modelsim.RTL[0], tmp_path / "rtl/calibration.sv")
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=tmp_path, check=True)
    executable = modelsim.build([tmp_path / "rtl/calibration.sv", *modelsim.MODEL[1:], logic.BENCH], "bench",
                                tmp_path)
    (tmp_path / "p.txt").write_text(parameters())
    text = modelsim.run(executable, ["+parameters=p.txt"], tmp_path, "fault")
    cases, failures = logic.counts(text)
    assert cases == CASES and failures > 0
    assert re.search(r"^FAIL case \d+ \(recal from code 15 to 16, .*\): code is 16 at edge 77, expected 15",
                     text, re.M)


def test_bench_fails_on_garbled_parameters(logic_bench):
    with pytest.raises(modelsim.SimulationError):
        run_bench(logic_bench, parameters().replace("cr ", "cr ten "), "garbled")


# COMMAND

def test_main_refuses_missing_parameters(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("LOGIC_PARAMETERS", str(tmp_path / "none.txt"))
    with pytest.raises(logic.LogicError):
        logic.main()


def test_main_fails_on_build_error(tmp_path, monkeypatch):
    broken = tmp_path / "bench.sv"
    broken.write_text("module bench; initial begin $display(\"x\") end endmodule\n")
    (tmp_path / "p.txt").write_text(parameters())
    monkeypatch.setattr(logic, "BENCH", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("LOGIC_PARAMETERS", str(tmp_path / "p.txt"))
    with pytest.raises(modelsim.SimulationError):
        logic.main()
