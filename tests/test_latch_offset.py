import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import latch_offset  # noqa: E402
import measure  # noqa: E402
from latch_offset import BenchError  # noqa: E402

RESOLUTION = latch_offset.STEPS[-1] / 2 + 1e-9
COPIES = latch_offset.COPIES


def padded(values):
    """The first copies' values, and zero for every copy after them."""
    return list(values) + [0.0] * (COPIES - len(values))


def fake_simulator(offsets, calls=None):
    """Decisions of copies whose 50 % point for each word is offsets[copy][word], in mV."""
    def simulate(name, schedule, environment):
        if calls is not None:
            calls.append(name)
        words = np.array(schedule.words)
        decided = []
        for copy, row in enumerate(schedule.levels):
            trip = np.array([offsets[copy][word] for word in words])
            decided.append((np.array(row) > trip).astype(int))
        return decided
    return simulate


def copies(latch, unit):
    """Offsets of each copy's word and complement: V_L plus or minus the units' part."""
    return [{0x0F: v + u, 0xF0: v - u} for v, u in zip(latch, unit)]


# known answers

def test_latch_offsets_are_the_mean_of_word_and_complement(monkeypatch):
    latch = padded([0.7, -1.9, 2.4, 0.05, -0.6, 1.3, -2.2, 0.4])
    unit = padded([3.1, -2.7, 5.5, -6.2, 0.9, -4.4, 2.0, 7.3])
    monkeypatch.setattr(latch_offset, "simulate", fake_simulator(copies(latch, unit)))
    values = latch_offset.latch_offsets(latch_offset.ramp_passes({}))
    assert values == pytest.approx(latch, abs=RESOLUTION)


def test_sigma_and_mean_of_a_known_set():
    values = np.array([1.0, -1.0, 2.0, -2.0, 1.5, -1.5, 0.5, -0.5])
    sigma, mean = latch_offset.spread(values)
    assert mean == pytest.approx(0.0, abs=1e-12)
    assert sigma == pytest.approx(np.sqrt(np.sum(values ** 2) / 7), rel=1e-12)
    shifted, mean = latch_offset.spread(values + 3.0)
    assert shifted == pytest.approx(sigma, rel=1e-12)
    assert mean == pytest.approx(3.0, rel=1e-12)


def test_sign_of_the_offset_follows_the_input_needed(monkeypatch):
    latch = [-2.5] * COPIES
    monkeypatch.setattr(latch_offset, "simulate", fake_simulator(copies(latch, [0.0] * COPIES)))
    values = latch_offset.latch_offsets(latch_offset.ramp_passes({}))
    assert np.all(values == pytest.approx(-2.5, abs=RESOLUTION))


def test_a_step_beyond_the_coarse_span_is_moved_to(monkeypatch):
    latch = padded([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.0])
    unit = padded([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, latch_offset.COARSE_SPAN + 6.3])
    calls = []
    monkeypatch.setattr(latch_offset, "simulate", fake_simulator(copies(latch, unit), calls))
    points = latch_offset.ramp_passes({})
    assert points[(7, 0x0F)] == pytest.approx(1.0 + unit[7], abs=RESOLUTION)
    assert points[(7, 0xF0)] == pytest.approx(1.0 - unit[7], abs=RESOLUTION)
    assert any("moved" in name for name in calls)


# unequal values in both orders

def test_unequal_copies_keep_their_own_offsets_in_both_orders(monkeypatch):
    latch = padded([2.9, -0.4])
    unit = padded([1.2, -3.3])
    for order in (list(range(COPIES)), [1, 0] + list(range(2, COPIES))):
        offsets = copies([latch[i] for i in order], [unit[i] for i in order])
        monkeypatch.setattr(latch_offset, "simulate", fake_simulator(offsets))
        values = latch_offset.latch_offsets(latch_offset.ramp_passes({}))
        assert values == pytest.approx([latch[i] for i in order], abs=RESOLUTION)
        assert latch_offset.spread(values)[0] == pytest.approx(np.std(latch, ddof=1), abs=RESOLUTION)


# stimulus

