#!/usr/bin/env python3
"""Word offsets of the comparator on transistors: agreement with the offset equation, and the two front-end paths."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402

AGREE_DECK = HERE / "agree.sp"
PATHS_DECK = HERE / "paths.sp"

# the comparator model, which predicts the held-out words from the fit
MODEL_SOURCES = ["model/dt_comparator_model.sv", "benches/model_population.sv"]

# two complementary pairs among the fit words give rank 8
FIT_WORDS = [0x0F, 0xF0, 0x33, 0xCC, 0x95, 0xAA, 0x53, 0x1E, 0x2D, 0x66, 0x69, 0x87]
HELD_OUT_WORDS = [0x17, 0x1B, 0x3A, 0x4D, 0x71, 0x8E, 0xB4, 0xD8]

# a known series offset in the inp line, read back on two words
PLANTED_WORDS = [0x0F, 0xF0]
SERIES_OFFSET = 0.137

DRIFT_TEMPERATURES = [-40.0, 125.0]

# ramps in mV of differential input, each pass stepping finer around the last 50 % point
COARSE_SPAN = 12.0
DRIFT_SPAN = 4.0
STEPS = [2.4, 0.3, 0.05, 0.01]
MINIMUM_MARGIN = 0.03
MOVES = 2

# Runs of one pass go to parallel ngspice workers, one folder and one thread each. Sign-off keeps every
# core busy with other bench runs, so the bench takes a quarter of the cores it may use, at least one.
# On 8 cores two workers beat three and four in CI, because every other run waited less for a core.
# Eleven sections a run make two runs a pass and spend fewer cycles on lead-ins.
WORDS_PER_RUN = 11

# bench timing, as in agree.sp and paths.sp
PERIOD = 4e-9
FIRST_EDGE = 2e-9
INPUT_DELAY = 250e-12
INPUT_EDGE = 100e-12
WORD_EDGE = 200e-12
SETTLE_CYCLES = 1
# The first decisions after the operating point dither whatever the level, so every run opens with
# this many cycles at its first level. One was too few, and two or three gave a 0.01 mV pass the
# same decisions as ten.
LEAD_CYCLES = 5
SAMPLE_LEAD = 100e-12
CLOCK_TAIL = 100e-12

# front-end paths
# On nominal models every word with four units a side is the same circuit up to the order of the
# units, so one word stands for all. The code takes the worst of any list of words.
PATH_WORDS = [0x0F]
RAIL_GAIN = 1.5
# The core alone on 100 Ohm places each word's window, and one front-end staircase a word, mode and
# direction reads the offset within half a step. In normal mode the window is also moved by the rail
# input that the probe reads. 0.7 mV either side holds a path difference and hysteresis of three
# times the limit, and a staircase that misses is moved on and run again.
PATH_WINDOW = 0.7
PATH_STEP = 0.04
PATH_DIRECTIONS = {"normal": ("rising", "falling"), "cal": ("rising",)}
# Every run through the front end starts with its word and holds the first level for 10 source time
# constants of the slowest node in use, read from the same deck's ac run.
SOURCE_SETTLE = 10
PROBE_CYCLES = 2
# pin differentials are read over the last cycles of the settle
PIN_CYCLES = 8
# 10 source time constants at typical, for the sample stimulus
SAMPLE_SETTLE_CYCLES = 160

# the word-offset runs also fail on these words anywhere in a log line, beyond measure's rule
FAILURE = re.compile(r"error|abort|too small|singular", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def machine_workers():
    return max(1, len(os.sched_getaffinity(0)) // 4)


class Schedule:
    """Cycles of one transient: a word, an input level and a planted offset for each decision."""

    def __init__(self):
        self.words = []
        self.levels = []
        self.planted = []
        self.labels = []

    def add(self, label, word, levels, planted=0.0, settle=SETTLE_CYCLES):
        levels = list(levels)
        for index in range(settle + len(levels)):
            self.words.append(word)
            self.levels.append(levels[max(index - settle, 0)])
            self.planted.append(planted)
            self.labels.append(label if index >= settle else None)

    @property
    def cycles(self):
        return len(self.levels)

    @staticmethod
    def edge(cycle):
        return FIRST_EDGE + cycle * PERIOD

    def sections(self, decided):
        """Levels and decisions of each labelled section."""
        result = {}
        for index, label in enumerate(self.labels):
            if label is not None:
                levels, found = result.setdefault(label, ([], []))
                levels.append(self.levels[index])
                found.append(decided[index])
        return {label: (np.array(levels), np.array(found)) for label, (levels, found) in result.items()}


# stimulus

def stop_time(schedule):
    # just past the clock edge that ends the last decision, which read_decisions counts
    return schedule.edge(schedule.cycles) + CLOCK_TAIL


def stimulus(schedule, environment, temperature=None, front_end=None):
    """Include file of one run: staircase, word lines, stop time, temperature and, for the paths, cal."""
    vdd = float(environment["SIGNOFF_VDD"])
    common = float(environment["SIGNOFF_VREF"])
    differential = [level * 1e-3 for level in schedule.levels]
    if temperature is None:
        temperature = float(environment["SIGNOFF_TEMP"])

    lines = ["* stimulus of one run", ""]
    if front_end is None:
        planted = [value * 1e-3 for value in schedule.planted]
        lines += [
            "* differential staircase about the reference, planted series offset",
            measure.wrap("vinp inpsrc 0 " + measure.steps(schedule, [common + v / 2 for v in differential], INPUT_DELAY, INPUT_EDGE)),
            measure.wrap("vinn innsrc 0 " + measure.steps(schedule, [common - v / 2 for v in differential], INPUT_DELAY, INPUT_EDGE)),
            measure.wrap("vplant inp inpline " + measure.steps(schedule, planted, INPUT_DELAY, INPUT_EDGE)),
        ]
    else:
        if front_end not in ("normal", "cal"):
            raise BenchError(f"unknown front-end mode {front_end!r}")
        lines += [
            "* differential staircase in the inp line",
            measure.wrap("vstair inp inpselect " + measure.steps(schedule, differential, INPUT_DELAY, INPUT_EDGE)),
            f".param cal_level={vdd if front_end == 'cal' else 0.0:g}",
        ]

    lines += ["", "* word lines"]
    for unit in range(measure.UNITS):
        levels = [vdd if word >> unit & 1 else 0.0 for word in schedule.words]
        lines.append(measure.wrap(f"vword{unit} word{unit} 0 " + measure.steps(schedule, levels, 0.0, WORD_EDGE)))
    lines += ["", f".param t_stop={stop_time(schedule):.6e}", f".param run_temp={temperature:g}", ""]
    return "\n".join(lines)


# simulation

def simulate(name, schedule, environment, temperature=None, front_end=None):
    """Decisions of one run, in its own folder under SIGNOFF_DIR."""
    folder = pathlib.Path(environment["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    kind = "agree" if front_end is None else "paths"
    raw = folder / f"{kind}.raw"
    raw.unlink(missing_ok=True)
    (folder / f"{kind}_stimulus.inc").write_text(stimulus(schedule, environment, temperature, front_end))
    template = AGREE_DECK if front_end is None else PATHS_DECK
    deck = measure.compose_deck(template.read_text(), environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
    measure.run_ngspice(deck, folder, kind, FAILURE)

    plot = measure.read_plot(raw, "transient")
    if plot.time[-1] < stop_time(schedule) * (1 - 1e-9):
        raise BenchError(f"{name}: {raw.name} ends at {plot.time[-1]:.4g} s, short of {stop_time(schedule):.4g} s")
    return read_decisions(plot, schedule, float(environment["SIGNOFF_VDD"]), f"{name}/{raw.name}")


def read_decisions(plot, schedule, vdd, name):
    time = plot.time
    edges = measure.rising_edges(time, plot.vector("clk"), vdd / 2)
    driven = np.array([schedule.edge(cycle) for cycle in range(schedule.cycles + 1)])
    if len(edges) != len(driven) or np.max(np.abs(edges - driven)) > PERIOD / 8:
        raise BenchError(f"{name}: {len(edges)} clock edges where {len(driven)} were driven")
    found = measure.decisions(time, plot.vector("outp"), plot.vector("outn"), edges[1:] - SAMPLE_LEAD, vdd / 2)
    counted = [index for index, label in enumerate(schedule.labels) if label is not None]
    undecided = int(np.sum(found[counted] == measure.UNDECIDED))
    if undecided:
        raise BenchError(f"{name}: {undecided} decisions with outp and outn alike")
    return found


def time_constants(folder):
    """Source time constants of vdiv, vcalp and vrefn from a paths run's log."""
    log = (folder / "paths.log").read_text(errors="replace")
    taus = {}
    for node in ("div", "calp", "refn"):
        match = re.search(rf"(?m)^f_{node}\s*=\s*(\S+)", log)
        if not match:
            raise BenchError(f"{folder.name}: no -3 dB point of v{node} in paths.log")
        taus[node] = measure.time_constant(float(match[1]))
    return taus


