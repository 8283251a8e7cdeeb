import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import delay_overdrive  # noqa: E402
import model  # noqa: E402
from measure import MeasurementError  # noqa: E402

OVERDRIVES = [0.1, 0.3, 1.0, 3.0, 10.0, 30.0, 100.0]


def law_points(t0=380.0, tau=50.0, vsat=30.0, overdrives=OVERDRIVES):
    """Both polarities of every overdrive, exactly on the delay law."""
    overdrives = [value for value in overdrives for _ in range(2)]
    delays = [t0 + tau * np.log(vsat / min(value, vsat)) for value in overdrives]
    return overdrives, delays


def log_text(points=None, threshold="threshold 0.00248047 0.00220703"):
    if points is None:
        points = [f"point {value * 1e-3:g} {600e-12 - 40e-12 * np.log(value):.6e} {595e-12 - 40e-12 * np.log(value):.6e}"
                  for value in OVERDRIVES]
    lines = ["Circuit: dapple-trip delay against overdrive, both polarities"]
    if threshold:
        lines.append(threshold)
    return "\n".join(lines + points) + "\n"


# delay-law fit

def test_fit_recovers_a_known_law():
    law, worst = delay_overdrive.fit_delay_law(*law_points())
    assert law.t0_ps == pytest.approx(380.0, rel=1e-6)
    assert law.tau_ps == pytest.approx(50.0, rel=1e-6)
    assert law.vsat_mv == pytest.approx(30.0, rel=1e-6)
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_fit_recovers_another_law():
    law, _ = delay_overdrive.fit_delay_law(*law_points(t0=200.0, tau=25.0, vsat=20.0, overdrives=OVERDRIVES + [300.0]))
    assert (law.t0_ps, law.tau_ps, law.vsat_mv) == pytest.approx((200.0, 25.0, 20.0), rel=1e-6)


def test_law_is_flat_above_saturation():
    law = delay_overdrive.DelayLaw(380.0, 50.0, 30.0)
    assert law.delay_ps([30.0, 100.0, -100.0]) == pytest.approx([380.0] * 3)
    assert float(law.delay_ps(3.0)) == pytest.approx(380.0 + 50.0 * np.log(10.0))


@pytest.mark.parametrize("errors", [(7.0, -3.0), (-3.0, 7.0), (-7.0, 3.0), (3.0, -7.0)])
def test_worst_error_is_the_largest_either_way(errors):
    overdrives, delays = law_points()
    delays = list(delays)
    # 3 mV and 10 mV lie between the small and the large overdrives, so they move only the error
    delays[overdrives.index(3.0)] += errors[0]
    delays[overdrives.index(10.0)] += errors[1]
    law, worst = delay_overdrive.fit_delay_law(overdrives, delays)
    assert law.tau_ps == pytest.approx(50.0, rel=1e-6)
    assert worst == pytest.approx(7.0, rel=1e-6)


def test_order_of_the_points_does_not_matter():
    overdrives, delays = law_points()
    forward = delay_overdrive.fit_delay_law(overdrives, delays)
    backward = delay_overdrive.fit_delay_law(overdrives[::-1], delays[::-1])
    assert (backward[0].t0_ps, backward[0].tau_ps, backward[0].vsat_mv) == pytest.approx(
        (forward[0].t0_ps, forward[0].tau_ps, forward[0].vsat_mv))


def test_delay_falling_with_smaller_overdrive_fails():
    overdrives, delays = law_points()
    with pytest.raises(MeasurementError, match="not positive"):
        delay_overdrive.fit_delay_law(overdrives, [1000.0 - delay for delay in delays])


@pytest.mark.parametrize("keep", [
    [0.1, 3.0, 10.0, 30.0, 100.0],
    [0.1, 0.3, 1.0, 3.0, 10.0],
])
def test_missing_small_or_large_overdrives_fail(keep):
    overdrives, delays = law_points(overdrives=keep)
    with pytest.raises(MeasurementError):
        delay_overdrive.fit_delay_law(overdrives, delays)


@pytest.mark.parametrize("change", ["nan", "negative", "short"])
def test_bad_points_fail(change):
    overdrives, delays = law_points()
    if change == "nan":
        delays[0] = float("nan")
    elif change == "negative":
        delays[3] = -1.0
    else:
        delays = delays[:-1]
    with pytest.raises(MeasurementError):
        delay_overdrive.fit_delay_law(overdrives, delays)


# the run's log

def test_deck_lists_the_overdrives():
    assert delay_overdrive.deck_overdrives(delay_overdrive.DECK.read_text()) == pytest.approx(OVERDRIVES)


