"""Latch-stage offset V_L of sixteen mismatch draws of the core, each the mean of a word and its complement."""

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
DECK = HERE / "latch_offset.sp"
STIMULUS = "latch_offset_stimulus.inc"
COPIES = 16

# By the offset equation the units' centred offsets change sign between a word and its
# complement, so the mean of the two is V_L exactly, with unit mismatch on.
WORDS = (0x0F, 0xF0)

# ramps in mV of differential input, each pass stepping finer around the last 50 % point,
# with half a step of margin because the decisions of a silent comparator are a clean step
COARSE_SPAN = 16.0
STEPS = [4.0, 0.8, 0.16]
MOVES = 2

# clock of latch_offset.sp
PERIOD = 4e-9
FIRST_EDGE = 2e-9
INPUT_DELAY = 250e-12
INPUT_EDGE = 100e-12
WORD_EDGE = 200e-12
SETTLE_CYCLES = 1
SAMPLE_LEAD = 100e-12


class BenchError(RuntimeError):
    pass


class Schedule:
    """Cycles of one transient: a word for every cycle, and every copy's input level in mV."""

    def __init__(self, copies=COPIES):
        self.words = []
        self.levels = [[] for _ in range(copies)]
        self.labels = []

    def add(self, label, word, levels):
        """One section: settle cycles at each copy's first level, then each copy's staircase."""
        levels = [list(row) for row in levels]
        if len(levels) != len(self.levels) or len({len(row) for row in levels}) != 1:
            raise BenchError("a section needs one staircase of equal length for every copy")
        for index in range(SETTLE_CYCLES + len(levels[0])):
            self.words.append(word)
            for row, staircase in zip(self.levels, levels):
                row.append(staircase[max(index - SETTLE_CYCLES, 0)])
            self.labels.append(label if index >= SETTLE_CYCLES else None)

    @property
    def cycles(self):
        return len(self.words)

    @staticmethod
    def edge(cycle):
        return FIRST_EDGE + cycle * PERIOD

    def stop(self):
        return self.edge(self.cycles) - SAMPLE_LEAD / 2

    def sections(self, decided):
        """Levels and decisions of each copy in each labelled section."""
        result = {}
        counted = [index for index, label in enumerate(self.labels) if label is not None]
        for copy, row in enumerate(self.levels):
            for index in counted:
                levels, found = result.setdefault((copy, self.labels[index]), ([], []))
                levels.append(row[index])
                found.append(decided[copy][index])
        return {key: (np.array(levels), np.array(found)) for key, (levels, found) in result.items()}


# stimulus

def stimulus(schedule, vdd, common):
    lines = ["* word lines, changed on the falling edge"]
    for unit in range(measure.UNITS):
        levels = [vdd if word >> unit & 1 else 0.0 for word in schedule.words]
        lines.append(measure.wrap(f"vword{unit} word{unit} 0 " + measure.steps(schedule, levels, 0.0, WORD_EDGE)))
    lines.append("* differential staircases about the reference")
    for copy, row in enumerate(schedule.levels):
        differential = [level * 1e-3 for level in row]
        lines.append(measure.wrap(f"vinp{copy} inpsrc{copy} 0 "
                          + measure.steps(schedule, [common + v / 2 for v in differential], INPUT_DELAY, INPUT_EDGE)))
        lines.append(measure.wrap(f"vinn{copy} innsrc{copy} 0 "
                          + measure.steps(schedule, [common - v / 2 for v in differential], INPUT_DELAY, INPUT_EDGE)))
    lines.append(f".param copies={len(schedule.levels)}")
    lines.append(f".csparam t_stop={schedule.stop():.6e}")
    return "\n".join(lines) + "\n"


def compose(header, netlist):
    """latch_offset.sp with the sign-off models and cells in place of its circuit includes."""
    body = DECK.read_text().split("\n")
    kept = [line for line in body[1:] if not re.match(r"\s*\.include\s+\.\./circuits/", line, re.I)]
    if not any(line.strip() == f".include {STIMULUS}" for line in kept):
        raise BenchError(f"latch_offset.sp does not include {STIMULUS}")
    stdcells = os.path.expandvars(measure.STDCELLS)
    return "\n".join([body[0], f'.include "{header}"', f'.include "{netlist}"', f'.include "{stdcells}"'] + kept)


# simulation

def simulate(name, schedule, environment):
    folder = pathlib.Path(environment["SIGNOFF_DIR"])
    vdd = float(environment["SIGNOFF_VDD"])
    (folder / STIMULUS).write_text(stimulus(schedule, vdd, float(environment["SIGNOFF_VREF"])))
    raw = folder / "latch_offset.raw"
    raw.unlink(missing_ok=True)
    measure.run_ngspice(compose(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]), folder, name)
    plot = measure.read_plot(raw, "transient")
    if plot.time[-1] < schedule.stop() * (1 - 1e-9):
        raise BenchError(f"{name}: the run ends at {plot.time[-1]:.4g} s, short of {schedule.stop():.4g} s")
    return read_decisions(plot, schedule, vdd, name)


