#!/usr/bin/env python3
"""Plots the calibrated response at each corner of a signoff run: python3 doc/plot_response.py RUN_FOLDER."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def main():
    run = pathlib.Path(sys.argv[1])
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        data = measure.read_wrdata(run / "spec/calibration" / corner / "response.txt")
        freq, response = data["frequency"], data["response"]
        axis.semilogx(freq, 20 * np.log10(np.abs(response)), label=corner)
    ideal = 1 / np.sqrt(1 + (freq / 1e6) ** 4)
    axis.semilogx(freq, 20 * np.log10(ideal), "k--", linewidth=1, label="Butterworth, 1 MHz")
    axis.set_xlim(1e4, 1e7)
    axis.set_ylim(-40, 3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("Calibrated response, extracted core")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(pathlib.Path(__file__).with_name("response.png"))


if __name__ == "__main__":
    main()
