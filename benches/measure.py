"""Offset, fit and noise measurements for the DAPPLE-TRIP transistor benches, and their ngspice runner."""

import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
UNDECIDED = -1
UNITS = 8

ROOT = pathlib.Path(__file__).resolve().parents[1]
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# a log line that fails a run: an error or fatal message, or a time step that fell too small
NGSPICE_FAILURE = re.compile(r"^\s*(?i:error|fatal)|Timestep too small")


class RawFileError(ValueError):
    pass


class MeasurementError(ValueError):
    pass


# ngspice raw files

@dataclass
class Plot:
    title: str
    name: str
    flags: str
    names: list
    vectors: dict = field(repr=False)

    @property
    def scale(self):
        return self.vectors[self.names[0]]

    @property
    def time(self):
        if self.names[0].lower() != "time":
            raise RawFileError(f"plot '{self.name}' has no time scale")
        return self.scale

    def vector(self, name):
        wanted = name.lower()
        for candidate in (wanted, f"v({wanted})"):
            for key in self.names:
                if key.lower() == candidate:
                    return self.vectors[key]
        raise KeyError(f"no vector '{name}' in plot '{self.name}' (has {', '.join(self.names)})")


def read_raw(path):
    """Every plot of an ngspice raw file, binary or ascii, as a list of Plot."""
    with open(path, "rb") as stream:
        data = stream.read()
    if not data:
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
            position += 1
    return plots


def read_plot(path, kind=None):
    """The one plot of a raw file whose name contains kind (any plot when kind is None)."""
    plots = read_raw(path)
    if kind is not None:
        plots = [plot for plot in plots if kind.lower() in plot.name.lower()]
    if len(plots) != 1:
        raise RawFileError(f"{path}: expected one plot matching '{kind}', found {len(plots)}")
    return plots[0]


