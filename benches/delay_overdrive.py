"""Decision delay against overdrive, and the model's delay law fitted to it."""

import math
import pathlib
import re
import sys
from dataclasses import dataclass

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402

DECK = HERE / "delay_overdrive.sp"

# tau from the overdrives up to SMALL_MV, t0 from those from LARGE_MV up
SMALL_MV = 1.0
LARGE_MV = 30.0

# a threshold this close to the end of the deck's +-24 mV bisection lies outside it
SEARCH_MV = 24.0 - 0.05

POINT = re.compile(r"^point\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
THRESHOLD = re.compile(r"^threshold\s+(\S+)\s+(\S+)\s*$")
OVERDRIVES = re.compile(r"^\s*foreach\s+overdrive\s+(.+)$", re.MULTILINE)


@dataclass
class DelayLaw:
    t0_ps: float
    tau_ps: float
    vsat_mv: float

    def delay_ps(self, overdrive_mv):
        magnitude = np.abs(np.asarray(overdrive_mv, dtype=float))
        return self.t0_ps + self.tau_ps * np.log(self.vsat_mv / np.minimum(magnitude, self.vsat_mv))


def fit_delay_law(overdrives_mv, delays_ps, small_mv=SMALL_MV, large_mv=LARGE_MV):
    """t0 + tau ln(V_sat/|V|) below V_sat and t0 above, and the worst error of the points against it.

    tau is the least-squares slope of delay against ln(1/|V|) over the small overdrives, t0 the mean
    delay of the large ones, and V_sat the overdrive where the two lines meet. Points may repeat an
    overdrive, one for each polarity.
    """
    overdrives = np.abs(np.asarray(overdrives_mv, dtype=float))
    delays = np.asarray(delays_ps, dtype=float)
    if overdrives.shape != delays.shape or overdrives.ndim != 1:
        raise measure.MeasurementError("overdrives and delays differ in shape")
    if not (np.all(np.isfinite(overdrives)) and np.all(np.isfinite(delays))):
        raise measure.MeasurementError("a delay point is not finite")
    if np.any(overdrives <= 0) or np.any(delays <= 0):
        raise measure.MeasurementError("overdrives and delays must be positive")

    small = overdrives <= small_mv
    large = overdrives >= large_mv
    if np.unique(overdrives[small]).size < 2:
        raise measure.MeasurementError(f"fewer than two overdrives up to {small_mv:g} mV for tau")
    if not np.any(large):
        raise measure.MeasurementError(f"no overdrive from {large_mv:g} mV up for t0")

    slope, intercept = np.polyfit(np.log(1.0 / overdrives[small]), delays[small], 1)
    if not slope > 0:
        raise measure.MeasurementError(f"tau of {slope:.4g} ps is not positive")
    t0 = float(np.mean(delays[large]))
    law = DelayLaw(t0, float(slope), float(math.exp((intercept - t0) / slope)))
    return law, measure.worst_error(law.delay_ps(overdrives), delays)


def deck_overdrives(deck_text):
    """Overdrives in mV of the deck's foreach loop."""
    found = OVERDRIVES.findall(deck_text)
    if len(found) != 1:
        raise measure.MeasurementError("the deck has no single foreach loop over the overdrive")
    try:
        return [float(value) * 1e3 for value in found[0].split()]
    except ValueError:
        raise measure.MeasurementError(f"garbled overdrive list '{found[0]}'") from None


def read_points(log_text, expected_mv):
    """Thresholds in mV, and each expected overdrive's delays in ps for outp and outn, from the run's log."""
    thresholds = []
    points = {}
    for line in log_text.splitlines():
        match = THRESHOLD.match(line)
        if match:
            thresholds.append(_numbers(match.groups(), line, 1e3))
            continue
        match = POINT.match(line)
        if match:
            overdrive, rising, falling = _numbers(match.groups(), line, 1.0)
            key = round(overdrive * 1e3, 9)
            if key in points:
                raise measure.MeasurementError(f"overdrive {key:g} mV appears twice")
            points[key] = (rising * 1e12, falling * 1e12)

    if len(thresholds) != 1:
        raise measure.MeasurementError(f"{len(thresholds)} threshold lines where one was expected")
    for value in thresholds[0]:
        if abs(value) > SEARCH_MV:
            raise measure.MeasurementError(f"threshold {value:+.3f} mV at the end of the bisection window")
    expected = [round(value, 9) for value in expected_mv]
    missing = [value for value in expected if value not in points]
    if missing or len(points) != len(expected):
        raise measure.MeasurementError(
            f"delay points for {sorted(points)} mV where {expected} were expected")
    return thresholds[0], {value: points[value] for value in expected}


def _numbers(fields, line, scale):
    try:
        values = tuple(float(field) * scale for field in fields)
    except ValueError:
        raise measure.MeasurementError(f"garbled line '{line.strip()}'") from None
    if not all(math.isfinite(value) for value in values):
        raise measure.MeasurementError(f"non-finite value in '{line.strip()}'")
    return values


def fit_points(points):
    """The delay law fitted to {overdrive: (outp delay, outn delay)}, and its worst error."""
    overdrives = [value for value in points for _ in range(2)]
    delays = [delay for value in points for delay in points[value]]
    return fit_delay_law(overdrives, delays)


def delay_fit(folder, header, netlist):
    """Thresholds, delays and the fitted law of the core at the sample under test."""
    text = DECK.read_text()
    measure.run_ngspice(measure.compose_deck(text, header, netlist), folder, "delay_overdrive")
    thresholds, points = read_points((folder / "delay_overdrive.log").read_text(errors="replace"),
                                     deck_overdrives(text))
    law, worst = fit_points(points)
    return thresholds, points, law, worst
