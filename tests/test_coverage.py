"""The word-search Monte Carlo against the coverage table of the architecture's revision after the first channel."""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import coverage  # noqa: E402


def test_words_are_the_seventy_of_popcount_four_in_ascending_order():
    assert len(coverage.WORDS) == 70
    assert coverage.WORDS[0] == 0b0000_1111 and coverage.WORDS[-1] == 0b1111_0000
    assert all(a < b for a, b in zip(coverage.WORDS, coverage.WORDS[1:]))
    assert (coverage.SIGNS.sum(axis=1) == 0).all()


# the table gives 0.19 mV and none unresolved at sigma_L 0.75 mV and sigma_n 1 mV, and
# 0.25 mV with 0.35 % unresolved at sigma_L 1.5 mV and sigma_n 0.3 mV, COUNT 64, sigma_unit 4 mV
def test_residual_matches_the_table():
    figures = coverage.summary(4.0, 0.75, 1.0, 64)
    assert figures["residual_sigma_mv"] == pytest.approx(0.19, abs=0.03)
    assert figures["unresolved_pct"] < 0.05


def test_unresolved_share_matches_the_table():
    figures = coverage.summary(4.0, 1.5, 0.3, 64)
    assert figures["residual_sigma_mv"] == pytest.approx(0.25, abs=0.05)
    assert 0.2 < figures["unresolved_pct"] < 0.5


def test_uncalibrated_sigma_is_that_of_the_equation():
    # (1/4) of a sum of 8 unit offsets, plus the latch stage
    figures = coverage.summary(4.0, 1.5, 1.0, 4)
    assert figures["uncalibrated_sigma_mv"] == pytest.approx((8 * 16 / 16 + 1.5 ** 2) ** 0.5, rel=0.03)


def test_a_silent_detector_leaves_every_instance_unresolved():
    residual, resolved, uncalibrated = coverage.search(4.0, 1.5, 1e-6, 64, instances=2000)
    assert resolved.mean() < 0.01
    # an unresolved instance keeps the first word
    assert (residual[~resolved] == uncalibrated[~resolved]).all()


def test_bad_sigmas_fail():
    with pytest.raises(ValueError):
        coverage.search(4.0, 1.5, 0.0, 64)
    with pytest.raises(ValueError):
        coverage.search(-1.0, 1.5, 1.0, 64)


# Batches of 200 against the table of the architecture's revision after the drawn core (200 batches,
# V_L centred): 1.12 mV median and 65 % over 1 mV at sigma_unit 4, sigma_L 2.5 and sigma_n 0.2 mV;
# 0.18 mV and none over at 5.5, 2 and 0.5 mV.
def test_batch_share_matches_the_table():
    poor = coverage.batch_summary(4.0, 2.5, 0.2, 64)
    assert 0.5 < poor["residual_batch_share"] < 0.8
    assert poor["residual_batch_median_mv"] == pytest.approx(1.12, abs=0.12)
    assert 5.0 < poor["unresolved_batch_mean"] < 12.0
    good = coverage.batch_summary(5.5, 2.0, 0.5, 64)
    assert good["residual_batch_share"] < 0.03
    assert good["residual_batch_median_mv"] == pytest.approx(0.18, abs=0.05)


def test_batch_sigma_is_the_rms_of_its_own_instances():
    sigmas, unresolved = coverage.batches(4.0, 1.5, 0.3, 64, number=3, instances=50)
    residual, resolved, _ = coverage.search(4.0, 1.5, 0.3, 64, instances=150)
    assert sigmas == pytest.approx(np.sqrt(np.mean(residual.reshape(3, 50) ** 2, axis=1)), rel=1e-12)
    assert list(unresolved) == list(np.sum(~resolved.reshape(3, 50), axis=1))


def test_a_latch_mean_moves_every_instance():
    _, _, centred = coverage.search(4.0, 1.5, 0.3, 64, instances=4000)
    _, _, shifted = coverage.search(4.0, 1.5, 0.3, 64, instances=4000, latch_mean=2.0)
    assert shifted - centred == pytest.approx(np.full(4000, 2.0), abs=1e-12)


def test_an_empty_batch_fails():
    with pytest.raises(ValueError):
        coverage.batches(4.0, 1.5, 0.3, 64, number=0)
    with pytest.raises(ValueError):
        coverage.batches(4.0, 1.5, 0.3, 64, instances=1)