def _read_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header ends without a newline")
    try:
        line = data[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: garbled header near byte {position}") from None
    return line.rstrip("\r"), end + 1


def _read_plot(data, position, path):
    header = {}
    names = []
    while True:
        line, position = _read_line(data, position, path)
        if not line.strip():
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            encoding = key
            break
        if key == "variables":
            try:
                count = int(header["no. variables"])
            except (KeyError, ValueError):
                raise RawFileError(f"{path}: variable list before a valid variable count") from None
            for index in range(count):
                line, position = _read_line(data, position, path)
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawFileError(f"{path}: garbled variable line '{line}'")
                names.append(fields[1])
            continue
        if not _:
            raise RawFileError(f"{path}: garbled header line '{line}'")
        header[key] = value.strip()

    for required in ("title", "plotname", "flags", "no. variables", "no. points"):
        if required not in header:
            raise RawFileError(f"{path}: header has no '{required}'")
    try:
        variables = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: garbled variable or point count") from None
    if variables < 1 or points < 1 or len(names) != variables:
        raise RawFileError(f"{path}: {variables} variables and {points} points do not match the list")
    if len(set(name.lower() for name in names)) != variables:
        raise RawFileError(f"{path}: repeated vector names")

    flags = header["flags"].lower().split()
    complex_values = "complex" in flags
    if not complex_values and "real" not in flags:
        raise RawFileError(f"{path}: unknown flags '{header['flags']}'")

    if encoding == "binary":
        values, position = _binary_values(data, position, variables, points, complex_values, path)
    else:
        values, position = _ascii_values(data, position, variables, points, complex_values, path)

    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: non-finite values")
    scale = values[:, 0].real
    if points > 1 and np.any(np.diff(scale) < 0):
        raise RawFileError(f"{path}: scale '{names[0]}' is not monotonic")

    vectors = {name: (values[:, index] if complex_values else values[:, index].real)
               for index, name in enumerate(names)}
    plot = Plot(header["title"], header["plotname"], header["flags"], names, vectors)
    return plot, position


def _binary_values(data, position, variables, points, complex_values, path):
    width = 2 if complex_values else 1
    size = points * variables * width * 8
    chunk = data[position:position + size]
    if len(chunk) < size:
        raise RawFileError(f"{path}: truncated, {len(chunk)} of {size} data bytes")
    following = data[position + size:].lstrip(b"\r\n \t")
    if following and not following.startswith(b"Title:"):
        raise RawFileError(f"{path}: unexpected bytes after the data")
    array = np.frombuffer(chunk, dtype="<f8").reshape(points, variables, width)
    if complex_values:
        values = array[:, :, 0] + 1j * array[:, :, 1]
    else:
        values = array[:, :, 0].astype(float)
    return values, position + size


def _ascii_values(data, position, variables, points, complex_values, path):
    end = data.find(b"Title:", position)
    end = len(data) if end < 0 else end
    try:
        tokens = data[position:end].decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: garbled values") from None

    per_point = variables + 1
    if len(tokens) != points * per_point:
        raise RawFileError(f"{path}: truncated or garbled, {len(tokens)} of {points * per_point} fields")
    values = np.empty((points, variables), dtype=complex if complex_values else float)
    try:
        for point in range(points):
            row = tokens[point * per_point:(point + 1) * per_point]
            if int(row[0]) != point:
                raise RawFileError(f"{path}: point {point} is numbered {row[0]}")
            for index, token in enumerate(row[1:]):
                if complex_values:
                    real, imaginary = token.split(",")
                    values[point, index] = complex(float(real), float(imaginary))
                else:
                    values[point, index] = float(token)
    except ValueError:
        raise RawFileError(f"{path}: garbled value in point {point}") from None
    return values, end


# decisions from a transient

def rising_edges(time, signal, threshold):
    """Instants where signal rises through threshold, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    below = signal < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, signal, instants):
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("sampling instant outside the simulated time")
    return np.interp(instants, time, np.asarray(signal, dtype=float))


def decisions(time, outp, outn, instants, threshold):
    """One decision per instant: 1 for outp high and outn low, 0 for the reverse, else UNDECIDED."""
    high_p = sample(time, outp, instants) > threshold
    high_n = sample(time, outn, instants) > threshold
    result = np.full(high_p.shape, UNDECIDED, dtype=int)
    result[high_p & ~high_n] = 1
    result[high_n & ~high_p] = 0
    return result


# offset by the 50 % point of a ramp

def _monotone_share(weights, ones):
    """Pool-adjacent-violators fit of the share of ones, non-decreasing in level."""
    blocks = []
    for weight, count in zip(weights, ones):
        blocks.append([count / weight, weight, 1])
        while len(blocks) > 1 and blocks[-2][0] > blocks[-1][0]:
            share, weight, span = blocks.pop()
            previous = blocks[-1]
            total = previous[1] + weight
            previous[0] = (previous[0] * previous[1] + share * weight) / total
            previous[1] = total
            previous[2] += span
    return np.concatenate([np.full(span, share) for share, _, span in blocks])


def trip_point(levels, decided, trim=0.1):
    """Input level where the share of 1 decisions crosses 50 %.

    The share is made monotone in the level, and its 50 % point is averaged
    with the midpoints of symmetric quantile pairs out to trim and 1 - trim.
    That steadies it against noise and leaves it at the 50 % point for
    symmetric noise. Isolated flips pool into shares below trim and drop out.
    A clean step reads halfway between the last 0 and the first 1.
    """
    levels = np.asarray(levels, dtype=float)
    decided = np.asarray(decided)
    if levels.shape != decided.shape or levels.ndim != 1:
        raise MeasurementError("levels and decisions differ in shape")
    valid = decided != UNDECIDED
    if not np.all(np.isin(decided[valid], (0, 1))):
        raise MeasurementError("decisions must be 0, 1 or UNDECIDED")
    if not np.any(valid):
        raise MeasurementError("no decided decisions")

    unique, inverse = np.unique(levels[valid], return_inverse=True)
    weights = np.bincount(inverse).astype(float)
    ones = np.bincount(inverse, weights=decided[valid].astype(float))
    share = _monotone_share(weights, ones)
    if not (share.min() < 0.5 < share.max()):
        raise MeasurementError(
            f"the ramp from {unique[0]:.6g} to {unique[-1]:.6g} does not cross 50 %")

    # keep the quantile pairs inside the shares that the ramp reached
    edge = max(trim, share.min() + 1e-9, 1.0 - share.max() + 1e-9)
    if edge >= 0.5:
        return _quantile(unique, share, 0.5)
    pairs = np.linspace(edge, 0.5, 21)
    points = [0.5 * (_quantile(unique, share, q) + _quantile(unique, share, 1.0 - q)) for q in pairs]
    return float(np.mean(points))


def _quantile(levels, share, q):
    low = np.nonzero(share < q)[0][-1]
    high = np.nonzero(share > q)[0][0]
    if high == low + 1:
        weight = (q - share[low]) / (share[high] - share[low])
        return float(levels[low] + weight * (levels[high] - levels[low]))
    return float(0.5 * (levels[low + 1] + levels[high - 1]))


def staircase(low, high, step):
    """Ascending levels from low to high in steps of step, both ends included."""
    if step <= 0 or high <= low:
        raise MeasurementError("a staircase needs low < high and a positive step")
    count = int(round((high - low) / step))
    return low + step * np.arange(count + 1)


def fine_window(coarse, coarse_step, fine_step, margin=None):
    """Fine levels around a coarse 50 % point, wide enough for its half step and a margin."""
    if margin is None:
        margin = 0.25 * coarse_step
    half = 0.5 * coarse_step + margin
    count = int(math.ceil(half / fine_step - 1e-9))
    return coarse + fine_step * np.arange(-count, count + 1)


# offset model of a word

def steps(schedule, values, delay, edge):
    """PWL that moves to each cycle's value a little after the falling edge before its decision."""
    points = [(0.0, values[0])]
    for cycle in range(1, schedule.cycles):
        if values[cycle] != values[cycle - 1]:
            half_period = (schedule.edge(cycle) - schedule.edge(cycle - 1)) / 2
            change = schedule.edge(cycle) - half_period + delay
            points += [(change, values[cycle - 1]), (change + edge, values[cycle])]
    return "pwl(" + " ".join(f"{time:.6e} {value:.10g}" for time, value in points) + ")"


def wrap(line, width=100):
    """A long source line split into SPICE continuation lines."""
    lines, current = [], ""
    for word in line.split(" "):
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)


