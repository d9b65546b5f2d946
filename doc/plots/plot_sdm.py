"""Writes doc/plots/sdm_tt.png from the sdm.dat of one sdm run."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import sdm_measure  # noqa: E402

PERIOD_US = sdm_measure.PERIOD_S * 1e6
START_US = sdm_measure.START_S * 1e6


def main(path, output, title):
    names, data = sdm_measure.read_wrdata(path)
    signal = sdm_measure.columns(names, data)
    time = data[:, 0] * 1e6

    clk = signal["clk"]
    low, high = clk.min(), clk.max()
    cycles = np.arange(0, 250)
    fall = START_US + (cycles + 0.5) * PERIOD_US
    output_fs = sdm_measure.bitstream(data[:, 0], signal, cycles, (low + high) / 2,
                                      (low + 0.25 * (high - low), low + 0.75 * (high - low)))

    figure, axes = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    axes[0].plot(time, signal["x1p"] - signal["x1n"], lw=0.6, label="x1")
    axes[0].plot(time, signal["x2p"] - signal["x2n"], lw=0.6, label="x2")
    axes[0].axhline(0.6, color="grey", lw=0.5, ls="--")
    axes[0].set_ylabel("differential (V)")
    axes[0].legend(loc="lower right", fontsize=8)
    axes[1].step(fall, output_fs, where="mid", lw=0.7)
    axes[1].axhline(0.5, color="grey", lw=0.5, ls="--")
    axes[1].set_ylabel("output (FS)")
    axes[1].set_xlabel("time (us)")
    for axis in axes:
        axis.axvspan(START_US + 10 * PERIOD_US, START_US + 30 * PERIOD_US, color="orange", alpha=0.15)
        axis.axvspan(START_US + 50 * PERIOD_US, START_US + 250 * PERIOD_US, color="green", alpha=0.08)
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "")
