"""Known answers of the noise fixture: a series resistor adds 4kTR over the band below its pole, and T_int sets the band."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import noise  # noqa: E402
import kit_models  # noqa: E402

VDD = 1.2
TEMPERATURE = 25.0


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    header, netlist = kit_models.write_folder(folder, [f".temp {TEMPERATURE}", f".param vdd={VDD} vref=0.6"])
    # the kit's models load from the fixture's own .spiceinit, for these tests only
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SPICE_USERINIT_DIR", str(folder))
        integration_time, level = noise.integration_point(folder, header, netlist, VDD)
        yield folder, header, netlist, integration_time, level


def test_integration_point_is_plausible(setup):
    _, _, _, integration_time, level = setup
    assert 50e-12 < integration_time < 1e-9
    assert 0.2 < level < VDD


def gate_band_power(folder, integration_time):
    """Integral of the unit gates' squared response to the input over the band, in hertz."""
    gates = measure.read_plot(folder / "fixture_gates.raw", "ac")
    return measure.integrated_noise(np.real(gates.scale), np.abs(gates.vector("gates")), integration_time) ** 2


def test_series_resistor_adds_its_thermal_noise_as_the_gates_see_it(setup):
    folder, header, netlist, integration_time, level = setup
    # 200 Ohm, far below the input resistors and gate switches, so the response hardly moves with it
    resistance = 200.0
    # the same resistor without its noise loads the input alike, so the difference is its noise alone
    plain = noise.fixture_noise(folder, header, netlist, level, integration_time, resistance, series_noisy=False)
    loaded = noise.fixture_noise(folder, header, netlist, level, integration_time, resistance)
    expected = measure.thermal_noise_density(resistance, TEMPERATURE) ** 2 * gate_band_power(folder, integration_time)
    assert loaded ** 2 - plain ** 2 == pytest.approx(expected, rel=0.05)
    # the input resistors' pole with the gates lies inside the band, so the gates see part of 4kTR over it
    unfiltered = measure.thermal_noise_density(resistance, TEMPERATURE) ** 2 / (2 * integration_time)
    assert 0.1 * unfiltered < expected < unfiltered


def test_noise_beyond_the_input_pole_is_filtered(setup):
    folder, header, netlist, integration_time, level = setup
    # 20 kOhm with the gate capacitance has its pole inside the band, which filters its noise as the signal
    resistance = 20e3
    plain = noise.fixture_noise(folder, header, netlist, level, integration_time, resistance, series_noisy=False)
    loaded = noise.fixture_noise(folder, header, netlist, level, integration_time, resistance)
    unfiltered = measure.thermal_noise_density(resistance, TEMPERATURE) ** 2 / (2 * integration_time)
    assert 0.02 * unfiltered < loaded ** 2 - plain ** 2 < 0.5 * unfiltered


def test_doubled_integration_time_lowers_estimate(setup):
    folder, header, netlist, integration_time, level = setup
    # white noise would fall by root two; the gate switches' filtered noise falls less
    single = noise.fixture_noise(folder, header, netlist, level, integration_time)
    double = noise.fixture_noise(folder, header, netlist, level, 2 * integration_time)
    assert 1.15 < single / double < math.sqrt(2) * 1.02


def test_missing_spectrum_fails(setup, tmp_path):
    (tmp_path / "fixture.raw").write_text("Title: empty\n")
    with pytest.raises(measure.RawFileError):
        measure.read_plot(tmp_path / "fixture.raw", "noise")
