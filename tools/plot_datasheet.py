#!/usr/bin/env python3
"""S-parameter and noise-figure curves of the datasheet, from the records of make datasheet_plots."""

import csv
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

CORNERS = {"tt": "-", "slow_cold": "--", "fast_hot": ":"}
BAND_HZ = (2.40e9, 2.48e9)


def read_record(path):
    with open(path, newline="") as handle:
        first = handle.readline().strip()
        if not first.startswith("# "):
            sys.exit(f"{path}: the first line must name the run")
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{path}: no rows")
    curves = {}
    for row in rows:
        curves.setdefault(row["corner"], []).append(row)
    missing = set(CORNERS) - set(curves)
    if missing:
        sys.exit(f"{path}: no rows for {', '.join(sorted(missing))}")
    return first[2:], curves


def column(rows, name, scale=1.0):
    return [float(row[name]) * scale for row in rows]


def legend_label(rows):
    row = rows[0]
    return f"{row['corner']} ({float(row['vdd_v']):g} V, {float(row['temp_c']):g} C)"


def save(figure, path, source, software="tools/plot_datasheet.py"):
    # A 64-colour palette keeps a 600 x 400 plot well under 60 kB. The run goes
    # into the PNG's text chunks, because a picture has no first line.
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=100, format="png")
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", software)
    info.add_text("Source", source)
    image.save(path, optimize=True, pnginfo=info)


def plot_sparams(path, out):
    source, curves = read_record(path)
    figure, axes = plt.subplots(figsize=(6, 4))
    colors = {"s21_db": "tab:blue", "s11_db": "tab:red", "s22_db": "tab:green"}
    for corner, style in CORNERS.items():
        rows = curves[corner]
        frequency = column(rows, "frequency_hz", 1e-9)
        for name, color in colors.items():
            axes.plot(frequency, column(rows, name), style, color=color, linewidth=1.2)
    axes.axvspan(BAND_HZ[0] * 1e-9, BAND_HZ[1] * 1e-9, color="0.9")
    axes.set_xlim(1, 4)
    axes.set_ylim(-20, 25)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.grid(True, color="0.85", linewidth=0.5)
    handles = [axes.plot([], [], "-", color=color)[0] for color in colors.values()]
    labels = ["S21", "S11", "S22"]
    handles += [axes.plot([], [], style, color="0.3")[0] for style in CORNERS.values()]
    labels += [legend_label(curves[corner]) for corner in CORNERS]
    axes.legend(handles, labels, fontsize=7, loc="upper left", ncol=2)
    axes.set_title("S-parameters, extracted core", fontsize=9)
    figure.tight_layout()
    save(figure, out / "sparams.png", source)


def plot_nf(path, out):
    source, curves = read_record(path)
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, style in CORNERS.items():
        rows = curves[corner]
        axes.plot(column(rows, "frequency_hz", 1e-9), column(rows, "nf_db"), style,
                  color="tab:blue", linewidth=1.2, label=legend_label(rows))
    axes.axvspan(BAND_HZ[0] * 1e-9, BAND_HZ[1] * 1e-9, color="0.9")
    axes.set_xlim(2.0, 2.9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("NF (dB, 290 K)")
    axes.grid(True, color="0.85", linewidth=0.5)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title("Noise figure, extracted core", fontsize=9)
    figure.tight_layout()
    save(figure, out / "nf.png", source)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_datasheet.py SPARAMS.csv NF.csv OUT_FOLDER")
    out = Path(sys.argv[3])
    plot_sparams(sys.argv[1], out)
    plot_nf(sys.argv[2], out)


if __name__ == "__main__":
    main()
