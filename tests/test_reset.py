import pytest

import reset

POWERUP = "sample powerup code xxxxx autozero x reset x integrate x strobe x done x"
ASSERTED = "sample asserted code 10000 autozero 0 reset 1 integrate 0 strobe 0 done 0"
RELEASED = "sample released code 01000 autozero 0 reset 0 integrate 1 strobe 0 done 0"


def output(*lines):
    return "\n".join(lines) + "\nbench.sv:52: $finish called at 6685000 (1ps)\n"


# SAMPLES

def test_known_count_in_both_samples():
    text = output(POWERUP,
                  "sample asserted code 1x00z autozero 0 reset 1 integrate 0 strobe z done 0",
                  "sample released code 01000 autozero x reset 0 integrate 1 strobe 0 done Z")
    assert reset.unknown_outputs(text) == 5


def test_clean_samples_count_zero():
    assert reset.unknown_outputs(output(POWERUP, ASSERTED, RELEASED)) == 0


def test_powerup_unknowns_are_not_counted():
    assert reset.unknown_outputs(output(RELEASED, POWERUP, ASSERTED)) == 0


@pytest.mark.parametrize("lines", [(POWERUP, ASSERTED), (POWERUP, RELEASED), (ASSERTED, RELEASED), ()])
def test_missing_sample_fails(lines):
    with pytest.raises(reset.ResetError):
        reset.unknown_outputs(output(*lines))


@pytest.mark.parametrize("line", [
    "sample released code 0100 autozero 0 reset 0 integrate 1 strobe 0 done 0",
    "sample released code 01000 autozero 2 reset 0 integrate 1 strobe 0 done 0",
    "sample released code 01000 autozero 0 reset 0 integrate 1 strobe 0",
    "sample released code 01000 reset 0 autozero 0 integrate 1 strobe 0 done 0",
    "sample later code 01000 autozero 0 reset 0 integrate 1 strobe 0 done 0",
    "sample released",
])
def test_garbled_line_fails(line):
    with pytest.raises(reset.ResetError):
        reset.unknown_outputs(output(POWERUP, ASSERTED, line))


def test_repeated_sample_fails():
    with pytest.raises(reset.ResetError):
        reset.unknown_outputs(output(POWERUP, ASSERTED, RELEASED, ASSERTED))


def test_known_powerup_fails():
    with pytest.raises(reset.ResetError):
        reset.unknown_outputs(output(ASSERTED.replace("asserted", "powerup"), ASSERTED, RELEASED))


# ICARUS

def test_rtl_clears_every_output(tmp_path):
    assert reset.unknown_outputs(reset.simulate(tmp_path)) == 0


def test_output_left_out_of_reset_counts(tmp_path):
    rtl, bench = reset.SOURCES
    text = rtl.read_text()
    assert text.count("      strobe    <= 1'b0;\n") == 1
    copy = tmp_path / "calibration.sv"
    copy.write_text(text.replace("      strobe    <= 1'b0;\n", ""))
    assert reset.unknown_outputs(reset.simulate(tmp_path, [copy, bench])) == 1


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(reset.ResetError):
        reset.simulate(tmp_path)


def test_build_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module calibration (input logic clk; endmodule\n")
    with pytest.raises(reset.ResetError):
        reset.simulate(tmp_path, [broken, reset.SOURCES[1]])
