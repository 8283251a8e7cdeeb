#!/usr/bin/env python3
"""Whole channel on transistors: calibration in d_cosim with bench noise, then a rail ramp."""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import noise  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
DECK = HERE / "trip.sp"
LOGIC = ROOT / "build" / "rtl" / "dt_calibration_count4.vvp"

PERIOD = 4e-9
FIRST_EDGE = 2e-9
COUNT = 4


def deck_times():
    """The bench's timing parameters, in seconds, from the first .param line of trip.sp."""
    line = next(line for line in DECK.read_text().split("\n") if line.startswith(".param t_"))
    return {name: float(value[:-1]) * 1e-9 for name, value in re.findall(r"(t_\w+)=([\d.]+n)\b", line)}


TIMES = deck_times()
RESET_RELEASE = TIMES["t_release"]
CAL_END = TIMES["t_cal_end"]
RAMP_START = TIMES["t_ramp"]
NOISE_BASE_SEED = 20261
# the noise sample changes 0.5 ns after each falling edge, far from the next decision
NOISE_STEP_DELAY = 0.5e-9
NOISE_EDGE = 50e-12

REQUIRED = ["t_cal_fall", "t_done", "t_trip", "rail_trip", "i_vdd", "i_rail", "rail_power", "resolved_level",
            "diff_early", "diff_late"] + [f"bit{i}" for i in range(8)]
NOISE_INCLUDE = "trip_noise.inc"
RAIL_GAIN = 1.5


class BenchError(RuntimeError):
    pass


def noise_samples(sigma, seed, end=CAL_END):
    """(time, value) of each Gaussian sample, one a decision, changed 0.5 ns after each falling edge until end."""
    generator = np.random.default_rng([NOISE_BASE_SEED, seed])
    samples = []
    change = FIRST_EDGE + PERIOD / 2 + NOISE_STEP_DELAY
    while change < end:
        samples.append((change, float(generator.normal(0.0, sigma))))
        change += PERIOD
    return samples


def noise_source(sigma, seed, name="vnoise inp inp_select", end=CAL_END):
    """A PWL source that holds one Gaussian sample a decision until end (cal falling), and is exactly 0 after."""
    points = [(0.0, 0.0)]
    level = 0.0
    for change, value in noise_samples(sigma, seed, end):
        points += [(change, level), (change + NOISE_EDGE, value)]
        level = value
    points += [(end, level), (end + NOISE_EDGE, 0.0)]
    text = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
    return f"{name} pwl({text})\n"


def compose(folder, header, netlist, noise_line):
    text = measure.compose_deck(DECK.read_text(), header, netlist)
    if not re.search(rf"(?m)^\.include {re.escape(NOISE_INCLUDE)}$", text):
        raise BenchError(f"trip.sp does not include {NOISE_INCLUDE}")
    (folder / NOISE_INCLUDE).write_text(noise_line)
    link = folder / "logic.vvp"
    if not LOGIC.exists():
        raise BenchError(f"{LOGIC} is missing: run make rtl")
    link.unlink(missing_ok=True)
    link.symlink_to(LOGIC)
    # ngspice lowers the case of sim_args, so the logic is reached through a link in the run folder
    return text.replace('"$ROOT/build/rtl/dt_calibration_count4.vvp"', '"./logic.vvp"')


def run(folder, deck):
    measure.run_ngspice(deck, folder, "trip")
    return read_log(folder / "trip.log")


def read_log(log):
    text = log.read_text(errors="replace")
    values = {}
    for name in REQUIRED:
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if not match:
            raise BenchError(f"the measure {name} found nothing; see {log}")
        values[name] = float(match[1])
    return values


def word_counts(folder, vdd):
    """P and N decisions of each calibration word, read from the run's waveforms."""
    plot = measure.read_plot(folder / "trip.raw", "tran")
    time = plot.time
    edges = measure.rising_edges(time, plot.vector("clk"), vdd / 2)
    cal = measure.sample(time, plot.vector("cal"), edges) > vdd / 2
    bits = np.array([measure.sample(time, plot.vector(f"a{i}"), edges) > vdd / 2 for i in range(8)])
    words = (bits * (1 << np.arange(8))[:, None]).sum(axis=0)
    # the decision of edge k is held at edge k + 1
    decided = measure.decisions(time, plot.vector("outp"), plot.vector("outn"), edges[1:] - 50e-12, vdd / 2)
    counts = {}
    for index, decision in enumerate(decided):
        if cal[index] and edges[index] > RESET_RELEASE + 3 * PERIOD:
            tally = counts.setdefault(int(words[index]), [0, 0, 0])
            # the last word is still applied on the edge after its COUNT decisions
            if tally[2] < COUNT:
                tally[2] += 1
                if decision != measure.UNDECIDED:
                    tally[1 - decision] += 1
    return {word: tally[:2] for word, tally in counts.items()}


def check_timing(values):
    if abs(values["t_cal_fall"] - CAL_END) > PERIOD / 2:
        raise BenchError(f"cal fell at {values['t_cal_fall'] * 1e9:.2f} ns, not with the end of the bench noise at {CAL_END * 1e9:.0f} ns")
    if values["t_trip"] < RAMP_START + PERIOD:
        raise BenchError("outp was already high when the ramp started, so the trip point lies below the ramp")


def unsettled_mv(values):
    """Bound on how far the input differential still was from its settled value at the ramp's start, at the rail.

    The input settles as one exponential once the rail is set. Its change over the last 100 ns
    is then at least the residue still left, for any time constant up to 144 ns (100 ns / ln 2).
    """
    return RAIL_GAIN * abs(values["diff_late"] - values["diff_early"]) * 1e3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--noise-scale", type=float, default=1.0, help="0 runs the calibration with the bench noise off")
    arguments = parser.parse_args()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)

    _, _, sigma = noise.estimate(folder, header, netlist, vdd)
    values = run(folder, compose(folder, header, netlist, noise_source(arguments.noise_scale * sigma, seed)))

    check_timing(values)
    word = sum((values[f"bit{i}"] > vdd / 2) << i for i in range(8))
    power = -(vdd * values["i_vdd"] + values["rail_power"] * values["i_rail"])
    print(f"noise_sigma_mv = {sigma * 1e3 * arguments.noise_scale:.4f}")
    print(f"inp_unsettled_mv = {unsettled_mv(values):.4f}")
    counts = word_counts(folder, vdd)
    if len(counts) != 70:
        raise BenchError(f"the calibration visited {len(counts)} words, not 70")
    print(f"saturated_words = {sum(abs(p - n) >= COUNT for p, n in counts.values())}")
    print(f"cal_cycles = {(values['t_cal_fall'] - RESET_RELEASE) / PERIOD:.1f}")
    print(f"word = {word}")
    print(f"resolved = {int(values['resolved_level'] > vdd / 2)}")
    print(f"power_uw = {power * 1e6:.3f}")
    print(f"error_mv = {(values['rail_trip'] - float(os.environ['SIGNOFF_VRAIL'])) * 1e3:.4f}")


if __name__ == "__main__":
    measure.run_bench("trip", main, (BenchError, measure.MeasurementError, measure.RawFileError, KeyError, ValueError))
