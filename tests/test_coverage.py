"""The word-search Monte Carlo against the coverage table of the architecture's revision after the first channel."""

import pathlib
import sys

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
