#!/usr/bin/env python3
"""Comparator model parameters from the transistor benches, and 200 calibrated model instances on them."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import delay_overdrive  # noqa: E402
import latch_offset  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import unit_mc  # noqa: E402

ROOT = HERE.parent
SOURCES = [ROOT / "model" / "dt_comparator_model.sv", ROOT / "rtl" / "dt_calibration.sv",
           ROOT / "benches" / "model_population.sv"]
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
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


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

    points = latch_offset.ramp_passes(environment, LATCH_STEPS)
    latch_sigma, latch_mean = latch_offset.spread(latch_offset.latch_offsets(points))

    thresholds, _, law, worst = delay_overdrive.delay_fit(folder, header, netlist)

    print(f"* integration {integration_time * 1e12:.1f} ps, dip and din at {level:.4f} V halfway")
    print(f"* delay thresholds {thresholds[0]:+.4f} mV after outn, {thresholds[1]:+.4f} mV after outp")
    print(f"delay_fit_error_ps = {worst:.2f}")
    return {
        "unit_sigma_mv": unit_mc.unit_sigma(units, transconductance) * 1e3,
        "latch_offset_sigma_mv": latch_sigma,
        "latch_offset_mean_mv": latch_mean,
        "noise_sigma_mv": vn * 1e3,
        "t0_ps": law.t0_ps,
        "tau_ps": law.tau_ps,
        "vsat_mv": law.vsat_mv,
    }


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


def read_figures(text, names):
    """Each named figure exactly once as "name = number"; integer counts must be whole."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"garbled figure '{line.strip()}'") from None
        if number != number or number in (float("inf"), float("-inf")):
            raise BenchError(f"{name} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the population bench did not print {', '.join(missing)}")
    if found.get("unresolved", 0.0) != int(found.get("unresolved", 0.0)):
        raise BenchError("unresolved is not a whole count")
    return found


def population(folder, parameters):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    for source in SOURCES:
        if not source.is_file():
            raise BenchError(f"{source.relative_to(ROOT)} is missing")

    compiled = folder / "model_population.vvp"
    compile_log = folder / "model_population_compile.log"
    with open(compile_log, "w") as stream:
        done = subprocess.run(["iverilog", "-g2012", "-s", TOP, f"-P{TOP}.COUNT={COUNT}", "-o", str(compiled)]
                              + [str(source) for source in SOURCES], stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed, exit {done.returncode}; see {compile_log}")

    run_log = folder / "model_population.log"
    done = subprocess.run(["vvp", "-n", str(compiled)] + plusargs(parameters), cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    run_log.write_text(done.stdout)
    if done.returncode != 0 or re.search(r"^\s*(FATAL|ERROR)", done.stdout, re.MULTILINE):
        raise BenchError(f"vvp failed, exit {done.returncode}; see {run_log}")
    return read_figures(done.stdout, POPULATION)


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

    figures = population(pathlib.Path(environment["SIGNOFF_DIR"]), parameters)
    print(f"* {INSTANCES} instances at COUNT = {COUNT}, seed {SEED}: " + " ".join(plusargs(parameters)[:7]))
    for name in POPULATION:
        value = figures[name]
        print(f"{name} = {int(value)}" if name == "unresolved" else f"{name} = {value:.4f}")


if __name__ == "__main__":
    measure.run_bench("model", main, (BenchError, measure.MeasurementError, measure.RawFileError,
                                      unit_mc.BenchError, latch_offset.BenchError, subprocess.SubprocessError,
                                      OSError, KeyError, ValueError))