def slowest_source(taus, front_end):
    return max(taus["div" if front_end == "normal" else "calp"], taus["refn"])


def front_end_readings(name, schedule, environment, front_end):
    """Source time constants and the front end's differential at the pins at the end of the settle."""
    folder = pathlib.Path(environment["SIGNOFF_DIR"]) / name
    taus = time_constants(folder)
    used = slowest_source(taus, front_end)
    settle = schedule.labels.index(next(label for label in schedule.labels if label is not None))
    if settle * PERIOD < SOURCE_SETTLE * used:
        raise BenchError(f"{name}: {settle} settle cycles are fewer than {SOURCE_SETTLE} source time "
                         f"constants of {used * 1e9:.1f} ns")
    rail = rail_input(folder)

    plot = measure.read_plot(folder / "paths.raw", "transient")
    first = settle - PIN_CYCLES
    if first < 0:
        raise BenchError(f"{name}: a settle of {settle} cycles is shorter than the {PIN_CYCLES} read cycles")
    window = (schedule.edge(first), schedule.edge(settle))
    front = plot.vector("inpselect") - plot.vector("inn")
    mean, sampled = measure.cycle_mean_and_edge(plot.time, front, window, PERIOD)
    return {"tau": taus, "pin_mean_mv": 1e3 * mean, "pin_edge_mv": 1e3 * sampled, "rail_input_mv": rail}


