"""The trip deck is wired as dt_channel, apart from the bench noise source in the inp line."""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trip  # noqa: E402


def logical_lines(path):
    text = path.read_text()
    text = re.sub(r"\n\+", " ", text)
    return [re.sub(r"\s*;.*", "", line).strip() for line in text.split("\n") if line.strip() and not line.startswith("*")]


def instances(lines):
    """{name: (model, nodes)} of the subcircuit instances among the lines."""
    found = {}
    for line in lines:
        words = line.split()
        if words[0].lower().startswith("x"):
            assert words[0] not in found, f"{words[0]} appears twice"
            found[words[0].lower()] = (words[-1].lower(), tuple(word.lower() for word in words[1:-1]))
    return found


def channel():
    lines = logical_lines(ROOT / "circuits" / "dt_channel.sp")
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt dt_channel"))
    end = next(i for i, line in enumerate(lines) if i > start and line.lower().startswith(".ends"))
    return instances(lines[start + 1:end])


def trip_deck(path=ROOT / "benches" / "trip.sp", tmp_path=None):
    """The deck's instances and its noise sources, with the noise include written as trip.py writes it."""
    lines = logical_lines(path)
    if f".include {trip.NOISE_INCLUDE}" in lines:
        assert tmp_path is not None
        include = tmp_path / trip.NOISE_INCLUDE
        include.write_text(trip.noise_source(1e-3, 1))
        lines += logical_lines(include)
    top = [line for line in lines if not line.startswith(".")]
    sources = [line.split() for line in top if line.lower().startswith("vnoise")]
    return instances(top), sources


def merged(deck, sources):
    """The deck's instances with the noise source's two nodes taken as one."""
    assert len(sources) == 1, "the trip deck needs exactly one noise source"
    _, plus, minus, *_ = sources[0]
    rename = {minus.lower(): plus.lower()}
    return {name: (model, tuple(rename.get(node, node) for node in nodes)) for name, (model, nodes) in deck.items()}


def test_trip_deck_instances_equal_channel(tmp_path):
    deck, sources = trip_deck(tmp_path=tmp_path)
    assert merged(deck, sources) == channel()


def test_noise_source_sits_between_select_and_comparator(tmp_path):
    deck, sources = trip_deck(tmp_path=tmp_path)
    _, plus, minus, *_ = sources[0]
    select_inp = deck["xsel"][1][5]
    comparator_inp = deck["xcmp"][1][0]
    assert {plus.lower(), minus.lower()} == {select_inp, comparator_inp}
    assert select_inp != comparator_inp


def test_a_rewired_deck_is_caught(tmp_path):
    deck = (ROOT / "benches" / "trip.sp").read_text()
    swapped = deck.replace("xlat dip din clkl", "xlat din dip clkl", 1)
    assert swapped != deck
    path = tmp_path / "trip.sp"
    path.write_text(swapped)
    instances_, sources = trip_deck(path, tmp_path)
    assert merged(instances_, sources) != channel()


def test_a_missing_noise_source_is_caught(tmp_path):
    deck = (ROOT / "benches" / "trip.sp").read_text()
    path = tmp_path / "trip.sp"
    path.write_text(re.sub(rf"(?m)^\.include {re.escape(trip.NOISE_INCLUDE)}\n", "", deck))
    assert path.read_text() != deck
    instances_, sources = trip_deck(path, tmp_path)
    with pytest.raises(AssertionError):
        merged(instances_, sources)


def test_noise_source_is_zero_after_calibration():
    words = trip.noise_source(1e-3, 1).split("(")[1].rstrip(")\n").split()
    times, values = [float(w) for w in words[0::2]], [float(w) for w in words[1::2]]
    after = [value for time, value in zip(times, values) if time > trip.CAL_END]
    assert after and all(value == 0.0 for value in after)
    before = [value for time, value in zip(times, values) if time < trip.CAL_END]
    assert 0.5e-3 < float(__import__("numpy").std(before)) < 2e-3


# trip logs of two small cases: one trips 0.69 us into the ramp, one has outp high at the ramp's start
CASES = ROOT / "tests" / "cases"


def test_trip_on_the_ramp_passes():
    values = trip.read_log(CASES / "trip_on_ramp.log")
    trip.check_timing(values)
    assert trip.unsettled_mv(values) == pytest.approx(1.5 * 0.004, rel=1e-6)


def test_outp_high_at_the_ramp_start_fails():
    values = trip.read_log(CASES / "trip_high_at_ramp_start.log")
    with pytest.raises(trip.BenchError, match="already high"):
        trip.check_timing(values)


def test_a_log_without_a_measure_fails(tmp_path):
    text = (CASES / "trip_on_ramp.log").read_text()
    log = tmp_path / "trip.log"
    log.write_text(re.sub(r"(?m)^t_trip .*\n", "", text))
    with pytest.raises(trip.BenchError, match="t_trip"):
        trip.read_log(log)