def word_signs(word):
    """+1 for a unit on the inp side (a_i high), -1 on the inn side."""
    if not 0 <= word < 1 << UNITS:
        raise MeasurementError(f"word {word} is not {UNITS} bits")
    return np.array([1.0 if word >> unit & 1 else -1.0 for unit in range(UNITS)])


def _design(words):
    words = list(words)
    signs = np.array([word_signs(word) for word in words])
    if np.any(signs.sum(axis=1) != 0):
        raise MeasurementError("every word must put four units on each side")
    return np.hstack([signs / 4.0, np.ones((len(words), 1))])


@dataclass
class OffsetFit:
    delta: np.ndarray
    latch: float
    residual: float

    def predict(self, words):
        return _design(words) @ np.append(self.delta, self.latch)


def fit_offsets(words, offsets):
    """Least-squares centred unit offsets and latch offset of V(s) = (1/4) sum s_i delta_i + V_L.

    Only the centred delta_i can be observed because every word has four
    units a side, so the fit needs rank 8 and adds sum delta_i = 0.
    """
    design = _design(words)
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (design.shape[0],):
        raise MeasurementError("one offset per word is needed")
    rank = np.linalg.matrix_rank(design)
    if rank != UNITS:
        raise MeasurementError(f"the word set has rank {rank}, not {UNITS}")

    centring = np.append(np.ones(UNITS), 0.0)
    system = np.vstack([design, centring])
    solution, *_ = np.linalg.lstsq(system, np.append(offsets, 0.0), rcond=None)
    residual = float(np.sqrt(np.mean((design @ solution - offsets) ** 2)))
    return OffsetFit(solution[:UNITS], float(solution[UNITS]), residual)


# worst cases

def worst_error(predicted, measured):
    """Largest |predicted - measured|."""
    predicted = np.asarray(predicted, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if predicted.shape != measured.shape or predicted.size == 0:
        raise MeasurementError("predicted and measured offsets differ in count")
    return float(np.max(np.abs(predicted - measured)))


def largest_change(reference, values):
    """Largest |value - reference| of the values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values to compare")
    return float(np.max(np.abs(values - reference)))


def smallest_offset(offsets):
    """Key of the smallest |offset| in a mapping of word to offset."""
    if not offsets:
        raise MeasurementError("no offsets")
    return min(offsets, key=lambda word: abs(offsets[word]))


# front-end readings

def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("no values to compare")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("non-finite value")
    return max(values, key=abs)


def time_constant(corner_frequency):
    """Time constant of a single pole at corner_frequency."""
    if not (math.isfinite(corner_frequency) and corner_frequency > 0):
        raise MeasurementError(f"corner frequency {corner_frequency} is not positive")
    return 1.0 / (2 * math.pi * corner_frequency)


def cycle_mean_and_edge(time, signal, window, period):
    """Mean of signal over whole cycles from window[0] to window[1], and its mean at the cycle ends.

    The window's ends are clock edges, so the second figure is the signal at the
    decisions of those cycles.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    start, stop = window
    cycles = (stop - start) / period
    if time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal differ in shape or are too short")
    if cycles < 1 - 1e-9 or abs(cycles - round(cycles)) > 1e-6:
        raise MeasurementError(f"the window holds {cycles:.4g} cycles, not a whole number")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("the window lies outside the simulated time")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, signal)
    mean = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))
    ends = start + period * np.arange(1, int(round(cycles)) + 1)
    return mean, float(np.mean(np.interp(ends, time, signal)))


