#!/usr/bin/env python3
"""Wake-up timing diagram of the datasheet, from the settle.dat of one wakeup bench run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from plot_datasheet import save  # noqa: E402

FREQUENCY_HZ = 2.44e9
WINDOW_S = 25e-9
PIN_DBM = -40.0
RLOAD_OHM = 50.0
EDGE_S = 3e-6


def read_settle(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle)
    needed = ["time", "vout", "ile", "enable_v", "vccs_v"]
    missing = [name for name in needed if name not in names]
    if missing:
        sys.exit(f"{path}: no column {', '.join(missing)}")
    if rows.ndim != 2 or len(rows) < 100:
        sys.exit(f"{path}: too few rows")
    return {name: rows[:, names.index(name)] for name in needed}


# Tone gain and mean Ic1 in whole windows from the enable edge, as settle.tcl reads them
def windows(time, vout, current):
    starts = np.arange(EDGE_S, time[-1] - WINDOW_S, WINDOW_S)
    gains = []
    means = []
    for start in starts:
        grid = start + (np.arange(2048) + 0.5) * WINDOW_S / 2048
        samples = np.interp(grid, time, vout)
        amplitude = 2 * abs(np.mean(samples * np.exp(-2j * np.pi * FREQUENCY_HZ * grid)))
        pout = 10 * np.log10(amplitude ** 2 / (2 * RLOAD_OHM) / 1e-3)
        gains.append(pout - PIN_DBM)
        means.append(np.mean(np.interp(grid, time, current)))
    return starts + WINDOW_S, np.array(gains), np.array(means)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_wakeup.py SETTLE.dat RUN_DESCRIPTION OUT.png")
    data = read_settle(sys.argv[1])
    time_us = (data["time"] - EDGE_S) * 1e6
    shown = time_us >= -0.1

    figure, axes = plt.subplots(3, 1, figsize=(6, 5), sharex=True)
    axes[0].plot(time_us[shown], data["enable_v"][shown], color="tab:gray", label="enable")
    axes[0].plot(time_us[shown], data["vccs_v"][shown], color="tab:blue", label="vccs")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, loc="center right")
    ends, gains, means = windows(data["time"], data["vout"], data["ile"])
    axes[1].step((ends - EDGE_S) * 1e6, 1e3 * means, where="pre", color="tab:red")
    axes[1].set_ylabel("Ic1 (mA)")
    axes[2].step((ends - EDGE_S) * 1e6, gains, where="pre", color="tab:green")
    axes[2].set_ylabel("tone gain (dB)")
    axes[2].set_xlabel("time from enable rising (us)")
    for row in axes:
        row.grid(True, color="0.85", linewidth=0.5)
    axes[0].set_title("Wake-up with a -40 dBm tone at 2.44 GHz", fontsize=9)
    figure.tight_layout()
    save(figure, Path(sys.argv[3]), sys.argv[2], "tools/plot_wakeup.py")


if __name__ == "__main__":
    main()
