"""Unit offset sigma from 200 unit instances at the integration operating point."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
DECK = HERE / "unit_mc.sp"
COPIES = 25
TILT = 1e-3


class BenchError(RuntimeError):
    pass


def currents(folder, name):
    plot = measure.read_plot(folder / f"{name}.raw")
    return np.array([plot.vector(f"i(vdip{copy})")[0] for copy in range(1, COPIES + 1)])


def unit_sigma(unit_currents, transconductance):
    """Sigma of the centred unit offsets, from a (units, copies) array of currents.

    A unit's offset is its current error over its transconductance. Only the offsets about their
    copy's mean can be seen in any word, so the sigma is taken about each copy's mean, with 7 of
    every 8 degrees of freedom.
    """
    unit_currents = np.asarray(unit_currents, dtype=float)
    if unit_currents.ndim != 2 or unit_currents.shape[0] != measure.UNITS or unit_currents.shape[1] < 2:
        raise measure.MeasurementError(f"expected {measure.UNITS} units by several copies, got {unit_currents.shape}")
    if not transconductance > 0:
        raise measure.MeasurementError("the transconductance must be positive")
    offsets = unit_currents / transconductance
    centred = offsets - offsets.mean(axis=0)
    freedom = (measure.UNITS - 1) * unit_currents.shape[1]
    return float(np.sqrt(np.sum(centred ** 2) / freedom))


def unit_currents(folder, header, netlist, level):
    """Currents of the 200 units, (units, copies), and a unit's transconductance, with dip and din at level."""
    (folder / "unit_mc_bias.inc").write_text(f".param vmid={level:.6f}\n")
    measure.run_ngspice(measure.compose_deck(DECK.read_text(), header, netlist), folder, "unit_mc")
    units = np.array([currents(folder, f"unit{unit}") for unit in range(measure.UNITS)])
    # four units a side, each side's gates moved by half the tilt
    transconductance = float(np.mean(np.abs(currents(folder, "tilted") - currents(folder, "balanced")))) / (2 * TILT)
    if np.any(np.abs(units) < 1e-9):
        raise BenchError("a unit carries no current at the integration operating point")
    return units, transconductance
