#!/usr/bin/env python3
"""Datasheet plots from the recorded sweeps."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def rows(path):
    with open(path) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def sensitivity():
    # take the core's netlist and the swept amplitudes from the sweep's header
    path = "doc/data/sensitivity_tt.csv"
    with open(path) as handle:
        header = [line.split()[1:] for line in handle if line.startswith("# ")]
    netlists = [words[1] for words in header if words[0] == "core45"]
    amplitudes = [float(a) for words in header if words[0] == "amplitudes" for a in words[1:-1]]
    if len(netlists) != 1 or not amplitudes:
        sys.exit(f"plots: {path} lacks its core45 or amplitudes header line")

    # draw the least input, and name the frequency where no amplitude divides
    data = rows(path)
    passing = [row for row in data if row["least_vpp"]]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.semilogy([float(row["frequency_ghz"]) for row in passing],
                  [float(row["least_vpp"]) for row in passing], "o-")
    for row in data:
        if not row["least_vpp"]:
            axes.annotate(f"none up to {amplitudes[-1]:g} Vpp at {row['frequency_ghz']} GHz",
                          xy=(0.98, 0.04), xycoords="axes fraction", ha="right", fontsize=7)
    axes.set_yticks(amplitudes)
    axes.yaxis.set_major_formatter(plt.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(plt.NullFormatter())
    axes.set_ylim(amplitudes[0] * 0.9, amplitudes[-1] * 1.1)
    axes.set_xlabel("Input frequency (GHz)")
    axes.set_ylabel("Least input (Vpp differential)")
    axes.set_title(f"Sensitivity, tt, calibrated bias, input buffer and {netlists[0]} core", fontsize=9)
    axes.grid(True, which="major", alpha=0.3)
    figure.tight_layout()
    figure.savefig("doc/sensitivity.png")


PROCESS_LABELS = {"tt": "tt 1.8 V", "ss_hot": "ss 1.62 V", "ff_cold": "ff 1.98 V"}


def swing_temperature():
    data = rows("doc/data/swing_temperature.csv")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in dict.fromkeys(row["corner"] for row in data):
        points = [row for row in data if row["corner"] == corner]
        temperatures = [float(row["temp_c"]) for row in points]
        label = PROCESS_LABELS.get(corner, corner)
        axes.plot(temperatures, [float(row["min_mv"]) for row in points], "o-", label=f"{label} least")
        axes.plot(temperatures, [float(row["max_mv"]) for row in points], "s--", label=f"{label} greatest")
    axes.axhline(360, color="grey", linewidth=0.8)
    axes.axhline(440, color="grey", linewidth=0.8)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Held swing (mV)")
    axes.set_title("Held swing after trim, extracted core", fontsize=9)
    axes.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig("doc/swing_temperature.png")


def supply_current():
    data = rows("doc/data/supply_current_code.csv")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot([int(row["code"]) for row in data], [float(row["idd_ma"]) for row in data], "o-")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Supply current (mA)")
    axes.set_title("Supply current against code, tt, 1.8 V, 27 C", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig("doc/supply_current.png")


PLOTS = {"sensitivity": sensitivity, "swing_temperature": swing_temperature, "supply_current": supply_current}

if __name__ == "__main__":
    for name in sys.argv[1:] or PLOTS:
        print(f"plots: {name}")
        PLOTS[name]()
