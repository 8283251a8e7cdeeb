"""Known answers of the noise fixture: a series resistor adds 4kTR over the band, and T_int sets the band."""

import math
import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import noise  # noqa: E402

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
VDD = 1.2
TEMPERATURE = 25.0


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    if not KIT.is_dir():
        pytest.fail(f"the kit's ngspice models are missing under {KIT}")
    folder = tmp_path_factory.mktemp("noise")
    (folder / ".spiceinit").write_text("\n".join(
        ["set num_threads=1"] + [f"osdi {path}" for path in sorted((KIT / "osdi").glob("*.osdi"))]) + "\n")
    # the kit's models load from the fixture's own .spiceinit, for these tests only
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SPICE_USERINIT_DIR", str(folder))
        header = folder / "header.spice"
        header.write_text("\n".join([
            f".lib {KIT}/models/cornerMOSlv.lib mos_tt",
            f".temp {TEMPERATURE}", f".param vdd={VDD} vref=0.6", ""]))
        netlist = folder / "cells.spice"
        netlist.write_text("".join((ROOT / "circuits" / f"{cell}.sp").read_text()
                                   for cell in ("dt_clock_buffer", "dt_comparator", "dt_latch")))
        integration_time, level = noise.integration_point(folder, header, netlist, VDD)
        yield folder, header, netlist, integration_time, level


def test_integration_point_is_plausible(setup):
    _, _, _, integration_time, level = setup
    assert 50e-12 < integration_time < 1e-9
    assert 0.2 < level < VDD


def test_series_resistor_adds_its_thermal_noise(setup):
    folder, header, netlist, integration_time, level = setup
    resistance = 10e3
    # the same resistor without its noise loads the input alike, so the difference is its noise alone
    plain = noise.fixture_noise(folder, header, netlist, level, integration_time, resistance, series_noisy=False)
    loaded = noise.fixture_noise(folder, header, netlist, level, integration_time, resistance)
    expected = measure.thermal_noise_density(resistance, TEMPERATURE) ** 2 / (2 * integration_time)
    assert loaded ** 2 - plain ** 2 == pytest.approx(expected, rel=0.05)


def test_doubled_integration_time_lowers_estimate_by_root_two(setup):
    folder, header, netlist, integration_time, level = setup
    single = noise.fixture_noise(folder, header, netlist, level, integration_time)
    double = noise.fixture_noise(folder, header, netlist, level, 2 * integration_time)
    assert single / double == pytest.approx(math.sqrt(2), rel=0.05)


def test_missing_spectrum_fails(setup, tmp_path):
    (tmp_path / "fixture.raw").write_text("Title: empty\n")
    with pytest.raises(measure.RawFileError):
        measure.read_plot(tmp_path / "fixture.raw", "noise")
