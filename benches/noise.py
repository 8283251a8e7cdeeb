#!/usr/bin/env python3
"""Input-referred noise of the first stage, a .noise estimate at mid-integration."""

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
INTEGRATION_DECK = HERE / "noise_integration.sp"
FIXTURE_DECK = HERE / "noise_fixture.sp"


def integration_point(folder, header, netlist, vdd):
    """T_int from clkc rising until the latch pair has split by 10 % of vdd, and dip/din's level halfway.

    The first stage integrates until the latch stage has taken the decision, so the split
    ends T_int. The fixture then holds dip and din where they stand at mid-integration.
    """
    measure.run_ngspice(measure.compose_deck(INTEGRATION_DECK.read_text(), header, netlist), folder, "integration")
    plot = measure.read_plot(folder / "integration.raw", "tran")
    time = plot.time
    edges = measure.rising_edges(time, plot.vector("clkc"), vdd / 2)
    if len(edges) < 3:
        raise measure.MeasurementError("fewer than three clkc edges in the integration run")
    start = edges[2]
    split = np.abs(plot.vector("xlat.lp") - plot.vector("xlat.ln"))
    after = time > start
    crossings = measure.rising_edges(time[after], split[after], 0.1 * vdd)
    if not len(crossings):
        raise measure.MeasurementError("the latch pair never split after the third edge")
    moment = crossings[0]
    middle = 0.5 * (start + moment)
    level = 0.5 * float(measure.sample(time, plot.vector("dip") + plot.vector("din"), [middle])[0])
    return moment - start, level


def fixture_noise(folder, header, netlist, vtrip, integration_time, series_ohms=0.0, series_noisy=True):
    """Input-referred noise over 0 to 1/(2 T_int), with the input network's own filtering kept.

    ngspice refers the output noise to the input through the whole gain, which falls above the
    pole of the input resistance with the unit gates. Noise that this pole filters would then be
    restored, and the first stage's own noise raised. Multiplying by the input network's response
    (the ac run's unit gate difference) refers it through the first stage alone.
    """
    # no series resistor is a noiseless 1 mOhm
    resistance, noisy = (series_ohms, int(series_noisy)) if series_ohms > 0 else (1e-3, 0)
    (folder / "noise_bias.inc").write_text(f".param vtrip={vtrip:.6f} rseries={resistance:g} rnoisy={noisy}\n")
    measure.run_ngspice(measure.compose_deck(FIXTURE_DECK.read_text(), header, netlist), folder, "fixture")
    plot = measure.read_plot(folder / "fixture.raw", "noise")
    gates = measure.read_plot(folder / "fixture_gates.raw", "ac")
    if len(gates.scale) != len(plot.scale) or np.max(np.abs(np.real(gates.scale) / plot.scale - 1)) > 1e-6:
        raise measure.MeasurementError("the fixture's ac and noise runs have different frequencies")
    response = np.abs(gates.vector("gates"))
    return measure.integrated_noise(plot.scale, np.abs(plot.vector("inoise_spectrum")) * response, integration_time)


def estimate(folder, header, netlist, vdd, series_ohms=0.0, integration_scale=1.0):
    integration_time, vtrip = integration_point(folder, header, netlist, vdd)
    vn = fixture_noise(folder, header, netlist, vtrip, integration_scale * integration_time, series_ohms)
    return integration_time, vtrip, vn


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--series-ohms", type=float, default=0.0, help="resistor in series with inp, for the known-answer check")
    parser.add_argument("--integration-scale", type=float, default=1.0, help="multiplies T_int, for the known-answer check")
    arguments = parser.parse_args()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    integration_time, vtrip, vn = estimate(folder, header, netlist, vdd, arguments.series_ohms, arguments.integration_scale)
    print(f"t_int_ps = {integration_time * 1e12:.2f}")
    print(f"mid_level_v = {vtrip:.4f}")
    print(f"vn_mv = {vn * 1e3:.4f}")


if __name__ == "__main__":
    measure.run_bench("noise", main, (measure.MeasurementError, measure.RawFileError, KeyError))
