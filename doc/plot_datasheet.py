import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "runs" / "full"
CURVE = ROOT / "runs" / "curve"
DOC = ROOT / "doc"
SOURCE = "extracted core"


def read(path):
    if not path.exists():
        sys.exit(f"plot_datasheet: {path} is missing")
    with path.open() as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        sys.exit(f"plot_datasheet: {path} is empty")
    by_run = defaultdict(list)
    for row in rows:
        by_run[row["run"]].append({key: float(value) for key, value in row.items() if key != "run"})
    return by_run


def label(run):
    corner, _, supply = run.partition("_vdd_")
    return f"{corner}, {supply} V" if supply else run


def save(figure, axes, name, title):
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=80)
    plt.close(figure)


# TUNING LINES AND DUTY

def against_control(points, column, axes):
    for run, rows in sorted(points.items()):
        axes.plot([row["vctl"] for row in rows], [row[column] for row in rows], marker="o", markersize=3,
                  label=label(run))
    axes.set_xlabel("Vctl (V)")


def tuning(points):
    figure, axes = plt.subplots(figsize=(6, 4))
    against_control(points, "f_mhz", axes)
    axes.axhline(0.8, color="grey", linestyle=":")
    axes.axhline(12, color="grey", linestyle=":")
    axes.set_ylabel("f (MHz)")
    save(figure, axes, "tuning.png", f"Tuning lines at each corner and supply end, {SOURCE}, runs/full")


def duty(points):
    figure, axes = plt.subplots(figsize=(6, 3))
    against_control(points, "duty_pct", axes)
    axes.axhspan(40, 60, color="green", alpha=0.05)
    axes.set_ylim(35, 65)
    axes.set_ylabel("OUT duty (%)")
    save(figure, axes, "duty.png", f"OUT duty cycle, {SOURCE}, runs/full")


# WHOLE CURVE, SUPPLY CURRENT AND START-UP

def curve(points):
    figure, axes = plt.subplots(figsize=(6, 4))
    sink = axes.twinx()
    for run, rows in sorted(points.items()):
        line, = axes.plot([row["vctl"] for row in rows], [row["f_mhz"] for row in rows], marker="o", markersize=3,
                          label=f"{run}, f")
        sink.plot([row["vctl"] for row in rows], [row["vref_sink_ua"] for row in rows], linestyle="--",
                  color=line.get_color(), label=f"{run}, VREF sink")
    axes.set_xlabel("Vctl (V)")
    axes.set_ylabel("f (MHz), solid")
    sink.set_ylabel("current into VREF (uA), dashed")
    save(figure, axes, "curve.png", f"Tuning curve from 0 V to VDD at each corner's supply, {SOURCE}, runs/curve")


def supply_current(points):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for run, rows in sorted(points.items()):
        rows = sorted(rows, key=lambda row: row["f_mhz"])
        axes.plot([row["f_mhz"] for row in rows], [row["idd_ua"] for row in rows], marker="o", markersize=3,
                  label=run)
    axes.plot([10], [140], marker="v", color="red", linestyle="none", label="limit at 10 MHz, tt")
    axes.set_xlabel("f (MHz)")
    axes.set_ylabel("VDD current (uA)")
    save(figure, axes, "supply_current.png", f"Supply current against frequency, {SOURCE}, runs/curve")


def startup(points):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for run, rows in sorted(points.items()):
        final = rows[-1]["f_mhz"]
        axes.plot([row["t_us"] for row in rows], [100 * (row["f_mhz"] / final - 1) for row in rows], marker=".",
                  markersize=3, label=f"{run}, final {final:.3g} MHz")
    axes.axhspan(-2, 2, color="green", alpha=0.05)
    axes.axvline(5, color="grey", linestyle=":")
    axes.set_ylim(-10, 10)
    axes.set_xlabel("start of the OUT period after PD release (us)")
    axes.set_ylabel("f against final (%)")
    save(figure, axes, "startup.png", f"Start-up after PD release at Vctl = 1.8 V, {SOURCE}, runs/full")


def main():
    points = read(RUN / "tune_points.csv")
    tuning(points)
    duty(points)
    whole = read(CURVE / "points.csv")
    curve(whole)
    supply_current(whole)
    startup(read(RUN / "wake_points.csv"))


if __name__ == "__main__":
    main()
