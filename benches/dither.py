#!/usr/bin/env python3
"""Share of outp decisions of one held word with the trip bench's noise source, at its 50 % point and one sigma above."""

import concurrent.futures
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import noise  # noqa: E402
import trip  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
DECK = HERE / "dither.sp"
STIMULUS = "dither_stimulus.inc"

PERIOD = trip.PERIOD
FIRST_EDGE = trip.FIRST_EDGE
SAMPLE_LEAD = 50e-12
LEVEL_DELAY = 0.5e-9
LEVEL_EDGE = 100e-12

# decisions before the first counted one, while the SR latch leaves its power-up state
SETTLE_CYCLES = 2
# offset passes in mV: a coarse staircase, then a fine one about its 50 % point
COARSE_SPAN = 4.0
COARSE_STEP = 0.25
FINE_STEP = 0.01
DECISIONS = 256
QUIET = "vnoise inp inp_level dc 0\n"


class BenchError(RuntimeError):
    pass


def level_source(levels):
    """PWL of the differential level, one value a decision, changed half a cycle before each edge."""
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        change = FIRST_EDGE + cycle * PERIOD - PERIOD / 2 + LEVEL_DELAY
        points += [(change, levels[cycle - 1]), (change + LEVEL_EDGE, levels[cycle])]
    text = " ".join(f"{time:.6e} {value:.9g}" for time, value in points)
    return f"vlevel inp_level inp_line pwl({text})\n"


def simulate(folder, header, netlist, vdd, levels_mv, noise_line, name):
    """Decisions at each of the levels (mV), the first SETTLE_CYCLES repeating the first level."""
    folder.mkdir(exist_ok=True)
    levels = [levels_mv[0]] * SETTLE_CYCLES + list(levels_mv)
    stop = FIRST_EDGE + len(levels) * PERIOD + PERIOD / 4
    (folder / STIMULUS).write_text(
        f".csparam t_stop={stop:.6e}\n" + level_source([level * 1e-3 for level in levels]) + noise_line)
    raw = folder / "dither.raw"
    raw.unlink(missing_ok=True)
    measure.run_ngspice(measure.compose_deck(DECK.read_text(), header, netlist), folder, name)

    plot = measure.read_plot(raw, "tran")
    time = plot.time
    edges = measure.rising_edges(time, plot.vector("clk"), vdd / 2)
    if len(edges) != len(levels) + 1:
        raise BenchError(f"{name}: {len(edges)} clock edges where {len(levels) + 1} were driven")
    # the decision of edge k is held at edge k + 1
    found = measure.decisions(time, plot.vector("outp"), plot.vector("outn"), edges[1:] - SAMPLE_LEAD, vdd / 2)
    found = found[SETTLE_CYCLES:]
    if np.any(found == measure.UNDECIDED):
        raise BenchError(f"{name}: {int(np.sum(found == measure.UNDECIDED))} decisions with outp and outn alike")
    return found


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    _, _, sigma = noise.estimate(folder, header, netlist, vdd)

    # the word's 50 % point with the source off
    coarse = measure.staircase(-COARSE_SPAN, COARSE_SPAN, COARSE_STEP)
    point = measure.trip_point(coarse, simulate(folder / "coarse", header, netlist, vdd, coarse, QUIET, "coarse"))
    fine = measure.fine_window(point, COARSE_STEP, FINE_STEP)
    point = measure.trip_point(fine, simulate(folder / "fine", header, netlist, vdd, fine, QUIET, "fine"))

    # DECISIONS at the 50 % point and DECISIONS one sigma above it, with the source on, as two runs
    sigma_mv = sigma * 1e3
    end = FIRST_EDGE + (SETTLE_CYCLES + DECISIONS) * PERIOD
    line = trip.noise_source(sigma, seed, "vnoise inp inp_level", end)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        runs = {name: pool.submit(simulate, folder / name, header, netlist, vdd, [point + shift] * DECISIONS, line, name)
                for name, shift in (("zero", 0.0), ("sigma", sigma_mv))}
        found = {name: run.result() for name, run in runs.items()}

    # the decisions that a noiseless comparator with this offset takes with the same samples
    edges = FIRST_EDGE + PERIOD * np.arange(SETTLE_CYCLES, SETTLE_CYCLES + DECISIONS)
    samples = trip.noise_samples(sigma, seed, end)
    times = np.array([time for time, _ in samples])
    values = np.array([value for _, value in samples])
    applied = values[np.searchsorted(times, edges) - 1] * 1e3
    ideal = {"zero": applied > 0, "sigma": applied + sigma_mv > 0}
    disagreement = np.mean(np.concatenate([found[name] != ideal[name] for name in found]))

    print(f"offset_mv = {point:.4f}")
    print(f"noise_sigma_mv = {sigma_mv:.4f}")
    for name in ("zero", "sigma"):
        print(f"p_{name} = {np.mean(found[name]):.4f}")
        print(f"p_{name}_source = {np.mean(ideal[name]):.4f}")
    print(f"disagreement = {disagreement:.4f}")


if __name__ == "__main__":
    measure.run_bench("dither", main, (BenchError, measure.MeasurementError, measure.RawFileError, KeyError, ValueError))