def test_log_reads_back():
    thresholds, points = delay_overdrive.read_points(log_text(), OVERDRIVES)
    assert thresholds == pytest.approx((2.48047, 2.20703))
    assert list(points) == pytest.approx(OVERDRIVES)
    assert points[1.0] == pytest.approx((600.0, 595.0))


def test_missing_point_fails():
    lines = log_text().splitlines()
    text = "\n".join(line for line in lines if not line.startswith("point 0.01 "))
    with pytest.raises(MeasurementError, match="expected"):
        delay_overdrive.read_points(text, OVERDRIVES)


def test_repeated_point_fails():
    text = log_text() + "point 0.001 5e-10 5e-10\n"
    with pytest.raises(MeasurementError, match="twice"):
        delay_overdrive.read_points(text, OVERDRIVES)


def test_garbled_point_fails():
    text = log_text().replace("point 0.001 ", "point 0.001 5.0e-1x0 ", 1)
    with pytest.raises(MeasurementError):
        delay_overdrive.read_points(text, OVERDRIVES)


@pytest.mark.parametrize("threshold", ["", "threshold 0.0239999 0.001", "threshold 0.001 nan"])
def test_missing_or_edge_threshold_fails(threshold):
    with pytest.raises(MeasurementError):
        delay_overdrive.read_points(log_text(threshold=threshold), OVERDRIVES)


# population figures

POPULATION_LOG = """* instance 0: 3.1000 mV before, 0.2000 mV after, resolved
uncal_sigma_mv = 3.91
residual_sigma_mv = 0.84
residual_max_mv = 7.2
unresolved = 3
cal_time_us = 17.93
"""


def test_population_figures_read_back():
    figures = model.population_figures(POPULATION_LOG)
    assert figures == {"uncal_sigma_mv": 3.91, "residual_sigma_mv": 0.84, "residual_max_mv": 7.2,
                       "unresolved": 3.0, "cal_time_us": 17.93}


@pytest.mark.parametrize("text", [
    POPULATION_LOG.replace("unresolved = 3\n", ""),
    POPULATION_LOG.replace("0.84", "0.8.4"),
    POPULATION_LOG.replace("7.2", "nan"),
    POPULATION_LOG.replace("unresolved = 3", "unresolved = 2.5"),
    POPULATION_LOG.replace("unresolved = 3", "unresolved = -1"),
    POPULATION_LOG + "residual_sigma_mv = 0.91\n",
    "",
])
def test_missing_or_garbled_population_figures_fail(text):
    with pytest.raises((model.BenchError, MeasurementError)):
        model.population_figures(text)


def test_plusargs_carry_every_parameter_and_the_model_sign():
    parameters = {"unit_sigma_mv": 4.0, "latch_offset_sigma_mv": 2.5, "latch_offset_mean_mv": 0.3,
                  "noise_sigma_mv": 0.2, "t0_ps": 380.0, "tau_ps": 50.0, "vsat_mv": 30.0}
    arguments = dict(argument[1:].split("=") for argument in model.plusargs(parameters))
    assert set(arguments) == {"sigma_unit_mv", "sigma_latch_mv", "latch_mean_mv", "sigma_noise_mv",
                              "t0_ps", "tau_ps", "vsat_mv", "instances", "seed"}
    assert float(arguments["latch_mean_mv"]) == -0.3
    assert float(arguments["sigma_unit_mv"]) == 4.0
    assert arguments["instances"] == "200"


def test_batch_search_takes_the_measured_sigmas_and_the_model_sign(monkeypatch):
    parameters = {"unit_sigma_mv": 6.0, "latch_offset_sigma_mv": 2.5, "latch_offset_mean_mv": 0.3,
                  "noise_sigma_mv": 0.45, "t0_ps": 380.0, "tau_ps": 50.0, "vsat_mv": 30.0}
    calls = []
    monkeypatch.setattr(model.coverage, "batch_summary",
                        lambda *arguments, **options: calls.append((arguments, options)) or {})
    model.batch_figures(parameters)
    (arguments, options), = calls
    assert arguments == (6.0, 2.5, 0.45, model.COUNT)
    assert options == {"latch_mean": -0.3}


def test_batch_share_grows_with_the_latch_stage_sigma():
    parameters = {"unit_sigma_mv": 4.0, "latch_offset_sigma_mv": 1.0, "latch_offset_mean_mv": 0.0,
                  "noise_sigma_mv": 0.2}
    small = model.batch_figures(parameters)
    large = model.batch_figures(dict(parameters, latch_offset_sigma_mv=3.0))
    assert small["residual_batch_share"] < 0.05 < large["residual_batch_share"]
