import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import agree  # noqa: E402
import measure  # noqa: E402
from measure import MeasurementError, RawFileError, UNDECIDED  # noqa: E402


def run_case(deck, folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    shutil.copy(CASES / deck, folder / deck)
    result = subprocess.run([ngspice, "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture(scope="module")
def rc_folder(tmp_path_factory):
    return run_case("measure_rc_step.sp", tmp_path_factory.mktemp("rc"))


@pytest.fixture(scope="module")
def noise_plot(tmp_path_factory):
    folder = run_case("measure_resistor_noise.sp", tmp_path_factory.mktemp("noise"))
    return measure.read_plot(folder / "measure_resistor_noise.raw", "noise spectral")


def comparator(offset, noise=0.0, seed=1):
    generator = np.random.default_rng(seed)

    def decide(levels):
        levels = np.asarray(levels, dtype=float)
        return (levels + noise * generator.standard_normal(levels.shape) > offset).astype(int)
    return decide


HALF_STEP = 0.01 + 1e-9


def coarse_then_fine(decide, coarse_step=0.5, fine_step=0.02):
    levels = measure.staircase(-10.0, 10.0, coarse_step)
    coarse = measure.trip_point(levels, decide(levels))
    levels = measure.fine_window(coarse, coarse_step, fine_step)
    return measure.trip_point(levels, decide(levels))


# raw files

@pytest.mark.parametrize("name", ["measure_rc_binary.raw", "measure_rc_ascii.raw"])
def test_raw_file_reads_the_rc_step(rc_folder, name):
    plot = measure.read_plot(rc_folder / name, "transient")
    assert [key.lower() for key in plot.names] == ["time", "v(out)", "v(in)"]
    time = plot.time
    out = plot.vector("out")
    assert np.interp(2e-9, time, out) == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert np.interp(4e-9, time, out) == pytest.approx(1 - math.exp(-3), abs=0.01)
    assert np.interp(0.5e-9, time, plot.vector("in")) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(3e-9, time, plot.vector("v(in)")) == pytest.approx(1.0, abs=1e-9)


def test_binary_and_ascii_agree(rc_folder):
    binary = measure.read_plot(rc_folder / "measure_rc_binary.raw")
    ascii_plot = measure.read_plot(rc_folder / "measure_rc_ascii.raw")
    assert np.allclose(binary.time, ascii_plot.time, rtol=1e-12, atol=0)
    assert np.allclose(binary.vector("out"), ascii_plot.vector("out"), rtol=1e-9, atol=1e-15)


def test_missing_vector_fails(rc_folder):
    with pytest.raises(KeyError):
        measure.read_plot(rc_folder / "measure_rc_binary.raw").vector("outp")


@pytest.mark.parametrize("name", ["measure_rc_binary.raw", "measure_rc_ascii.raw"])
@pytest.mark.parametrize("keep", [0.999, 0.5, 0.05])
def test_truncated_raw_file_fails(rc_folder, tmp_path, name, keep):
    data = (rc_folder / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(data[:int(len(data) * keep)])
    with pytest.raises(RawFileError):
        measure.read_raw(cut)


def test_empty_and_missing_raw_files_fail(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError):
        measure.read_raw(tmp_path / "empty.raw")
    with pytest.raises(OSError):
        measure.read_raw(tmp_path / "absent.raw")


def garble_line_endings(data):
    return data.replace(b"\n", b"\r\n")


def garble_header(data):
    return data.replace(b"No. Variables: 3", b"No. Variab\x9fes: 3", 1)


def garble_data(data):
    start = data.index(b"Binary:\n") + 8 + 800
    return data[:start] + b"\xff" * 64 + data[start + 64:]


def garble_count(data):
    return data.replace(b"No. Variables: 3", b"No. Variables: 4", 1)


def garble_tail(data):
    return data + b"\x00\x13 stray bytes\n"


@pytest.mark.parametrize("garble", [garble_line_endings, garble_header, garble_data, garble_count, garble_tail])
def test_garbled_binary_raw_file_fails(rc_folder, tmp_path, garble):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(garble((rc_folder / "measure_rc_binary.raw").read_bytes()))
    with pytest.raises(RawFileError):
        measure.read_raw(garbled)


def test_garbled_ascii_raw_file_fails(rc_folder, tmp_path):
    text = (rc_folder / "measure_rc_ascii.raw").read_text()
    lines = text.splitlines(keepends=True)
    middle = next(index for index in range(len(lines) // 2, len(lines)) if lines[index].startswith("\t"))
    lines[middle] = "\t6.3e-0x\n"
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("".join(lines))
    with pytest.raises(RawFileError):
        measure.read_raw(garbled)


def test_time_running_backwards_fails(rc_folder, tmp_path):
    text = (rc_folder / "measure_rc_ascii.raw").read_text()
    garbled = tmp_path / "backwards.raw"
    garbled.write_text(text.replace("\n 10\t", "\n 10\t-", 1))
    with pytest.raises(RawFileError):
        measure.read_raw(garbled)


# decisions

def clock_and_outputs():
    time = np.arange(0, 24.5e-9, 5e-12)
    period, high, edge = 4e-9, 1e-9, 100e-12
    phase = (time - 1e-9) % period
    clock = np.where(phase < edge, phase / edge,
                     np.where(phase < high, 1.0, np.where(phase < high + edge, 1 - (phase - high) / edge, 0.0)))
    clock[time < 1e-9] = 0.0

    # decision k appears 0.5 ns after edge k and holds until after edge k + 1
    pattern = [(1, 0), (0, 1), (1, 0), (1, 1), (0, 0), (0, 1)]
    outp = np.zeros_like(time)
    outn = np.zeros_like(time)
    for cycle, (p, n) in enumerate(pattern):
        start = 1e-9 + cycle * period + 0.5e-9
        held = (time >= start) & (time < start + period)
        outp[held] = 1.2 * p
        outn[held] = 1.2 * n
    return time, 1.2 * clock, outp, outn


def test_rising_edges_ignore_falling_edges():
    time, clock, _, _ = clock_and_outputs()
    edges = measure.rising_edges(time, clock, 0.6)
    assert np.allclose(edges, 1.05e-9 + 4e-9 * np.arange(6), atol=1e-13)


def test_decisions_just_before_each_rising_edge():
    time, clock, outp, outn = clock_and_outputs()
    edges = measure.rising_edges(time, clock, 0.6)
    instants = edges[1:] - 0.1e-9
    found = measure.decisions(time, outp, outn, instants, 0.6)
    assert found.tolist() == [1, 0, 1, UNDECIDED, UNDECIDED]
    swapped = measure.decisions(time, outn, outp, instants, 0.6)
    assert swapped.tolist() == [0, 1, 0, UNDECIDED, UNDECIDED]


def test_sampling_outside_the_transient_fails():
    time, _, outp, outn = clock_and_outputs()
    with pytest.raises(MeasurementError):
        measure.decisions(time, outp, outn, [30e-9], 0.6)


# 50 % point

def test_clean_step_reads_between_last_zero_and_first_one():
    levels = measure.staircase(-5.0, 5.0, 0.5)
    assert measure.trip_point(levels, (levels > 1.3).astype(int)) == pytest.approx(1.25)
    assert measure.trip_point(levels, (levels > -1.3).astype(int)) == pytest.approx(-1.25)


def test_known_shifted_step_reads_its_shift():
    reference = coarse_then_fine(comparator(0.41))
    shifted = coarse_then_fine(comparator(0.41 + 0.137))
    assert reference == pytest.approx(0.41, abs=HALF_STEP)
    assert shifted - reference == pytest.approx(0.137, abs=0.02)


def test_step_at_the_coarse_window_edge_is_still_found():
    for offset in (1.0, 1.001, 1.249, 1.25, 1.251, -7.49):
        assert coarse_then_fine(comparator(offset)) == pytest.approx(offset, abs=HALF_STEP)


def test_noisy_ramp_lands_on_the_50_percent_point():
    levels = np.repeat(measure.staircase(-4.0, 4.0, 0.05), 8)
    decide = comparator(0.8, noise=0.5, seed=7)
    assert measure.trip_point(levels, decide(levels)) == pytest.approx(0.8, abs=0.15)


def test_a_few_flips_do_not_move_the_50_percent_point():
    levels = measure.fine_window(-2.3, 0.5, 0.02)
    decided = (levels > -2.317).astype(int)
    decided[[1, 4]] = 1
    decided[-3] = 0
    decided[len(levels) // 2 + 1] = UNDECIDED
    assert measure.trip_point(levels, decided) == pytest.approx(-2.317, abs=0.02)


def test_a_50_percent_plateau_reads_at_its_middle():
    levels = np.repeat(np.arange(6.0), 2)
    decided = np.array([0, 0, 0, 0, 1, 0, 0, 1, 1, 1, 1, 1])
    assert measure.trip_point(levels, decided) == pytest.approx(2.5, abs=1e-9)
    assert measure.trip_point(levels + 0.3, decided) == pytest.approx(2.8, abs=1e-9)


def test_ramp_that_never_crosses_fails():
    levels = measure.staircase(-1.0, 1.0, 0.1)
    with pytest.raises(MeasurementError):
        measure.trip_point(levels, np.zeros(levels.size, dtype=int))
    with pytest.raises(MeasurementError):
        measure.trip_point(levels, np.ones(levels.size, dtype=int))
    with pytest.raises(MeasurementError):
        measure.trip_point(levels, np.full(levels.size, UNDECIDED))
    with pytest.raises(MeasurementError):
        measure.trip_point(levels, np.zeros(levels.size - 1, dtype=int))


# offset model fit

def model_offsets(words, delta, latch):
    return np.array([np.dot(measure.word_signs(word), delta) / 4 + latch for word in words])


def test_sign_and_scale_of_the_model():
    delta = np.zeros(8)
    delta[0] = 4.0
    fit = measure.OffsetFit(delta - delta.mean(), 0.25, 0.0)
    assert fit.predict([0x0F])[0] == pytest.approx(1.0 + 0.25)
    assert fit.predict([0xF0])[0] == pytest.approx(-1.0 + 0.25)


def test_fit_with_a_common_shift_predicts_exactly():
    generator = np.random.default_rng(3)
    delta = generator.normal(0.0, 4.0, 8)
    latch = 0.37
    fit_offsets = model_offsets(agree.FIT_WORDS, delta + 2.5, latch)
    fit = measure.fit_offsets(agree.FIT_WORDS, fit_offsets)
    assert fit.latch == pytest.approx(latch, abs=1e-12)
    assert np.allclose(fit.delta, delta - delta.mean(), atol=1e-12)
    assert fit.residual < 1e-12
    held_out = model_offsets(agree.HELD_OUT_WORDS, delta, latch)
    assert np.allclose(fit.predict(agree.HELD_OUT_WORDS), held_out, atol=1e-12)


def test_agree_word_sets():
    fit, held_out = set(agree.FIT_WORDS), set(agree.HELD_OUT_WORDS)
    assert len(fit) == 12 and len(held_out) == 8 and not fit & held_out
    pairs = [word for word in fit if word ^ 0xFF in fit]
    assert len(pairs) == 4


def test_rank_deficient_word_set_fails():
    words = [word for word in range(256) if bin(word).count("1") == 4 and word & 1][:12]
    with pytest.raises(MeasurementError, match="rank"):
        measure.fit_offsets(words, np.zeros(len(words)))
    # units 0 and 1 always share a side, so only their sum can be seen
    paired_units = [0x0F, 0xF0, 0x33, 0xCC, 0x17, 0x1B, 0x27, 0x2B, 0x3C, 0x47, 0x4B, 0x53]
    with pytest.raises(MeasurementError, match="rank"):
        measure.fit_offsets(paired_units, np.zeros(len(paired_units)))
    with pytest.raises(MeasurementError):
        measure.fit_offsets(agree.FIT_WORDS[:-1] + [0x07], np.zeros(12))


def test_words_in_both_orders_give_the_same_fit():
    generator = np.random.default_rng(5)
    offsets = model_offsets(agree.FIT_WORDS, generator.normal(0.0, 4.0, 8), -0.6)
    offsets += generator.normal(0.0, 0.05, offsets.size)
    forward = measure.fit_offsets(agree.FIT_WORDS, offsets)
    backward = measure.fit_offsets(agree.FIT_WORDS[::-1], offsets[::-1])
    assert np.allclose(forward.delta, backward.delta, atol=1e-12)
    assert forward.latch == pytest.approx(backward.latch, abs=1e-12)
    assert forward.residual == pytest.approx(backward.residual, abs=1e-12)
    assert forward.residual > 0.01


# worst cases

def test_worst_error_in_both_orders():
    predicted = [1.0, 2.0, -3.0]
    measured = [1.1, 2.0, -3.4]
    assert measure.worst_error(predicted, measured) == pytest.approx(0.4)
    assert measure.worst_error(predicted[::-1], measured[::-1]) == pytest.approx(0.4)


def test_largest_change_in_both_orders():
    assert measure.largest_change(1.0, [0.2, 1.5]) == pytest.approx(0.8)
    assert measure.largest_change(1.0, [1.5, 0.2]) == pytest.approx(0.8)
    assert measure.largest_change(-1.0, [-0.6, -1.9]) == pytest.approx(0.9)


def test_smallest_offset_in_both_orders():
    offsets = {0x0F: -0.3, 0x33: 0.2, 0x55: 1.0}
    assert measure.smallest_offset(offsets) == 0x33
    assert measure.smallest_offset(dict(reversed(list(offsets.items())))) == 0x33


def test_worst_signed_in_both_orders():
    assert measure.worst_signed([0.2, -0.7, 0.5]) == pytest.approx(-0.7)
    assert measure.worst_signed([0.5, -0.7, 0.2][::-1]) == pytest.approx(-0.7)
    assert measure.worst_signed([-0.1, 0.3]) == pytest.approx(0.3)
    assert measure.worst_signed([0.3, -0.1]) == pytest.approx(0.3)
    with pytest.raises(MeasurementError):
        measure.worst_signed([])
    with pytest.raises(MeasurementError):
        measure.worst_signed([0.1, float("nan")])


# front-end readings

def test_time_constant_of_a_pole():
    assert measure.time_constant(1 / (2 * math.pi * 45e-9)) == pytest.approx(45e-9, rel=1e-12)
    assert measure.time_constant(2e6) == pytest.approx(2 * measure.time_constant(4e6), rel=1e-12)
    for bad in (0.0, -3e6, float("nan"), float("inf")):
        with pytest.raises(MeasurementError):
            measure.time_constant(bad)


def pin_waveform():
    """Low phase at +1 mV, high phase at -3 mV, with a decision edge every 4 ns from 2 ns."""
    time = np.arange(0, 42e-9, 10e-12)
    phase = (time - 2e-9) % 4e-9
    return time, np.where(phase < 2e-9, -3e-3, 1e-3)


def test_cycle_mean_and_edge_reads_a_known_square_wave():
    time, signal = pin_waveform()
    mean, edge = measure.cycle_mean_and_edge(time, signal, (6e-9, 38e-9), 4e-9)
    assert mean == pytest.approx(-1e-3, abs=5e-6)
    # just before each edge the pins sit in the low phase
    edge_before = measure.cycle_mean_and_edge(time, signal, (6e-9 - 1e-11, 38e-9 - 1e-11), 4e-9)[1]
    assert edge_before == pytest.approx(1e-3, abs=1e-9)
    assert measure.cycle_mean_and_edge(time, -signal, (6e-9, 38e-9), 4e-9)[0] == pytest.approx(1e-3, abs=5e-6)


def test_cycle_mean_needs_whole_cycles_inside_the_run():
    time, signal = pin_waveform()
    with pytest.raises(MeasurementError):
        measure.cycle_mean_and_edge(time, signal, (6e-9, 36e-9), 4e-9)
    with pytest.raises(MeasurementError):
        measure.cycle_mean_and_edge(time, signal, (30e-9, 46e-9), 4e-9)
    with pytest.raises(MeasurementError):
        measure.cycle_mean_and_edge(time, signal[:-1], (6e-9, 38e-9), 4e-9)


def test_compose_deck_puts_the_signoff_netlist_in_place_of_the_circuits():
    template = "bench title\n.include ../circuits/dt_divider.sp\n.include \"../circuits/dt_latch.sp\"\n" \
               ".include paths_stimulus.inc\nvdd vdd 0 {vdd}\n.end\n"
    deck = measure.compose_deck(template, "/run/header.spice", "/run/cells.spice", "/kit/cells.spice")
    lines = deck.split("\n")
    assert lines[:4] == ["bench title", '.include "/run/header.spice"', '.include "/run/cells.spice"',
                         '.include "/kit/cells.spice"']
    assert "../circuits" not in deck
    assert ".include paths_stimulus.inc" in lines and "vdd vdd 0 {vdd}" in lines


def test_compose_deck_without_title_or_circuits_fails():
    with pytest.raises(MeasurementError, match="title"):
        measure.compose_deck(".include ../circuits/dt_divider.sp\n.end\n", "h", "n", "s")
    with pytest.raises(MeasurementError, match="circuit"):
        measure.compose_deck("bench title\nvdd vdd 0 1\n.end\n", "h", "n", "s")


# noise

def test_resistor_gives_4ktr_over_the_band(noise_plot):
    frequency = noise_plot.vector("frequency")
    density = noise_plot.vector("inoise_spectrum")
    integration = 200e-12
    expected = math.sqrt(4 * measure.BOLTZMANN * 300.15 * 10e3 / (2 * integration))
    assert measure.integrated_noise(frequency, density, integration) == pytest.approx(expected, rel=1e-3)


def test_doubling_integration_time_lowers_noise_by_root_two(noise_plot):
    frequency = noise_plot.vector("frequency")
    density = noise_plot.vector("inoise_spectrum")
    short = measure.integrated_noise(frequency, density, 150e-12)
    long = measure.integrated_noise(frequency, density, 300e-12)
    assert short / long == pytest.approx(math.sqrt(2), rel=1e-4)


def test_flicker_segment_is_integrated_exactly():
    frequency = np.logspace(3, 9, 7)
    density = np.sqrt(1e-12 / frequency)
    expected = math.sqrt(1e-12 * (1 + math.log(1e9 / 1e3)))
    assert measure.integrated_noise(frequency, density, 0.5e-9) == pytest.approx(expected, rel=1e-9)


def test_noise_spectrum_short_of_the_band_or_garbled_fails():
    frequency = np.logspace(3, 9, 7)
    density = np.full(7, 1e-8)
    with pytest.raises(MeasurementError):
        measure.integrated_noise(frequency, density, 100e-12)
    density[3] = np.nan
    with pytest.raises(MeasurementError):
        measure.integrated_noise(frequency, density, 1e-9)


# bench logic on a comparator with known offsets

def fake_simulator(offset_of, jitter=0.0, last_pass_shift=0.0):
    def simulate(name, schedule, environment, temperature=None, front_end=None):
        levels = np.array(schedule.levels) + np.array(schedule.planted)
        offsets = np.array([offset_of(word, temperature) for word in schedule.words])
        if f"pass{len(agree.STEPS) - 1}" in name:
            offsets += last_pass_shift
        wobble = jitter * np.sin(37.0 * np.arange(schedule.cycles))
        return (levels + wobble > offsets).astype(int)
    return simulate


def test_bench_moves_a_staircase_that_misses_the_step(monkeypatch):
    offsets = {0x0F: 0.3, 0xF0: 15.1, 0x33: -30.7}
    monkeypatch.setattr(agree, "simulate", fake_simulator(lambda word, temperature: offsets[word]))
    sections = [(word, word, -agree.COARSE_SPAN, agree.COARSE_SPAN, 0.0) for word in offsets]
    found = agree.ramp_passes("test", sections, {})
    for word, offset in offsets.items():
        assert found[word] == pytest.approx(offset, abs=agree.STEPS[-1] / 2 + 1e-9)


def test_unequal_offsets_of_two_words_in_both_orders(monkeypatch):
    offsets = {0x0F: 1.3, 0xF0: -2.1}
    monkeypatch.setattr(agree, "simulate", fake_simulator(lambda word, temperature: offsets[word]))
    for order in ([0x0F, 0xF0], [0xF0, 0x0F]):
        sections = [(word, word, -agree.COARSE_SPAN, agree.COARSE_SPAN, 0.0) for word in order]
        found = agree.ramp_passes("test", sections, {})
        for word, offset in offsets.items():
            assert found[word] == pytest.approx(offset, abs=agree.STEPS[-1] / 2 + 1e-9)


def test_bench_reads_a_jittery_step(monkeypatch):
    offsets = {0x0F: 0.3, 0xF0: -1.2, 0x33: 7.9}
    monkeypatch.setattr(agree, "simulate", fake_simulator(lambda word, temperature: offsets[word], jitter=0.03))
    sections = [(word, word, -agree.COARSE_SPAN, agree.COARSE_SPAN, 0.0) for word in offsets]
    found = agree.ramp_passes("test", sections, {})
    for word, offset in offsets.items():
        assert found[word] == pytest.approx(offset, abs=0.02)


def test_bench_follows_a_step_that_moved_between_passes(monkeypatch):
    offsets = {0x0F: 0.3, 0xF0: -1.2}
    for shift in (0.09, -0.09):
        simulator = fake_simulator(lambda word, temperature: offsets[word], last_pass_shift=shift)
        monkeypatch.setattr(agree, "simulate", simulator)
        sections = [(word, word, -agree.COARSE_SPAN, agree.COARSE_SPAN, 0.0) for word in offsets]
        found = agree.ramp_passes("test", sections, {})
        for word, offset in offsets.items():
            assert found[word] == pytest.approx(offset + shift, abs=agree.STEPS[-1] / 2 + 1e-9)


def test_bench_agreement_and_drift(monkeypatch, capsys, tmp_path):
    generator = np.random.default_rng(11)
    delta = generator.normal(0.0, 4.0, 8)
    words = agree.FIT_WORDS + agree.HELD_OUT_WORDS
    offsets = dict(zip(words, model_offsets(words, delta, 0.45)))
    offsets[agree.HELD_OUT_WORDS[2]] += 0.25
    offsets[agree.HELD_OUT_WORDS[5]] -= 0.1
    calibrated = min(words, key=lambda word: abs(offsets[word]))

    for cold, hot in ((0.9, -0.2), (0.2, -0.7)):
        def offset_of(word, temperature):
            change = {None: 0.0, -40.0: cold, 125.0: hot}[temperature]
            return offsets[word] + (change if word == calibrated else 5.0 * change)

        monkeypatch.setattr(agree, "simulate", fake_simulator(offset_of))
        figures = agree.agreement({"SIGNOFF_DIR": str(tmp_path)})
        assert figures["max_error_mv"] == pytest.approx(0.25, abs=0.011)
        assert figures["fit_residual_mv"] < 0.011
        assert figures["drift_mv"] == pytest.approx(max(abs(cold), abs(hot)), abs=0.011)
        assert figures["offset_min_mv"] == pytest.approx(min(offsets.values()), abs=0.006)
        assert figures["offset_max_mv"] == pytest.approx(max(offsets.values()), abs=0.006)
    assert f"word {calibrated:08b} at -40 C" in capsys.readouterr().out


def test_bench_reads_a_planted_series_offset(monkeypatch, tmp_path):
    generator = np.random.default_rng(5)
    words = agree.FIT_WORDS + agree.HELD_OUT_WORDS
    offsets = dict(zip(words, model_offsets(words, generator.normal(0.0, 4.0, 8), -0.3)))
    monkeypatch.setattr(agree, "simulate", fake_simulator(lambda word, temperature: offsets[word]))
    assert agree.agreement({"SIGNOFF_DIR": str(tmp_path)})["planted_error_mv"] <= 0.01 + 1e-9


def test_bench_reports_a_planted_offset_read_wrongly(monkeypatch, tmp_path):
    generator = np.random.default_rng(5)
    words = agree.FIT_WORDS + agree.HELD_OUT_WORDS
    offsets = dict(zip(words, model_offsets(words, generator.normal(0.0, 4.0, 8), -0.3)))

    # a series source that doubles what it is given
    def simulate(name, schedule, environment, temperature=None, front_end=None):
        schedule.planted = [2.0 * value for value in schedule.planted]
        return fake_simulator(lambda word, temperature: offsets[word])(name, schedule, environment, temperature)

    monkeypatch.setattr(agree, "simulate", simulate)
    assert agree.agreement({"SIGNOFF_DIR": str(tmp_path)})["planted_error_mv"] == pytest.approx(agree.SERIES_OFFSET, abs=0.011)


def path_simulator(core, normal, calibration, hysteresis=0.0):
    """Decisions of a comparator whose offset follows the front-end mode.

    In normal mode a decision-dependent kick lowers the threshold by hysteresis
    after a 1 and raises it after a 0, so a rising staircase reads offset + hysteresis
    and a falling one offset - hysteresis.
    """
    def simulate(name, schedule, environment, temperature=None, front_end=None):
        assert front_end in (None, "normal", "cal")
        offsets = {None: core, "normal": normal, "cal": calibration}[front_end]
        decided, last = [], 0
        for level, word in zip(schedule.levels, schedule.words):
            kick = hysteresis if front_end == "normal" else 0.0
            threshold = offsets[word] + (kick if last == 0 else -kick)
            last = int(level > threshold)
            decided.append(last)
        return np.array(decided)
    return simulate


def patch_front_end(monkeypatch, simulate, tau=40e-9, rail_input=0.0):
    monkeypatch.setattr(agree, "PATH_WORDS", [0x0F, 0xF0])
    monkeypatch.setattr(agree, "simulate", simulate)
    monkeypatch.setattr(agree, "probe",
                        lambda environment, front_end: ({"div": tau, "calp": tau, "refn": tau}, rail_input))
    readings = {"tau": {"div": tau, "calp": tau, "refn": tau}, "pin_mean_mv": 0.0, "pin_edge_mv": 0.0,
                "rail_input_mv": rail_input}
    monkeypatch.setattr(agree, "front_end_readings", lambda name, schedule, environment, front_end: readings)


def test_bench_path_difference_keeps_the_sign_of_the_worst(monkeypatch):
    core = {0x0F: 0.2, 0xF0: 0.9}
    for normal, calibration in (({0x0F: 0.4, 0xF0: 1.1}, {0x0F: -0.5, 0xF0: -0.5}),
                                ({0x0F: -1.3, 0xF0: 0.2}, {0x0F: 0.1, 0xF0: 0.3})):
        patch_front_end(monkeypatch, path_simulator(core, normal, calibration))
        figures = agree.path_difference({})
        expected = max((1.5 * (normal[word] - calibration[word]) for word in normal), key=abs)
        assert figures["path_difference_mv"] == pytest.approx(expected, abs=1.5 * agree.PATH_STEP)
        assert figures["hysteresis_mv"] == pytest.approx(0.0, abs=1.5 * agree.PATH_STEP)


def test_bench_path_difference_counts_the_rail_pin(monkeypatch):
    # a rail pin 0.2 mV low at the input lowers the normal-mode offset through the divider by as much
    core = {0x0F: 0.2, 0xF0: 0.9}
    normal = {0x0F: 0.4, 0xF0: 1.1}
    calibration = {0x0F: 0.3, 0xF0: 1.0}
    for rail_input, expected in ((-0.2, 1.5 * (0.1 - 0.2)), (0.3, 1.5 * (0.1 + 0.3))):
        patch_front_end(monkeypatch, path_simulator(core, normal, calibration), rail_input=rail_input)
        figures = agree.path_difference({})
        assert figures["path_difference_mv"] == pytest.approx(expected, abs=1.5 * agree.PATH_STEP)
        assert figures["rail_input_mv"] == pytest.approx(rail_input)


def test_bench_path_difference_separates_hysteresis(monkeypatch):
    core = {0x0F: 0.2, 0xF0: -0.4}
    normal = {0x0F: 0.7, 0xF0: -0.4}
    calibration = {0x0F: 0.2, 0xF0: -0.4}
    for hysteresis in (0.15, 0.08):
        patch_front_end(monkeypatch, path_simulator(core, normal, calibration, hysteresis))
        figures = agree.path_difference({})
        # rising reads offset + h, falling offset - h; word 00001111 is the worst, 0.5 mV off at the input
        assert figures["path_difference_rising_mv"] == pytest.approx(1.5 * (0.5 + hysteresis), abs=1.5 * agree.PATH_STEP)
        assert figures["path_difference_falling_mv"] == pytest.approx(1.5 * (0.5 - hysteresis), abs=1.5 * agree.PATH_STEP)
        assert figures["hysteresis_mv"] == pytest.approx(-3.0 * hysteresis, abs=1.5 * agree.PATH_STEP)


def test_bench_path_difference_settles_ten_time_constants(monkeypatch):
    core = {0x0F: 0.0, 0xF0: 0.0}
    settles = []

    def simulate(name, schedule, environment, temperature=None, front_end=None):
        if front_end is not None:
            settles.append(schedule.labels.index(next(label for label in schedule.labels if label is not None)))
        return path_simulator(core, core, core)(name, schedule, environment, temperature, front_end)

    patch_front_end(monkeypatch, simulate, tau=45e-9)
    agree.path_difference({})
    assert settles and min(settles) * agree.PERIOD >= 10 * 45e-9
    assert min(settles) * agree.PERIOD < 10 * 45e-9 + agree.PERIOD
    assert len(settles) == 6


def test_settle_shorter_than_ten_time_constants_fails(tmp_path):
    folder = tmp_path / "short"
    folder.mkdir()
    (folder / "paths.log").write_text("f_div = 4.0e+06\nf_calp = 4.0e+06\nf_refn = 3.0e+06\n")
    schedule = agree.Schedule()
    schedule.add("x", 0x0F, [0.0, 0.1], 0.0, 100)
    with pytest.raises(agree.BenchError, match="time constants"):
        agree.front_end_readings("short", schedule, {"SIGNOFF_DIR": str(tmp_path)}, "normal")
    (folder / "paths.log").write_text("f_div = 4.0e+06\nf_calp = 4.0e+06\n")
    with pytest.raises(agree.BenchError, match="vrefn"):
        agree.front_end_readings("short", schedule, {"SIGNOFF_DIR": str(tmp_path)}, "normal")
    # long enough, but the log lacks the rail pin's level
    (folder / "paths.log").write_text("f_div = 4.0e+06\nf_calp = 4.0e+06\nf_refn = 4.0e+06\nref_dc = 0.6\n")
    with pytest.raises(agree.BenchError, match="rail_dc"):
        agree.front_end_readings("short", schedule, {"SIGNOFF_DIR": str(tmp_path)}, "normal")


def test_agree_runs_in_groups_of_words(monkeypatch):
    offsets = {word: 0.1 * index for index, word in enumerate(agree.FIT_WORDS + agree.HELD_OUT_WORDS)}
    names = []
    simulator = fake_simulator(lambda word, temperature: offsets[word])

    def simulate(name, schedule, environment, temperature=None, front_end=None):
        names.append((name, len(set(schedule.words))))
        return simulator(name, schedule, environment, temperature, front_end)

    monkeypatch.setattr(agree, "simulate", simulate)
    sections = [(word, word, -agree.COARSE_SPAN, agree.COARSE_SPAN, 0.0) for word in offsets]
    agree.ramp_passes("test", sections, {})
    first = [count for name, count in names if "_pass0_" in name]
    assert len(first) == -(-len(offsets) // agree.WORDS_PER_RUN) and max(first) == agree.WORDS_PER_RUN
    assert len(set(name for name, _ in names)) == len(names)


def test_stimulus_of_the_core():
    schedule = agree.Schedule()
    schedule.add("x", 0x0F, [-2.0, 4.0], 0.5)
    environment = {"SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "0.6", "SIGNOFF_TEMP": "25"}
    text = agree.stimulus(schedule, environment)
    lines = " ".join(line.lstrip("+ ") for line in text.split("\n"))
    # level 4 mV is reached after the falling edge before the third decision
    assert "vinp inpsrc 0 pwl(0.000000e+00 0.599 8.250000e-09 0.599 8.350000e-09 0.602)" in lines
    assert "vinn innsrc 0 pwl(0.000000e+00 0.601 " in lines
    assert "vplant inp inpline pwl(0.000000e+00 0.0005)" in lines
    assert "vword0 word0 0 pwl(0.000000e+00 1.2)" in lines and "vword7 word7 0 pwl(0.000000e+00 0)" in lines
    assert ".param t_stop=1.410000e-08" in text and ".param run_temp=25" in text
    cold = agree.stimulus(schedule, environment, temperature=-40.0, front_end="cal")
    assert "vstair inp inpselect pwl(0.000000e+00 -0.002 " in " ".join(cold.split("\n"))
    assert ".param cal_level=1.2" in cold and ".param run_temp=-40" in cold
    with pytest.raises(agree.BenchError):
        agree.stimulus(schedule, environment, front_end="nokit")


def test_model_offsets_follow_the_fit(tmp_path):
    delta = np.array([1.2, -0.4, 3.0, -2.2, 0.5, -1.1, 0.8, -1.8])
    fit = measure.OffsetFit(delta - delta.mean(), -0.35, 0.0)
    words = agree.HELD_OUT_WORDS
    assert agree.model_offsets(fit, words, tmp_path) == pytest.approx(list(fit.predict(words)), abs=2e-6)


def test_model_offsets_fail_on_a_garbled_line(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.printed_figures("offset_0f_mv = 1.0\noffset_17_mv = nan\n", ["offset_0f_mv", "offset_17_mv"], "text")
    with pytest.raises(measure.MeasurementError):
        measure.printed_figures("offset_0f_mv = 1.0\n", ["offset_0f_mv", "offset_17_mv"], "text")
    with pytest.raises(measure.MeasurementError):
        measure.printed_figures("offset_0f_mv = 1.0\noffset_0f_mv = 1.0\n", ["offset_0f_mv"], "text")


class _Cycles:
    cycles = 3

    @staticmethod
    def edge(cycle):
        return 2e-9 + cycle * 4e-9


def test_steps_move_half_a_period_before_each_decision():
    text = measure.steps(_Cycles, [0.0, 0.5, 0.5], 250e-12, 100e-12)
    values = [float(value) for value in text[4:-1].split()]
    assert values == pytest.approx([0.0, 0.0, 4.25e-9, 0.0, 4.35e-9, 0.5], abs=1e-15)


def test_wrap_continues_long_lines():
    lines = measure.wrap("v1 a 0 " + " ".join(["1.0"] * 60), width=40).split("\n")
    assert all(len(line) <= 40 for line in lines)
    assert all(line.startswith("+ ") for line in lines[1:])