def rail_input(folder):
    """The channel's own input in normal mode, 2/3 of the rail pin against the reference pin, in mV."""
    log = (folder / "paths.log").read_text(errors="replace")
    levels = {}
    for key in ("rail_dc", "ref_dc"):
        match = re.search(rf"(?m)^{key}\s*=\s*(\S+)", log)
        if not match:
            raise BenchError(f"{folder.name}: no {key} in paths.log")
        levels[key] = float(match[1])
    return 1e3 * (levels["rail_dc"] / RAIL_GAIN - levels["ref_dc"])


def run_groups(name, groups, environment, temperature, front_end, readings, workers, settle):
    """One ngspice run a group, at most workers at once. Returns the decisions of every labelled section."""
    jobs = []
    for index, group in enumerate(groups):
        schedule = Schedule()
        for position, (label, (word, levels, planted)) in enumerate(group.items()):
            schedule.add(label, word, levels, planted, max(settle, LEAD_CYCLES) if position == 0 else settle)
        jobs.append((f"{name}_run{index}", schedule))

    def one(job):
        tag, schedule = job
        found = simulate(tag, schedule, environment, temperature, front_end)
        extra = None
        if front_end is not None and readings is not None:
            extra = front_end_readings(tag, schedule, environment, front_end)
        return schedule, found, extra

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        results = list(pool.map(one, jobs))

    sections = {}
    for schedule, found, extra in results:
        for label, section in schedule.sections(found).items():
            sections[label] = section
            if extra is not None:
                readings[label] = extra
    return sections


