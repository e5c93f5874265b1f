#!/usr/bin/env python3
"""Datasheet plots of the model records: IIP3 against tone power, Cex and VCB."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_record(path):
    """Rows of a record CSV as dicts, with its provenance line."""
    if not path.is_file():
        sys.exit(f"plot_model_records: no record {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        sys.exit(f"plot_model_records: {path} has no provenance line")
    rows = list(csv.DictReader(lines[1:]))
    if not rows:
        sys.exit(f"plot_model_records: {path} has no rows")
    return lines[0], rows


def number(row, name):
    value = row.get(name, "")
    return float(value) if value not in ("", None) else None


def figure():
    fig, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.grid(True, linewidth=0.4, alpha=0.6)
    return fig, axis


def save(fig, path, provenance):
    fig.tight_layout()
    fig.savefig(path, metadata={"Description": provenance.lstrip("# ")})
    plt.close(fig)
    print(f"wrote {path}")


def plot_power(records, out):
    provenance, rows = read_record(records / "model_power.csv")
    good = [row for row in rows if row["status"] == "ok"]
    if len(good) < 3:
        sys.exit("plot_model_records: fewer than three good points in model_power.csv")
    pin = [number(row, "pin_dbm") for row in good]
    output = [number(row, "pin_dbm") + number(row, "gain_db") for row in good]
    fig, axis = figure()
    axis.plot(pin, output, "o-", label="tone at the output")
    axis.plot(pin, [number(row, "im3_low_dbm") for row in good], "s-", label="IM3 below the tones")
    axis.plot(pin, [number(row, "im3_high_dbm") for row in good], "^-", label="IM3 above the tones")
    axis.set_xlabel("power per tone (dBm)")
    axis.set_ylabel("output power (dBm)")
    twin = axis.twinx()
    twin.plot(pin, [number(row, "iip3_dbm") for row in good], "k--", label="IIP3 (right)")
    twin.set_ylabel("IIP3 (dBm)")
    twin.set_ylim(-5, 10)
    lines = axis.get_legend_handles_labels()
    extra = twin.get_legend_handles_labels()
    axis.legend(lines[0] + extra[0], lines[1] + extra[1], loc="lower right", fontsize=8)
    axis.set_title("Model, tt, 27 C (make model_power)", fontsize=9)
    save(fig, out / "iip3_power.png", provenance)


def plot_ct(records, out):
    provenance, rows = read_record(records / "model_ct.csv")
    good = [row for row in rows if row["status"] == "ok"]
    if len(good) < 3:
        sys.exit("plot_model_records: fewer than three good points in model_ct.csv")
    cex = [1e12 * float(row["point"]) for row in good]
    fig, axis = figure()
    axis.plot(cex, [number(row, "iip3_dbm") for row in good], "o-", label="IIP3")
    axis.set_xlabel("Cex, b1 to e1 (pF)")
    axis.set_ylabel("IIP3 (dBm)")
    twin = axis.twinx()
    twin.plot(cex, [number(row, "gain_db") for row in good], "s--", color="tab:red", label="tone gain (right)")
    twin.set_ylabel("gain (dB)")
    lines = axis.get_legend_handles_labels()
    extra = twin.get_legend_handles_labels()
    axis.legend(lines[0] + extra[0], lines[1] + extra[1], loc="center right", fontsize=8)
    axis.set_title("Model, tt, 27 C (make model_ct)", fontsize=9)
    save(fig, out / "iip3_ct.png", provenance)


def broken(rows, temp, variant):
    """VCB and IIP3 of one curve, with a gap wherever a point failed."""
    points = sorted((float(row["point"]), number(row, "iip3_dbm") if row["status"] == "ok"
                     else float("nan")) for row in rows
                    if row["temp_c"] == temp and row["variant"] == variant)
    if not points:
        sys.exit(f"plot_model_records: no {variant} points at {temp} C")
    return zip(*points)


# Rows of the specification that a transistor point must meet to describe the
# amplifier: Ic1 within 10% of 3.4 mA and a tone gain of at least 11 dB.
# Points outside them are a collapsed or runaway bias and are left out.
IC1_MA = (3.06, 3.74)
GAIN_DB = 11.0


def biased(row):
    ic1, gain = number(row, "ic1_ma"), number(row, "gain_db")
    return (row["status"] == "ok" and ic1 is not None and gain is not None
            and IC1_MA[0] <= ic1 <= IC1_MA[1] and gain >= GAIN_DB)


def plot_vcb(records, out):
    """Transistors and the model on the schematic, and the model's terms on the extracted core."""
    transistor_provenance, transistors = read_record(records / "vcb_sweep.csv")
    schematic_provenance, schematic = read_record(records / "model_vcb_schematic.csv")
    terms_provenance, terms = read_record(records / "model_vcb.csv")
    colours = {"0": "tab:blue", "27": "tab:green", "70": "tab:red"}
    fig, (left, right) = plt.subplots(1, 2, figsize=(9, 4), dpi=100, sharey=True)
    for axis in (left, right):
        axis.grid(True, linewidth=0.4, alpha=0.6)
        axis.set_xlabel("VCB of Q1 (V)")
    for temp, colour in colours.items():
        points = [(number(row, "vcb_v"), number(row, "iip3_dbm")) for row in transistors
                  if row["temp_c"] == temp and biased(row)]
        if not points:
            sys.exit(f"plot_model_records: no good transistor point at {temp} C in vcb_sweep.csv")
        left.plot(*zip(*sorted(points)), "o", color=colour, markersize=4,
                  label=f"transistors, {temp} C")
        left.plot(*broken(schematic, temp, "all"), "-", color=colour, label=f"model, {temp} C")
        for variant, style in (("all", "-"), ("no_avalanche", "--"), ("no_cbc", ":"),
                               ("exponential_only", "-.")):
            label = variant.replace("_", " ") if temp == "27" else None
            right.plot(*broken(terms, temp, variant), style, color=colour, label=label)
    for axis in (left, right):
        axis.axvspan(0.15, 0.45, color="0.9", zorder=0)
    left.set_ylabel("IIP3 (dBm)")
    left.set_ylim(-4, 6)
    left.set_title("schematic: transistors and model", fontsize=9)
    right.set_title("extracted, model terms (27 C labelled)", fontsize=9)
    left.legend(fontsize=7, loc="lower left")
    right.legend(fontsize=7, loc="lower left")
    save(fig, out / "iip3_vcb.png",
         " | ".join([transistor_provenance, schematic_provenance, terms_provenance]))


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_model_records.py RECORDS_DIR OUT_DIR")
    records, out = Path(sys.argv[1]), Path(sys.argv[2])
    plot_power(records, out)
    plot_ct(records, out)
    plot_vcb(records, out)


if __name__ == "__main__":
    main()
