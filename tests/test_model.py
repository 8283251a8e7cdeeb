"""The comparator model's population and offset benches on cases with known answers."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "dt_calibration.sv", ROOT / "model" / "dt_comparator_model.sv",
           ROOT / "benches" / "model_population.sv"]

DECISION = ["+sigma_noise_mv=0.2", "+t0_ps=300", "+tau_ps=40", "+vsat_mv=50"]
REQUIRED = ["sigma_unit_mv", "sigma_latch_mv", "latch_mean_mv", "sigma_noise_mv", "t0_ps", "tau_ps", "vsat_mv"]

# units 1 to 8 mV and a 0.5 mV latch stage
UNITS = [f"+delta{unit}_mv={unit + 1}" for unit in range(8)] + ["+latch_mv=0.5"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


@pytest.fixture(scope="session")
def benches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    compiled = {}
    for top in ("tb_model_population", "tb_model_offsets"):
        compiled[top] = folder / f"{top}.vvp"
        result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(compiled[top]),
                                 *map(str, SOURCES)], capture_output=True, text=True)
        if result.returncode != 0:
            pytest.fail(f"iverilog exited {result.returncode}\n{result.stdout}\n{result.stderr}")
    return compiled


def simulate(vvp, *plusargs):
    result = subprocess.run([tool("vvp"), "-n", str(vvp), *plusargs], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?[\d.]+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stdout + result.stderr


def population(benches, *plusargs):
    returncode, figures, output = simulate(benches["tb_model_population"], *plusargs)
    assert returncode == 0, output
    for name in ("uncal_sigma_mv", "residual_sigma_mv", "residual_max_mv", "unresolved", "cal_time_us"):
        assert name in figures, f"the bench printed no {name}\n{output}"
    return figures


def test_no_mismatch_leaves_no_offset(benches):
    figures = population(benches, "+instances=6", "+sigma_unit_mv=0", "+sigma_latch_mv=0",
                         "+latch_mean_mv=0", *DECISION)
    assert figures["uncal_sigma_mv"] == 0.0
    assert figures["residual_sigma_mv"] == 0.0
    assert figures["residual_max_mv"] == 0.0
    assert figures["unresolved"] == 0


def test_latch_offset_outside_the_span_leaves_every_instance_unresolved(benches):
    # 8 units of 1 mV sigma move a word by a few mV, far short of 50 mV
    figures = population(benches, "+instances=6", "+sigma_unit_mv=1", "+sigma_latch_mv=0",
                         "+latch_mean_mv=50", *DECISION)
    assert figures["unresolved"] == 6
    # an unresolved instance keeps the reset word
    assert figures["residual_sigma_mv"] == figures["uncal_sigma_mv"]
    assert 45.0 < figures["residual_max_mv"] < 55.0


def test_calibration_time_is_fixed_by_count(benches):
    # release 0.3 of a period after a rising edge, 5 + 70 * 64 rising edges, done on the falling edge after
    figures = population(benches, "+instances=2", "+sigma_unit_mv=4", "+sigma_latch_mv=2",
                         "+latch_mean_mv=0", *DECISION)
    assert figures["cal_time_us"] == pytest.approx((5 + 70 * 64 - 0.3 + 0.5) * 4e-3, abs=1e-4)


def test_seeds_are_fixed(benches):
    plusargs = ["+instances=4", "+sigma_unit_mv=4", "+sigma_latch_mv=2", "+latch_mean_mv=0", *DECISION]
    first = population(benches, *plusargs)
    assert population(benches, *plusargs) == first
    assert population(benches, "+seed=2", *plusargs)["uncal_sigma_mv"] != first["uncal_sigma_mv"]


def test_offsets_of_hand_computed_words(benches):
    returncode, figures, output = simulate(benches["tb_model_offsets"], *UNITS, "+words=0f,f0 55,0x33")
    assert returncode == 0, output
    # 0f: (1 + 2 + 3 + 4 - 5 - 6 - 7 - 8) / 4 + 0.5; 33: (1 + 2 - 3 - 4 + 5 + 6 - 7 - 8) / 4 + 0.5
    assert figures == {"offset_0f_mv": -3.5, "offset_f0_mv": 4.5, "offset_55_mv": -0.5, "offset_33_mv": -1.5}


@pytest.mark.parametrize("missing", REQUIRED)
def test_missing_plusarg_fails(benches, missing):
    plusargs = {"sigma_unit_mv": 4, "sigma_latch_mv": 2, "latch_mean_mv": 0, "sigma_noise_mv": 0.2,
                "t0_ps": 300, "tau_ps": 40, "vsat_mv": 50}
    del plusargs[missing]
    returncode, figures, output = simulate(benches["tb_model_population"], "+instances=2",
                                           *(f"+{name}={value}" for name, value in plusargs.items()))
    assert returncode != 0
    assert f"+{missing}= is missing" in output
    assert "residual_sigma_mv" not in figures


@pytest.mark.parametrize("plusargs", [UNITS, UNITS[1:] + ["+words=0f"], UNITS + ["+words=1ff"]])
def test_offsets_bench_refuses_incomplete_input(benches, plusargs):
    returncode, figures, output = simulate(benches["tb_model_offsets"], *plusargs)
    assert returncode != 0, output
    assert not figures