def ramp_pass(name, sections, environment, temperature, front_end=None, group=None, readings=None,
              workers=1, settle=SETTLE_CYCLES):
    """50 % point of each section's staircase.

    A staircase that misses the step is moved on by its own span and run
    again, and the 50 % point is read from all the decisions of the section.
    """
    pending = dict(sections)
    seen = {label: ([], []) for label in sections}
    points = {}
    for attempt in range(MOVES + 1):
        groups = {}
        for position, (label, section) in enumerate(pending.items()):
            key = group(label) if group is not None else position // WORDS_PER_RUN
            groups.setdefault(key, {})[label] = section
        tag = name if attempt == 0 else f"{name}_moved{attempt}"
        found = run_groups(tag, list(groups.values()), environment, temperature, front_end, readings, workers,
                           settle)

        missed = {}
        for label, (levels, decided) in found.items():
            seen[label][0].extend(levels)
            seen[label][1].extend(decided)
            try:
                points[label] = measure.trip_point(*seen[label])
            except measure.MeasurementError:
                word, _, planted = pending[label]
                span = abs(levels[-1] - levels[0])
                shift = span if np.mean(decided) < 0.5 else -span
                missed[label] = (word, levels + shift, planted)
        if not missed:
            return points
        pending = missed
    raise BenchError(f"{name}: no 50 % point for sections {', '.join(map(str, pending))}")


def ramp_passes(name, sections, environment, temperature=None, front_end=None, steps_mv=None, falling=(),
                group=None, readings=None, workers=1):
    """50 % points of (label, word, low, high, planted) sections, coarse to fine.

    Sections whose label is in falling run their staircases from the top down.
    """
    steps_mv = STEPS if steps_mv is None else steps_mv

    def ordered(label, levels):
        return levels[::-1] if label in falling else levels

    words = {label: (word, planted) for label, word, _, _, planted in sections}
    staircases = {label: (word, ordered(label, measure.staircase(low, high, steps_mv[0])), planted)
                  for label, word, low, high, planted in sections}
    tag = "" if temperature is None else f"_{temperature:g}C"
    points = ramp_pass(f"{name}{tag}_pass0", staircases, environment, temperature, front_end, group, readings, workers)
    for number, (previous, step) in enumerate(zip(steps_mv, steps_mv[1:]), start=1):
        margin = max(step, MINIMUM_MARGIN)
        staircases = {label: (word, ordered(label, measure.fine_window(points[label], previous, step, margin)), planted)
                      for label, (word, planted) in words.items()}
        points = ramp_pass(f"{name}{tag}_pass{number}", staircases, environment, temperature, front_end, group,
                           readings, workers)
    return points


# the real-number model

def model_offsets(fit, words, folder):
    """Offsets of words from the SystemVerilog comparator model with the fitted unit and latch offsets."""
    folder.mkdir(parents=True, exist_ok=True)
    plusargs = [f"+delta{unit}_mv={value:.6f}" for unit, value in enumerate(fit.delta)]
    plusargs += [f"+latch_mv={fit.latch:.6f}", "+words=" + ",".join(f"{word:02x}" for word in words)]
    output = measure.run_icarus("tb_model_offsets", MODEL_SOURCES, folder, "model_offsets", plusargs)
    found = measure.printed_figures(output, [f"offset_{word:02x}_mv" for word in words], folder / "model_offsets.log")
    return [found[f"offset_{word:02x}_mv"] for word in words]


# benches

def agreement(environment, workers=1):
    words = FIT_WORDS + HELD_OUT_WORDS
    sections = [(word, word, -COARSE_SPAN, COARSE_SPAN, 0.0) for word in words]
    sections += [((word, SERIES_OFFSET), word, -COARSE_SPAN, COARSE_SPAN, SERIES_OFFSET) for word in PLANTED_WORDS]
    found = ramp_passes("words", sections, environment, workers=workers)
    measured = {word: found[word] for word in words}

    fit = measure.fit_offsets(FIT_WORDS, [measured[word] for word in FIT_WORDS])
    predicted = model_offsets(fit, HELD_OUT_WORDS, pathlib.Path(environment["SIGNOFF_DIR"]) / "model")
    # the model must hold the equation that the fit solved
    if measure.worst_error(predicted, fit.predict(HELD_OUT_WORDS)) > 1e-4:
        raise BenchError("the comparator model's word offsets differ from the fitted equation")
    held_out = [measured[word] for word in HELD_OUT_WORDS]

    # a series offset in the inp line lowers the word's 50 % point by that much
    readings = [measured[word] - found[(word, SERIES_OFFSET)] for word in PLANTED_WORDS]

    calibrated = measure.smallest_offset(measured)
    offset = measured[calibrated]
    section = [(calibrated, calibrated, offset - DRIFT_SPAN, offset + DRIFT_SPAN, 0.0)]

    def drift(temperature):
        return ramp_passes("drift", section, environment, temperature, workers=1)[calibrated]

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(workers, len(DRIFT_TEMPERATURES)))) as pool:
        drifted = list(pool.map(drift, DRIFT_TEMPERATURES))

    for word in words:
        role = "fit" if word in FIT_WORDS else "held out"
        print(f"* word {word:08b} ({role}): {measured[word]:+.3f} mV measured, "
              f"{fit.predict([word])[0]:+.3f} mV from the fitted model")
    for word, reading in zip(PLANTED_WORDS, readings):
        print(f"* word {word:08b}: {SERIES_OFFSET} mV in series with inp read back as {reading:.4f} mV")
    for temperature, value in zip(DRIFT_TEMPERATURES, drifted):
        print(f"* word {calibrated:08b} at {temperature:g} C: {value:+.3f} mV")
    print(f"* latch offset {fit.latch:+.3f} mV, centred unit offsets " + " ".join(f"{d:+.3f}" for d in fit.delta))

    return {
        "max_error_mv": measure.worst_error(predicted, held_out),
        "planted_error_mv": measure.worst_error(readings, [SERIES_OFFSET] * len(readings)),
        "drift_mv": measure.largest_change(offset, drifted),
        "offset_min_mv": min(measured.values()),
        "offset_max_mv": max(measured.values()),
        "fit_residual_mv": fit.residual,
    }


