#!/usr/bin/env python3
"""Datasheet plots from a sign-off run's folders. The PNG files in doc/plots are written by this script."""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import delay_overdrive  # noqa: E402
import measure  # noqa: E402
import trip  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "dapple_trip" / "spec"
OUT = ROOT / "doc" / "plots"
VDD = 1.2
VRAIL = 0.9


def trip_plot(folder, target):
    counts = trip.word_counts(folder, VDD)
    plot = measure.read_plot(folder / "trip.raw", "tran")
    time = plot.time
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5.5))

    words = list(counts)
    upper.bar(range(len(words)), [p - n for p, n in counts.values()], color="tab:blue")
    upper.set_xlabel("word, in calibration order")
    upper.set_ylabel("CNT_P - CNT_N")
    upper.set_title("Calibration at COUNT = 4")

    window = time > trip.RAMP_START - 50e-9
    lower.plot(time[window] * 1e6, (plot.vector("vrail")[window] - VRAIL) * 1e3, label="rail - 0.9 V (mV)")
    lower.plot(time[window] * 1e6, plot.vector("outp")[window] / VDD * 5, label="outp (scaled)")
    lower.set_xlabel("time (us)")
    lower.set_ylabel("mV")
    lower.legend(loc="upper left")
    lower.set_title("Rail ramp to the first high outp")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def population_plot(log, target):
    """Offsets of the 200 model instances before and after calibration."""
    rows = re.findall(r"\* instance \d+: ([-+\d.]+) mV before, ([-+\d.]+) mV after, (\w+)", log.read_text())
    if len(rows) != 200:
        raise ValueError(f"{log} holds {len(rows)} instance lines, not 200")
    before = np.array([float(row[0]) for row in rows])
    after = np.array([float(row[1]) for row in rows])
    unresolved = sum(row[2] == "unresolved" for row in rows)
    figure, axis = plt.subplots(figsize=(6, 4))
    bins = np.linspace(-12, 12, 97)
    axis.hist(np.clip(before, -12, 12), bins, alpha=0.6, label=f"before, sigma {np.std(before):.2f} mV")
    axis.hist(np.clip(after, -12, 12), bins, alpha=0.6,
              label=f"after, sigma {np.std(after):.2f} mV, {unresolved} unresolved")
    axis.set_xlabel("input offset (mV)")
    axis.set_ylabel("instances")
    axis.legend()
    axis.set_title("200 model instances at COUNT = 64, typical, seed 1")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def delay_plot(folders, target):
    """Delay against overdrive from each corner's delay-overdrive run, with the fitted law."""
    figure, axis = plt.subplots(figsize=(6, 4))
    text = delay_overdrive.DECK.read_text()
    for corner, folder in folders.items():
        _, points = delay_overdrive.read_points((folder / "delay_overdrive.log").read_text(errors="replace"),
                                                delay_overdrive.deck_overdrives(text))
        overdrives = sorted(points)
        slowest = [max(points[value]) for value in overdrives]
        law, _ = delay_overdrive.fit_points(points)
        line = axis.semilogx(overdrives, slowest, "o", label=corner)[0]
        grid = np.logspace(np.log10(overdrives[0]), np.log10(overdrives[-1]), 50)
        axis.semilogx(grid, law.delay_ps(grid), "-", color=line.get_color(), linewidth=1)
    axis.axhline(1000, color="k", linestyle=":", linewidth=1)
    axis.set_xlabel("overdrive (mV)")
    axis.set_ylabel("clock edge to SR latch output (ps)")
    axis.legend()
    axis.set_title("Delay against overdrive, seed 1, with the model's law")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def agree_plot(log, target):
    rows = re.findall(r"\* word ([01]{8}) \((fit|held out)\): ([-+\d.]+) mV measured, ([-+\d.]+) mV from the fit", log.read_text())
    if len(rows) != 20:
        raise ValueError(f"{log} holds {len(rows)} word lines, not 20")
    figure, axis = plt.subplots(figsize=(6, 4))
    for role, marker in (("fit", "o"), ("held out", "s")):
        chosen = [row for row in rows if row[1] == role]
        axis.plot([float(row[2]) for row in chosen], [float(row[3]) for row in chosen], marker, label=role)
    values = [float(row[2]) for row in rows]
    line = np.linspace(min(values), max(values), 2)
    axis.plot(line, line, "k:", linewidth=1)
    axis.set_xlabel("offset on transistors (mV)")
    axis.set_ylabel("offset from the model (mV)")
    axis.legend()
    axis.set_title("Word offsets, typical, seed 1")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    trip_plot(RUN / "trip" / "typ_sample_1", OUT / "trip_typ.png")
    agree_plot(RUN / "agree" / "typ_sample_1" / "command.log", OUT / "agree_typ.png")
    population_plot(RUN / "model" / "typ_sample_1" / "model_population.log", OUT / "model_population_typ.png")
    delay_plot({corner: RUN / "model" / f"{corner}_sample_1" for corner in ("typ", "slow", "slow_cold", "fast")},
               OUT / "delay_overdrive.png")


if __name__ == "__main__":
    main()
