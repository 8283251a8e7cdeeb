#!/usr/bin/env python3
"""Comparator model parameters from the transistor benches, and 200 calibrated model instances on them."""

import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import coverage  # noqa: E402
import delay_overdrive  # noqa: E402
import latch_offset  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import unit_mc  # noqa: E402

SOURCES = ["model/dt_comparator_model.sv", "rtl/dt_calibration.sv", "benches/model_population.sv"]
TOP = "tb_model_population"
COUNT = 64
INSTANCES = 200
SEED = 1

# The probe's first two passes, 4 mV and 0.8 mV steps, in two thirds of the time of all three. Against
# the third pass they moved the latch-stage sigma by at most 0.043 mV and the mean by at most 0.13 mV,
# at typ and fast with seeds 1 and 2.
LATCH_STEPS = latch_offset.STEPS[:2]

PARAMETERS = ("unit_sigma_mv", "latch_offset_sigma_mv", "latch_offset_mean_mv", "noise_sigma_mv",
              "t0_ps", "tau_ps", "vsat_mv")
POPULATION = ("uncal_sigma_mv", "residual_sigma_mv", "residual_max_mv", "unresolved", "cal_time_us")
BATCH_FIGURES = ("residual_batch_share", "residual_batch_median_mv", "unresolved_batch_mean")


class BenchError(RuntimeError):
    pass


# transistor benches

def transistor_parameters(environment):
    folder = pathlib.Path(environment["SIGNOFF_DIR"])
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    vdd = float(environment["SIGNOFF_VDD"])

    integration_time, level = noise.integration_point(folder, header, netlist, vdd)
    units, transconductance = unit_mc.unit_currents(folder, header, netlist, level)
    vn = noise.fixture_noise(folder, header, netlist, level, integration_time)

    before = measure.child_core_seconds()
    copies = latch_offset.copy_count(environment["SIGNOFF_HEADER"])
    offsets = latch_offset.latch_offsets(latch_offset.ramp_passes(environment, LATCH_STEPS, copies), copies)
    latch_sigma, latch_mean = (latch_offset.spread if copies > 1 else latch_offset.nominal_spread)(offsets)
    probe_seconds = measure.child_core_seconds() - before

    thresholds, _, law, worst = delay_overdrive.delay_fit(folder, header, netlist)

    print(f"* integration {integration_time * 1e12:.1f} ps, dip and din at {level:.4f} V halfway")
    print(f"* delay thresholds {thresholds[0]:+.4f} mV after outn, {thresholds[1]:+.4f} mV after outp")
    print(f"delay_fit_error_ps = {worst:.2f}")
    print(f"* latch-stage probe on {copies} {'copies' if copies > 1 else 'copy'}")
    print(f"latch_probe_core_s = {probe_seconds:.1f}")
    return {
        "unit_sigma_mv": unit_mc.unit_sigma(units, transconductance) * 1e3,
        "latch_offset_sigma_mv": latch_sigma,
        "latch_offset_mean_mv": latch_mean,
        "noise_sigma_mv": vn * 1e3,
        "t0_ps": law.t0_ps,
        "tau_ps": law.tau_ps,
        "vsat_mv": law.vsat_mv,
    }


# spread of the residual over populations

def batch_figures(parameters):
    """The search on the offset equation at the measured sigmas, over 200 batches of 200 instances.

    One fixed population is one draw of the residual, so the share of batches over the row's limit
    shows how much margin the design has at this corner and sample.
    """
    return coverage.batch_summary(parameters["unit_sigma_mv"], parameters["latch_offset_sigma_mv"],
                                  parameters["noise_sigma_mv"], COUNT,
                                  latch_mean=-parameters["latch_offset_mean_mv"])


# model population

def plusargs(parameters):
    # The probe reports the 50 % point, the input at which outp wins half the time. The model adds
    # its offset to the input, so its latch-stage mean is the negative of the probe's.
    values = {
        "sigma_unit_mv": parameters["unit_sigma_mv"],
        "sigma_latch_mv": parameters["latch_offset_sigma_mv"],
        "latch_mean_mv": -parameters["latch_offset_mean_mv"],
        "sigma_noise_mv": parameters["noise_sigma_mv"],
        "t0_ps": parameters["t0_ps"],
        "tau_ps": parameters["tau_ps"],
        "vsat_mv": parameters["vsat_mv"],
    }
    return [f"+{name}={value:.6g}" for name, value in values.items()] + [f"+instances={INSTANCES}", f"+seed={SEED}"]


def population_figures(output):
    """The population bench's figures, each printed once; unresolved must be a whole count."""
    figures = measure.printed_figures(output, POPULATION, "the population bench")
    count = figures["unresolved"]
    if count < 0 or count != int(count):
        raise BenchError(f"unresolved = {count:g} is not a whole count")
    return figures


def population(folder, parameters):
    output = measure.run_icarus(TOP, SOURCES, folder, "model_population", plusargs(parameters), {"COUNT": COUNT})
    return population_figures(output)


def main():
    environment = dict(os.environ)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VREF"):
        if not environment.get(key):
            raise BenchError(f"{key} is not set")

    parameters = transistor_parameters(environment)
    for name in PARAMETERS:
        # rounded first, so that a value a hair below zero prints as 0.0000
        print(f"{name} = {round(parameters[name], 4) + 0.0:.4f}")
    sys.stdout.flush()

    batches = batch_figures(parameters)
    print(f"* offset equation over {coverage.BATCHES} batches of {coverage.BATCH_INSTANCES} at COUNT = {COUNT}")
    for name in BATCH_FIGURES:
        print(f"{name} = {batches[name]:.4f}")

    figures = population(pathlib.Path(environment["SIGNOFF_DIR"]), parameters)
    print(f"* {INSTANCES} instances at COUNT = {COUNT}, seed {SEED}: " + " ".join(plusargs(parameters)[:7]))
    for name in POPULATION:
        value = figures[name]
        print(f"{name} = {int(value)}" if name == "unresolved" else f"{name} = {value:.4f}")


if __name__ == "__main__":
    measure.run_bench("model", main, (BenchError, measure.MeasurementError, measure.RawFileError,
                                      unit_mc.BenchError, latch_offset.BenchError, OSError, KeyError,
                                      ValueError))