def probe(environment, front_end):
    """Time constants of the three source nodes in one mode and the rail input, from a short run of the paths deck."""
    schedule = Schedule()
    schedule.add("probe", PATH_WORDS[0], [0.0] * PROBE_CYCLES, 0.0, 0)
    simulate(f"probe_{front_end}", schedule, environment, front_end=front_end)
    folder = pathlib.Path(environment["SIGNOFF_DIR"]) / f"probe_{front_end}"
    return time_constants(folder), rail_input(folder)


def path_difference(environment, workers=1):
    """Offset through the divider in normal mode against calibration mode, referred to the rail.

    Each word, mode and direction is one run that holds its first level for 10
    source time constants. Normal mode is read with the staircase rising and
    falling, so that decision-dependent kickback shows as their difference.
    """
    # the probes run beside the core's passes, which take one worker
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(workers - 1, len(PATH_DIRECTIONS)))) as pool:
        probes = {mode: pool.submit(probe, environment, mode) for mode in PATH_DIRECTIONS}
        if workers < 2:
            concurrent.futures.wait(probes.values())
        coarse = ramp_passes("core", [(word, word, -COARSE_SPAN, COARSE_SPAN, 0.0) for word in PATH_WORDS],
                             environment, group=lambda label: label, workers=1)
        taus = {mode: future.result()[0] for mode, future in probes.items()}
        expected_rail = probes["normal"].result()[1]
    slowest = max(slowest_source(taus[mode], mode) for mode in PATH_DIRECTIONS)
    settle = int(math.ceil(SOURCE_SETTLE * slowest / PERIOD))

    sections = {}
    for mode, directions in PATH_DIRECTIONS.items():
        for direction in directions:
            for word in PATH_WORDS:
                label = (mode, direction, word)
                centre = coarse[word] - (expected_rail if mode == "normal" else 0.0)
                levels = measure.fine_window(centre, 2 * PATH_WINDOW, PATH_STEP, 0.0)
                sections[label] = (word, levels[::-1] if direction == "falling" else levels, 0.0)
    # both modes at once when the workers allow, each with its share of them
    readings, points = {}, {}
    runs = {mode: len(directions) * len(PATH_WORDS) for mode, directions in PATH_DIRECTIONS.items()}
    shares = {mode: max(1, min(count, workers * count // sum(runs.values()))) for mode, count in runs.items()}
    together = sum(shares.values()) <= workers

    def read_mode(mode):
        mine = {label: section for label, section in sections.items() if label[0] == mode}
        return ramp_pass(mode, mine, environment, None, mode, group=lambda label: label, readings=readings,
                         workers=shares[mode] if together else workers, settle=settle)

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs) if together else 1) as pool:
        for found in pool.map(read_mode, list(PATH_DIRECTIONS)):
            points.update(found)

    # A normal-mode 50 % point is the staircase that cancels the channel's offset with the rail pin
    # at 1.5 times the reference pin, so the divider's own error counts and the bench rail's drop
    # does not. In calibration both inputs come from the reference pin.
    for mode, direction, word in list(points):
        if mode == "normal":
            points[(mode, direction, word)] += readings[(mode, direction, word)]["rail_input_mv"]
    calibration = {word: points[("cal", "rising", word)] for word in PATH_WORDS}
    for word in PATH_WORDS:
        print(f"* word {word:08b}: {coarse[word]:+.4f} mV on the core alone, normal "
              f"{points[('normal', 'rising', word)]:+.4f} mV rising and {points[('normal', 'falling', word)]:+.4f} mV "
              f"falling, calibration {calibration[word]:+.4f} mV")
    for (mode, direction, word), value in sorted(readings.items()):
        print(f"* word {word:08b} {mode}, before the {direction} staircase: the front end adds "
              f"{value['pin_mean_mv']:+.4f} mV over a cycle and {value['pin_edge_mv']:+.4f} mV at the edge")
    print(f"* {settle} settle cycles a run")

    figures = {}
    for direction in PATH_DIRECTIONS["normal"]:
        differences = [RAIL_GAIN * (points[("normal", direction, word)] - calibration[word]) for word in PATH_WORDS]
        figures[f"path_difference_{direction}_mv"] = measure.worst_signed(differences)
    figures["path_difference_mv"] = measure.worst_signed(
        [figures[f"path_difference_{direction}_mv"] for direction in PATH_DIRECTIONS["normal"]])
    figures["hysteresis_mv"] = measure.worst_signed(
        [RAIL_GAIN * (points[("normal", "falling", word)] - points[("normal", "rising", word)]) for word in PATH_WORDS])
    for mode, directions in PATH_DIRECTIONS.items():
        for direction in directions:
            values = [readings[(mode, direction, word)] for word in PATH_WORDS]
            figures[f"pin_mean_{mode}_{direction}_mv"] = measure.worst_signed([v["pin_mean_mv"] for v in values])
            figures[f"pin_edge_{mode}_{direction}_mv"] = measure.worst_signed([v["pin_edge_mv"] for v in values])
    figures["rail_input_mv"] = measure.worst_signed(
        [readings[("normal", "rising", word)]["rail_input_mv"] for word in PATH_WORDS])
    figures["tau_div_ns"] = 1e9 * taus["normal"]["div"]
    figures["tau_refn_ns"] = 1e9 * taus["normal"]["refn"]
    figures["tau_calp_ns"] = 1e9 * taus["cal"]["calp"]
    return figures


# a sample stimulus for a designer's own run of the decks

def sample_stimulus(folder, environment, front_end):
    schedule = Schedule()
    levels = measure.staircase(-COARSE_SPAN, COARSE_SPAN, STEPS[0])
    settle = SETTLE_CYCLES if front_end is None else SAMPLE_SETTLE_CYCLES
    schedule.add(0x0F, 0x0F, levels, 0.0, settle)
    kind = "agree" if front_end is None else "paths"
    path = pathlib.Path(folder) / f"{kind}_stimulus.inc"
    path.write_text(stimulus(schedule, environment, None, front_end))
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--paths", action="store_true",
                        help="compare the offset through the divider in normal and calibration mode")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs, one thread each (a quarter of the cores)")
    parser.add_argument("--stimulus", metavar="FOLDER",
                        help="only write a sample stimulus of word 00001111 for the deck into FOLDER")
    arguments = parser.parse_args()
    workers = machine_workers() if arguments.workers is None else arguments.workers
    if workers < 1:
        raise BenchError("--workers must be at least 1")

    environment = dict(os.environ)
    if arguments.stimulus:
        environment = {"SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "0.6", "SIGNOFF_TEMP": "25", **environment}
        sample_stimulus(arguments.stimulus, environment, "normal" if arguments.paths else None)
        return
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_TEMP"):
        if not environment.get(key):
            raise BenchError(f"{key} is not set")

    if arguments.paths:
        figures = path_difference(environment, workers)
    else:
        figures = agreement(environment, workers)
    figures["core_seconds"] = measure.child_core_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    measure.run_bench("agree", main, (BenchError, measure.MeasurementError, measure.RawFileError, OSError, KeyError))