def test_stimulus_holds_each_copy_level_at_its_decision():
    schedule = latch_offset.Schedule()
    rows = [[0.5 * copy + step for step in (-1.0, 0.0, 1.0)] for copy in range(COPIES)]
    schedule.add(0x0F, 0x0F, rows)
    text = latch_offset.stimulus(schedule, 1.2, 0.6)
    for copy in (0, 5):
        line = re.search(rf"(?s)^vinp{copy} inpsrc{copy} 0 pwl\((.*?)\)", text, re.M)[1]
        numbers = [float(value) for value in re.sub(r"\n\+ ", " ", line).split()]
        times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
        for cycle, level in enumerate(schedule.levels[copy]):
            edge = schedule.edge(cycle)
            assert np.interp(edge, times, values) == pytest.approx(0.6 + level * 1e-3 / 2, abs=1e-12)
    assert f".csparam t_stop={schedule.stop():.6e}" in text


def test_deck_without_its_stimulus_include_fails(monkeypatch, tmp_path):
    deck = tmp_path / "latch_offset.sp"
    deck.write_text(latch_offset.DECK.read_text().replace(f".include {latch_offset.STIMULUS}", ""))
    monkeypatch.setattr(latch_offset, "DECK", deck)
    with pytest.raises(BenchError):
        latch_offset.compose("header.spice", "netlist.spice")


def test_deck_has_all_copies_and_saves_their_outputs():
    text = latch_offset.DECK.read_text()
    assert len(re.findall(r"(?m)^xcore\d+ ", text)) == latch_offset.COPIES
    for copy in range(latch_offset.COPIES):
        assert re.search(rf"(?m)^save .* outp{copy} outn{copy}\b", text)
    assert re.search(r"(?m)^write latch_offset\.raw$", text)


def test_only_the_first_copy_stands_outside_the_copies_guard():
    text = latch_offset.DECK.read_text()
    guarded = re.search(r"(?ms)^\.if \(copies > 1\)$(.*?)^\.endif$", text)
    assert guarded
    assert re.findall(r"(?m)^xcore(\d+) ", guarded[1]) == [str(copy) for copy in range(1, latch_offset.COPIES)]
    assert text.index(f".include {latch_offset.STIMULUS}") < guarded.start()


@pytest.mark.parametrize("copies", [1, COPIES])
def test_stimulus_sets_the_copy_count(copies):
    schedule = latch_offset.Schedule(copies)
    schedule.add(0x0F, 0x0F, [[-1.0, 0.0, 1.0]] * copies)
    text = latch_offset.stimulus(schedule, 1.2, 0.6)
    assert re.findall(r"(?m)^\.param copies=(\d+)$", text) == [str(copies)]
    assert len(re.findall(r"(?m)^vinp\d+ ", text)) == copies


MISMATCH_HEADER = ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch\n.lib /kit/models/cornerRES.lib res_wcs_mismatch\n"
NOMINAL_HEADER = ".lib /kit/models/cornerMOSlv.lib mos_ss\n.lib /kit/models/cornerRES.lib res_wcs\n"


@pytest.mark.parametrize("text, copies", [(MISMATCH_HEADER, COPIES), (NOMINAL_HEADER, 1)])
def test_copy_count_follows_the_models(tmp_path, text, copies):
    header = tmp_path / "header.spice"
    header.write_text(text)
    assert latch_offset.copy_count(header) == copies