def read_decisions(plot, schedule, vdd, name):
    """Each copy's decision of every cycle, read just before the next rising edge."""
    time = plot.time
    edges = measure.rising_edges(time, plot.vector("clksrc"), vdd / 2)
    driven = np.array([schedule.edge(cycle) for cycle in range(schedule.cycles + 1)])
    if len(edges) != schedule.cycles or np.max(np.abs(edges - driven[:-1])) > PERIOD / 8:
        raise BenchError(f"{name}: {len(edges)} clock edges where {schedule.cycles} were driven")
    counted = [index for index, label in enumerate(schedule.labels) if label is not None]
    decided = []
    for copy in range(len(schedule.levels)):
        found = measure.decisions(time, plot.vector(f"outp{copy}"), plot.vector(f"outn{copy}"),
                                  driven[1:] - SAMPLE_LEAD, vdd / 2)
        undecided = int(np.sum(found[counted] == measure.UNDECIDED))
        if undecided:
            raise BenchError(f"{name}: copy {copy} has {undecided} decisions with outp and outn alike")
        decided.append(found)
    return decided


def ramp_pass(name, staircases, environment):
    """50 % point of every (copy, word) staircase, moving a staircase that misses the step by its span."""
    copies = 1 + max(copy for copy, _ in staircases)
    pending = dict(staircases)
    seen = {key: ([], []) for key in staircases}
    points = {}
    for attempt in range(MOVES + 1):
        schedule = Schedule(copies)
        for word in WORDS:
            schedule.add(word, word, [pending.get((copy, word), staircases[(copy, word)])
                                      for copy in range(copies)])
        found = simulate(name if attempt == 0 else f"{name}_moved{attempt}", schedule, environment)

        missed = {}
        for key, (levels, decided) in schedule.sections(found).items():
            if key not in pending:
                continue
            seen[key][0].extend(levels)
            seen[key][1].extend(decided)
            try:
                points[key] = measure.trip_point(*seen[key])
            except measure.MeasurementError:
                span = levels[-1] - levels[0]
                missed[key] = levels + (span if np.mean(decided) < 0.5 else -span)
        if not missed:
            return points
        pending = missed
    raise BenchError(f"{name}: no 50 % point for copy and word {', '.join(map(str, pending))}")


def copy_count(header):
    """Sixteen copies where the models draw mismatch, one on nominal models, where every copy is the same circuit."""
    sections = re.findall(r"(?im)^\.lib\s+\S*cornerMOSlv\.lib\s+(\S+)", pathlib.Path(header).read_text())
    if not sections:
        raise BenchError(f"{header} names no MOS corner")
    return COPIES if any(section.lower().endswith("_mismatch") for section in sections) else 1


def ramp_passes(environment, steps=STEPS, copies=COPIES):
    """Coarse-to-fine 50 % points of both words on every copy, in mV, one pass for each step."""
    if not steps:
        raise BenchError("the probe needs at least one pass")
    coarse = measure.staircase(-COARSE_SPAN, COARSE_SPAN, steps[0])
    staircases = {(copy, word): coarse for copy in range(copies) for word in WORDS}
    points = ramp_pass("latch_offset_pass0", staircases, environment)
    for number, (previous, step) in enumerate(zip(steps, steps[1:]), start=1):
        staircases = {key: measure.fine_window(point, previous, step, step / 2) for key, point in points.items()}
        points = ramp_pass(f"latch_offset_pass{number}", staircases, environment)
    return points


def latch_offsets(points, copies=COPIES):
    """V_L of each copy, the mean of its two complementary words' 50 % points."""
    values = []
    for copy in range(copies):
        try:
            values.append(0.5 * (points[(copy, WORDS[0])] + points[(copy, WORDS[1])]))
        except KeyError:
            raise BenchError(f"copy {copy} lacks the 50 % point of a word") from None
    values = np.array(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise BenchError("a latch offset is not finite")
    return values


def spread(values):
    """Sample sigma and mean of the copies' offsets."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise BenchError("a sigma needs two or more finite offsets")
    return float(np.std(values, ddof=1)), float(np.mean(values))


def nominal_spread(values):
    """Sigma and mean of the lone copy run on nominal models, which has no spread to show."""
    values = np.asarray(values, dtype=float)
    if values.shape != (1,) or not np.isfinite(values[0]):
        raise BenchError("nominal models take exactly one finite offset")
    return 0.0, float(values[0])
