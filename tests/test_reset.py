import pytest

import reset

POWERUP = ("sample powerup code xxxxx trial xxxxx half x sleep x autozero x reset x integrate x strobe x "
           "busy x done x")
ASSERTED = ("sample asserted code 10000 trial 10000 half 0 sleep 0 autozero 0 reset 1 integrate 0 strobe 0 "
            "busy 0 done 0")
ASLEEP = ("sample asleep code 10000 trial 10000 half 0 sleep 1 autozero 0 reset 1 integrate 0 strobe 0 "
          "busy 0 done 0")
RELEASED = ("sample released code 01000 trial 01000 half 1 sleep 0 autozero 0 reset 0 integrate 1 strobe 0 "
            "busy 1 done 0")


def output(*lines):
    return "\n".join(lines) + "\nbench.sv:52: $finish called at 6685000 (1ps)\n"


# SAMPLES

def test_known_count_in_every_sample():
    text = output(POWERUP,
                  ASSERTED.replace("code 10000", "code 1x00z").replace("strobe 0", "strobe z"),
                  ASLEEP.replace("trial 10000", "trial 1000x").replace("busy 0", "busy x").replace("half 0", "half z"),
                  RELEASED.replace("autozero 0", "autozero x").replace("done 0", "done Z").replace("half 1", "half X"))
    assert reset.unknown_outputs(text) == 9


def test_clean_samples_count_zero():
    assert reset.unknown_outputs(output(POWERUP, ASSERTED, ASLEEP, RELEASED)) == 0


def test_powerup_unknowns_are_not_counted():
    assert reset.unknown_outputs(output(RELEASED, ASLEEP, POWERUP, ASSERTED)) == 0


def test_sleep_found_after_half():
    # sleep's position comes from the list of outputs, so half before it must not be read as sleep
    line = ASLEEP.replace("half 0 sleep 1", "half 1 sleep 0")
    with pytest.raises(reset.ResetError, match="sleep"):
        reset.unknown_outputs(output(POWERUP, ASSERTED, line, RELEASED))


def test_unknown_sleep_in_pd_counts():
    assert reset.unknown_outputs(output(POWERUP, ASSERTED, ASLEEP.replace("sleep 1", "sleep x"), RELEASED)) == 1


def test_sleep_low_in_pd_fails():
    with pytest.raises(reset.ResetError, match="sleep"):
        reset.unknown_outputs(output(POWERUP, ASSERTED, ASLEEP.replace("sleep 1", "sleep 0"), RELEASED))


@pytest.mark.parametrize("lines", [(POWERUP, ASSERTED, ASLEEP), (POWERUP, ASSERTED, RELEASED),
                                   (POWERUP, ASLEEP, RELEASED), (ASSERTED, ASLEEP, RELEASED), ()])
def test_missing_sample_fails(lines):
    with pytest.raises(reset.ResetError):
        reset.unknown_outputs(output(*lines))


@pytest.mark.parametrize("line", [
    RELEASED.replace("code 01000", "code 0100"),
    RELEASED.replace("trial 01000", "trial 010000"),
    RELEASED.replace("autozero 0", "autozero 2"),
    RELEASED.replace(" done 0", ""),
    RELEASED.replace(" busy 1", ""),
    RELEASED.replace(" half 1", ""),
    RELEASED.replace("half 1 sleep 0", "sleep 0 half 1"),
    RELEASED.replace("sleep 0 autozero 0", "autozero 0 sleep 0"),
    RELEASED.replace("released", "later"),
    "sample released",
])
def test_garbled_line_fails(line):
    with pytest.raises(reset.ResetError):
        reset.unknown_outputs(output(POWERUP, ASSERTED, ASLEEP, line))


def test_repeated_sample_fails():
    with pytest.raises(reset.ResetError):
        reset.unknown_outputs(output(POWERUP, ASSERTED, ASLEEP, RELEASED, ASSERTED))


def test_known_powerup_fails():
    with pytest.raises(reset.ResetError):
        reset.unknown_outputs(output(ASSERTED.replace("asserted", "powerup"), ASSERTED, ASLEEP, RELEASED))


# ICARUS

def test_rtl_clears_every_output(tmp_path):
    assert reset.unknown_outputs(reset.simulate(tmp_path)) == 0


@pytest.mark.parametrize("line", ["      strobe        <= 1'b0;\n", "      half  <= 1'b0;\n"])
def test_output_left_out_of_reset_counts(tmp_path, line):
    rtl, bench = reset.SOURCES
    text = rtl.read_text()
    assert text.count(line) == 1
    copy = tmp_path / "calibration.sv"
    copy.write_text(text.replace(line, ""))
    assert reset.unknown_outputs(reset.simulate(tmp_path, [copy, bench])) == 2


def test_sleep_waiting_for_the_clock_fails(tmp_path):
    rtl, bench = reset.SOURCES
    text = rtl.read_text()
    sensitivity = "always_ff @(posedge clk or posedge pd or negedge rst_n)"
    assert text.count(sensitivity) == 1
    copy = tmp_path / "calibration.sv"
    copy.write_text(text.replace(sensitivity, "always_ff @(posedge clk or negedge rst_n)"))
    with pytest.raises(reset.ResetError, match="sleep"):
        reset.unknown_outputs(reset.simulate(tmp_path, [copy, bench]))


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(reset.ResetError):
        reset.simulate(tmp_path)


def test_build_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module calibration (input logic clk; endmodule\n")
    with pytest.raises(reset.ResetError):
        reset.simulate(tmp_path, [broken, reset.SOURCES[1]])
