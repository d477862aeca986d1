#!/usr/bin/env python3
"""Datasheet plots from the records in doc/records (make plots)."""
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOC = pathlib.Path(__file__).resolve().parent
RECORDS = DOC / "records"
CORNERS = [("tt", "tt, 27 C", "tab:blue"), ("slow", "slow, -40 C", "tab:green"), ("fast", "fast, 85 C", "tab:red")]
SIZE = (6.0, 3.6)
DPI = 100
STAMP = "made by doc/plots.py from doc/records"


def table(name):
    """Rows of a record as dicts of floats; the first line is the record's comment."""
    path = RECORDS / name
    if not path.is_file():
        sys.exit(f"plots: no {path}")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        sys.exit(f"plots: {path} holds no rows")
    try:
        return [{key: float(value) for key, value in row.items()} for row in rows]
    except (TypeError, ValueError):
        sys.exit(f"plots: {path} holds a value that is not a number")


def finish(figure, axes, name):
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.text(0.99, 0.01, STAMP, ha="right", va="bottom", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote doc/{name}")


def transfer():
    figure, axes = plt.subplots(figsize=SIZE)
    readings = table("chain_readings.csv")
    for corner, label, colour in CORNERS:
        rows = table(f"model_transfer_{corner}.csv")
        axes.plot([row["pin_dbm"] for row in rows], [row["vout_v"] for row in rows], color=colour,
                  label=f"model, {label}")
        axes.plot([row["pin_dbm"] for row in readings], [row[f"{corner}_v"] for row in readings], "o",
                  color=colour, markersize=4, label=f"transistors, {corner}")
    axes.set_xlabel("input level at RFIN (dBm), 2.4 GHz")
    axes.set_ylabel("VOUT (V), codes 32")
    axes.set_title("Transfer curve, untrimmed", fontsize=10)
    finish(figure, axes, "transfer.png")


def conformance():
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, label, colour in CORNERS:
        rows = table(f"model_transfer_{corner}.csv")
        axes.plot([row["pin_dbm"] for row in rows], [row["conformance_error_db"] for row in rows], color=colour,
                  label=f"model, {label}")
    for bound in (-1, 1):
        axes.axhline(bound, color="black", linewidth=0.8, linestyle="--")
    axes.set_ylim(-3, 3)
    axes.set_xlabel("input level at RFIN (dBm), 2.4 GHz")
    axes.set_ylabel("error (dB)")
    axes.set_title("Log conformance against the line through -40 and -20 dBm", fontsize=10)
    finish(figure, axes, "conformance.png")


def frequency():
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, label, colour in CORNERS:
        rows = table(f"model_frequency_{corner}.csv")
        axes.plot([row["freq_ghz"] for row in rows], [row["slope_mv_db"] for row in rows], "o-", color=colour,
                  markersize=4, label=f"model, {label}")
    axes.axhline(20, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("carrier frequency (GHz)")
    axes.set_ylabel("slope (mV/dB), -40 to -20 dBm")
    axes.set_title("Slope against frequency, codes 32", fontsize=10)
    finish(figure, axes, "frequency.png")


if __name__ == "__main__":
    transfer()
    conformance()
    frequency()