# noise

def integrated_noise(frequency, density, integration_time):
    """Rms of a noise density (per root hertz) over 0 to 1/(2 T_int).

    The density is taken flat below the first frequency. Each interval is
    integrated as a power law, which is exact for white and 1/f segments of
    a logarithmic sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise MeasurementError("frequency and density differ in shape or are too short")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("non-finite noise spectrum")
    if np.any(density < 0) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("noise spectrum must be positive on rising frequencies")
    if integration_time <= 0:
        raise MeasurementError("integration time must be positive")
    edge = 1.0 / (2.0 * integration_time)
    if edge > frequency[-1]:
        raise MeasurementError(f"spectrum ends at {frequency[-1]:.3g} Hz, below the band edge {edge:.3g} Hz")

    power = density ** 2
    total = power[0] * min(frequency[0], edge)
    for index in range(frequency.size - 1):
        low, high = frequency[index], frequency[index + 1]
        if low >= edge:
            break
        top = min(high, edge)
        total += _power_law_area(low, high, power[index], power[index + 1], top)
    return math.sqrt(total)


def _power_law_area(low, high, power_low, power_high, top):
    if power_low <= 0 or power_high <= 0:
        slope = (power_high - power_low) / (high - low)
        power_top = power_low + slope * (top - low)
        return 0.5 * (power_low + power_top) * (top - low)
    exponent = math.log(power_high / power_low) / math.log(high / low)
    if abs(exponent + 1) < 1e-9:
        return power_low * low * math.log(top / low)
    return power_low * low / (exponent + 1) * ((top / low) ** (exponent + 1) - 1)


def thermal_noise_density(resistance, temperature_c):
    """Open-circuit noise density of a resistor, per root hertz."""
    return math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * resistance)


def run_bench(name, main, errors):
    """Runs a bench's main; an expected error becomes one line on stderr and exit status 1."""
    try:
        main()
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def child_core_seconds():
    """User and system seconds of every finished child process, the ngspice and Icarus runs among them."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(deck, folder, name, failure=NGSPICE_FAILURE):
    """Writes name.sp in folder and runs ngspice on it in batch mode into name.log.

    A non-zero exit or any log line that failure matches fails the run.
    """
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    bad = [line.strip() for line in log.read_text(errors="replace").splitlines() if failure.search(line)]
    if done.returncode != 0 or bad:
        raise MeasurementError(f"ngspice failed on {path.name}: {bad[:2] or f'exit {done.returncode}'}; see {log}")


def run_icarus(top, sources, folder, name, plusargs=(), parameters=None):
    """Compiles sources (relative to the project) with iverilog for top and runs it with vvp.

    Returns vvp's output. A missing tool, a failed compile or a non-zero exit fails the run.
    """
    for program in ("iverilog", "vvp"):
        if shutil.which(program) is None:
            raise MeasurementError(f"{program} is not installed")
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [f"-P{top}.{key}={value}" for key, value in (parameters or {}).items()]
    command += [str(ROOT / source) for source in sources]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        log.write_text(built.stdout + built.stderr)
        raise MeasurementError(f"iverilog failed on {top}; see {log}")
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=folder)
    log.write_text(built.stdout + built.stderr + done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"vvp exited {done.returncode} on {top}; see {log}")
    return done.stdout


def printed_figures(output, names, source):
    """The named figures of a run's output, each printed exactly once as 'name = number'."""
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match[1] in names:
            if match[1] in found:
                raise MeasurementError(f"{match[1]} is printed twice in {source}")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasurementError(f"cannot read '{line.strip()}' in {source}") from None
            if not math.isfinite(found[match[1]]):
                raise MeasurementError(f"{match[1]} is not finite in {source}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{source} has no {', '.join(missing)}")
    return found


def compose_deck(template, header, netlist, stdcells=STDCELLS):
    """A plain bench deck with its ../circuits includes replaced by the sign-off header and netlist."""
    lines = template.split("\n")
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise MeasurementError("the deck has no title line")
    circuit = re.compile(r"^\s*\.include\s+\"?\.\./circuits/", re.IGNORECASE)
    body = [line for line in lines[1:] if not circuit.match(line)]
    if len(body) == len(lines) - 1:
        raise MeasurementError("the deck includes no circuit from ../circuits")
    includes = [f'.include "{header}"', f'.include "{netlist}"', f'.include "{os.path.expandvars(stdcells)}"']
    return "\n".join([lines[0]] + includes + body)
