#!/usr/bin/env python3
# usage: model_trip_plot.py RECORDS TRANSISTORS OUTPUT CAPTION

import csv
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:purple"}
STYLES = {"1.60": "--", "1.80": "-", "1.98": ":"}


def read_rows(path, names):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        sys.exit(f"model_trip_plot: {path} holds no rows")
    for row in rows:
        for name in names:
            if row.get(name) in (None, ""):
                sys.exit(f"model_trip_plot: {path} has a row without {name}")
    return rows


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: model_trip_plot.py RECORDS TRANSISTORS OUTPUT CAPTION")
    records_path, transistors_path, output, caption = sys.argv[1:]
    records = read_rows(records_path, ["process", "vdd", "temp", "model_trip_ohm"])
    transistors = read_rows(transistors_path, ["process", "vdd", "temp", "transistor_trip_ohm"])

    figure, axes = plt.subplots(figsize=(7.5, 4.8), dpi=90)

    # model curves, one per process and supply
    for process in PROCESSES:
        for vdd, style in STYLES.items():
            points = sorted(
                (float(row["temp"]), float(row["model_trip_ohm"]))
                for row in records
                if row["process"] == process and abs(float(row["vdd"]) - float(vdd)) < 1e-6
            )
            if not points:
                sys.exit(f"model_trip_plot: no records at {process}, {vdd} V")
            temps, trips = zip(*points)
            label = f"model {process}" if vdd == "1.80" else None
            axes.plot(temps, trips, style, color=COLOURS[process], linewidth=1.2, label=label)

    # transistor trip search at the sign-off corners
    for row in transistors:
        process = row["process"]
        axes.plot(float(row["temp"]), float(row["transistor_trip_ohm"]), "o", markersize=7,
                  markerfacecolor="none", markeredgecolor=COLOURS.get(process, "grey"), markeredgewidth=1.5)
    axes.plot([], [], "o", markerfacecolor="none", markeredgecolor="grey", label="transistors, sign-off corner")
    for vdd, style in STYLES.items():
        axes.plot([], [], style, color="grey", label=f"{vdd} V")

    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("trip resistance, select device included (ohm)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(caption, 150)), fontsize=6.5)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(output)


if __name__ == "__main__":
    main()