@pytest.mark.parametrize("text", ["", ".lib /kit/models/cornerRES.lib res_wcs_mismatch\n"])
def test_header_without_a_mos_corner_fails(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(BenchError):
        latch_offset.copy_count(header)


def test_lone_nominal_copy_has_no_spread():
    assert latch_offset.nominal_spread([-0.25]) == (0.0, -0.25)
    for values in ([], [0.1, 0.2], [float("nan")]):
        with pytest.raises(BenchError):
            latch_offset.nominal_spread(values)


def test_one_copy_probe_finds_its_point(monkeypatch):
    monkeypatch.setattr(latch_offset, "simulate", fake_simulator([{0x0F: 2.3, 0xF0: -1.1}]))
    points = latch_offset.ramp_passes({}, copies=1)
    assert set(points) == {(0, 0x0F), (0, 0xF0)}
    values = latch_offset.latch_offsets(points, copies=1)
    assert values[0] == pytest.approx(0.6, abs=RESOLUTION)


# missing or garbled input

def fake_plot(schedule, decided, drop=None, edges=None):
    time = np.linspace(0.0, schedule.stop(), 20001)
    period = latch_offset.PERIOD
    clock = np.where(((time - latch_offset.FIRST_EDGE) % period < period / 2) & (time >= latch_offset.FIRST_EDGE), 1.2, 0.0)
    if edges is not None:
        clock[time > latch_offset.FIRST_EDGE + edges * period - period / 4] = 0.0
    names = ["time", "v(clksrc)"]
    vectors = {"time": time, "v(clksrc)": clock}
    for copy, row in enumerate(decided):
        held = np.zeros_like(time)
        for cycle, value in enumerate(row):
            start = schedule.edge(cycle) + 0.5e-9
            held[time >= start] = value
        for name, level in ((f"v(outp{copy})", held), (f"v(outn{copy})", 1.0 - held)):
            if name != drop:
                names.append(name)
                vectors[name] = 1.2 * level
    return measure.Plot("test", "Transient Analysis", "real", names, vectors)


def one_section():
    schedule = latch_offset.Schedule()
    schedule.add(0x0F, 0x0F, [[-1.0, 0.0, 1.0]] * COPIES)
    return schedule


def test_decisions_read_back_from_a_plot():
    schedule = one_section()
    decided = [[0, 0, 1, 1]] * COPIES
    found = latch_offset.read_decisions(fake_plot(schedule, decided), schedule, 1.2, "test")
    assert [list(row) for row in found] == [[0, 0, 1, 1]] * COPIES


def test_missing_output_vector_fails():
    schedule = one_section()
    with pytest.raises(KeyError):
        latch_offset.read_decisions(fake_plot(schedule, [[0, 0, 1, 1]] * COPIES, drop="v(outn3)"), schedule, 1.2, "test")


def test_missing_clock_edges_fail():
    schedule = one_section()
    with pytest.raises(BenchError):
        latch_offset.read_decisions(fake_plot(schedule, [[0, 0, 1, 1]] * COPIES, edges=2), schedule, 1.2, "test")


def test_run_stops_after_the_last_reading_and_before_the_next_clock_rise():
    schedule = one_section()
    last_reading = schedule.edge(schedule.cycles) - latch_offset.SAMPLE_LEAD
    # the deck's clock starts to rise 25 ps before each edge
    assert last_reading < schedule.stop() < schedule.edge(schedule.cycles) - 25e-12


def test_outputs_alike_fail():
    schedule = one_section()
    plot = fake_plot(schedule, [[0, 0, 1, 1]] * COPIES)
    plot.vectors["v(outn2)"] = plot.vectors["v(outp2)"].copy()
    with pytest.raises(BenchError):
        latch_offset.read_decisions(plot, schedule, 1.2, "test")


def test_a_copy_without_a_word_fails():
    points = {(copy, word): 0.0 for copy in range(COPIES) for word in latch_offset.WORDS}
    del points[(4, 0xF0)]
    with pytest.raises(BenchError):
        latch_offset.latch_offsets(points)


def test_garbled_offsets_fail():
    with pytest.raises(BenchError):
        latch_offset.spread([1.0, float("nan"), 0.5])
    with pytest.raises(BenchError):
        latch_offset.spread([1.0])


def test_a_ramp_that_never_crosses_fails(monkeypatch):
    offsets = [{0x0F: 500.0, 0xF0: 0.0}] + [{0x0F: 0.0, 0xF0: 0.0}] * (COPIES - 1)
    monkeypatch.setattr(latch_offset, "simulate", fake_simulator(offsets))
    with pytest.raises(BenchError):
        latch_offset.ramp_passes({})


def test_truncated_raw_file_fails(tmp_path):
    raw = tmp_path / "latch_offset.raw"
    raw.write_bytes(b"Title: test\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
                    b"No. Variables: 2\nNo. Points: 4\nVariables:\n\t0\ttime\ttime\n\t1\tv(clksrc)\tvoltage\n"
                    b"Binary:\n" + np.zeros(5, dtype="<f8").tobytes())
    with pytest.raises(measure.RawFileError):
        measure.read_plot(raw, "transient")
