#!/usr/bin/env python3
"""Datasheet plots from a signoff run of the models configuration: python3 doc/plots.py RUN_FOLDER.
Writes response.png, precal.png, noise.png, sequence.png and modes.png beside this script, and
response_range1.png, precal_range1.png and noise_range1.png for the 0.5 MHz range."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
PRECAL_CODE = 16


# Run folders of range 1 carry this suffix.
RANGE1 = "_range_1"


def butterworth(axis, freq, cutoff_hz):
    ideal = 1 / np.sqrt(1 + (freq / cutoff_hz) ** 4)
    axis.semilogx(freq, 20 * np.log10(ideal), "k--", linewidth=1, label=f"Butterworth, {cutoff_hz / 1e6:g} MHz")


def finish(figure, axis, name, title):
    axis.set_title(title)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / name)
    plt.close(figure)


def gain_plot(run, name, title, path_of, cutoff_hz=1e6):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        data = measure.read_wrdata(path_of(run, corner))
        freq, response = data["frequency"], data["response"]
        axis.semilogx(freq, 20 * np.log10(np.abs(response)), label=corner)
    butterworth(axis, freq, cutoff_hz)
    axis.set_xlim(1e4, 1e7)
    axis.set_ylim(-40, 3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    finish(figure, axis, name, title)


def noise_plot(run, name, title, suffix=""):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for temp in (27, 85):
        data = measure.read_wrdata(run / "spec/noise" / f"tt{suffix}_temp_{temp}" / "density.txt")
        axis.loglog(data["frequency"], data["density"] * 1e9, label=f"tt, {temp} C")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    finish(figure, axis, name, title)


def sequence_plot(run):
    data = measure.read_wrdata(run / "spec/calibration/tt/sequence.txt")
    time = data["time"] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    upper.plot(time, data["ramp"], label="ramp")
    upper.plot(time, data["vthr_held"], label="vthr held on Cv")
    upper.set_ylabel("V")
    upper.grid(True, linewidth=0.3)
    upper.legend(fontsize=8)
    upper.set_title("Calibration at tt, extracted blocks")
    lower.plot(time, data["code_value"], drawstyle="steps-post")
    lower.set_ylabel("code")
    lower.set_xlabel("time (us)")
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "sequence.png")
    plt.close(figure)


def code_steps(data, vdd):
    """The code once a clock period, half a period after each rising edge, clear of the edges."""
    time = np.arange(0.25e-6, data["time"][-1], 0.25e-6)
    bits = [data[f"v(code{bit})"] for bit in range(5)]
    return time, [measure.code_at(data["time"], bits, at, vdd) for at in time]


def modes_plot(run):
    recal = measure.read_wrdata(run / "spec/recal/tt/recal.txt")
    wake = measure.read_wrdata(run / "spec/power_down/tt/power_down.txt")
    figure, axes = plt.subplots(2, 2, figsize=(7.5, 4.4), dpi=100, sharex="col")
    for column, (data, title) in enumerate(((recal, "Recals after iref steps, tt"),
                                            (wake, "pd in the search, then pd and wake, tt"))):
        axes[0, column].plot(data["time"] * 1e6, data["v(out)"], linewidth=0.8)
        axes[0, column].set_title(title, fontsize=9)
        time, codes = code_steps(data, 1.8)
        axes[1, column].plot(time * 1e6, codes, drawstyle="steps-post")
        axes[1, column].set_xlabel("time (us)")
        for axis in axes[:, column]:
            axis.grid(True, linewidth=0.3)
    axes[0, 0].set_ylabel("out (V)")
    axes[1, 0].set_ylabel("code")
    figure.tight_layout()
    figure.savefig(HERE / "modes.png")
    plt.close(figure)


def main():
    run = pathlib.Path(sys.argv[1])
    gain_plot(run, "response.png", "Calibrated response, extracted blocks",
              lambda run, corner: run / "spec/calibration" / corner / "response.txt")
    gain_plot(run, "precal.png", f"Response before calibration (code {PRECAL_CODE}), extracted blocks",
              lambda run, corner: run / "spec/model" / corner / f"response_code{PRECAL_CODE}.txt")
    noise_plot(run, "noise.png", "Output noise density, extracted blocks, code frozen")
    sequence_plot(run)
    modes_plot(run)

    gain_plot(run, "response_range1.png", "Calibrated response at range 1, extracted blocks",
              lambda run, corner: run / "spec/calibration" / f"{corner}{RANGE1}" / "response.txt", 0.5e6)
    gain_plot(run, "precal_range1.png", f"Response at range 1 before calibration (code {PRECAL_CODE})",
              lambda run, corner: run / "spec/model" / f"{corner}{RANGE1}" / f"response_code{PRECAL_CODE}.txt",
              0.5e6)
    noise_plot(run, "noise_range1.png", "Output noise density at range 1, extracted blocks, code frozen",
               RANGE1)


if __name__ == "__main__":
    main()
