"""The agree and paths benches give the same figures at any worker count, whatever order their runs finish in."""

import pathlib
import random
import sys
import threading
import time

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import agree  # noqa: E402
import kit_models  # noqa: E402



def shuffled_finish(simulate, seed):
    """A simulator whose runs finish in a random order, with the same answers."""
    lock = threading.Lock()
    draw = random.Random(seed)

    def delayed(name, schedule, environment, temperature=None, front_end=None):
        with lock:
            delay = draw.uniform(0.0, 0.01)
        time.sleep(delay)
        return simulate(name, schedule, environment, temperature, front_end)
    return delayed


def offset_simulator(offsets, wobble=0.02):
    """Decisions of a comparator with a threshold per word, mode and temperature, and a small wobble."""
    def simulate(name, schedule, environment, temperature=None, front_end=None):
        shift = {None: 0.0, "normal": 0.21, "cal": -0.07}[front_end] + 0.004 * (temperature or 0.0)
        levels = np.array(schedule.levels) + np.array(schedule.planted)
        thresholds = np.array([offsets[word] + shift for word in schedule.words])
        return (levels + wobble * np.sin(37.0 * np.arange(schedule.cycles)) > thresholds).astype(int)
    return simulate


def test_machine_workers_take_a_quarter_of_the_cores(monkeypatch):
    for cores, workers in ((16, 4), (8, 2), (2, 1), (1, 1)):
        monkeypatch.setattr(agree.os, "sched_getaffinity", lambda pid: set(range(cores)))
        assert agree.machine_workers() == workers


def test_no_more_workers_than_runs(monkeypatch, tmp_path):
    running, most = [0], [0]
    lock = threading.Lock()

    def simulate(name, schedule, environment, temperature=None, front_end=None):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return (np.array(schedule.levels) > 0.3).astype(int)

    created = []
    original = agree.concurrent.futures.ThreadPoolExecutor

    def executor(max_workers):
        created.append(max_workers)
        return original(max_workers=max_workers)

    monkeypatch.setattr(agree, "simulate", simulate)
    monkeypatch.setattr(agree.concurrent.futures, "ThreadPoolExecutor", executor)
    sections = {word: (word, agree.measure.staircase(-2.0, 2.0, 0.5), 0.0) for word in (0x0F, 0xF0)}
    agree.ramp_pass("two", sections, {"SIGNOFF_DIR": str(tmp_path)}, None, group=lambda label: label, workers=8)
    assert created == [2] and most[0] == 2


def test_agreement_is_the_same_at_any_worker_count(monkeypatch, tmp_path):
    generator = np.random.default_rng(3)
    words = agree.FIT_WORDS + agree.HELD_OUT_WORDS
    offsets = dict(zip(words, generator.normal(0.0, 3.0, len(words))))
    results = []
    for seed, workers in enumerate((1, 2, 4)):
        monkeypatch.setattr(agree, "simulate", shuffled_finish(offset_simulator(offsets), seed))
        results.append(agree.agreement({"SIGNOFF_DIR": str(tmp_path / str(workers))}, workers))
    assert results[0]["max_error_mv"] > 0.1
    assert results[1] == results[0] and results[2] == results[0]


def test_path_difference_is_the_same_at_any_worker_count(monkeypatch):
    offsets = {0x0F: 0.4, 0xF0: -0.3}
    tau = 40e-9
    monkeypatch.setattr(agree, "PATH_WORDS", [0x0F, 0xF0])
    monkeypatch.setattr(agree, "probe",
                        lambda environment, front_end: ({"div": tau, "calp": tau, "refn": tau}, 0.05))

    def readings(name, schedule, environment, front_end):
        # each run's own reading, so a mix-up between runs shows in the figures
        direction = 1.0 if schedule.levels[-1] > schedule.levels[0] else -1.0
        return {"tau": {}, "pin_mean_mv": 0.01 * direction, "pin_edge_mv": 0.02 * schedule.words[0] / 255,
                "rail_input_mv": 0.05 if front_end == "normal" else 0.0}

    monkeypatch.setattr(agree, "front_end_readings", readings)
    results = []
    for seed, workers in enumerate((1, 2, 3, 4)):
        monkeypatch.setattr(agree, "simulate", shuffled_finish(offset_simulator(offsets), seed))
        results.append(agree.path_difference({}, workers))
    assert results[0]["path_difference_mv"] == pytest.approx(1.5 * (0.21 + 0.07 + 0.05), abs=0.1)
    assert all(result == results[0] for result in results[1:])


@pytest.fixture(scope="module")
def kit_environment(tmp_path_factory):
    folder = tmp_path_factory.mktemp("agree_kit")
    header, netlist = kit_models.write_folder(folder, [".temp 25", ".param vdd=1.2"])
    # the kit's models load from this folder's own .spiceinit, for these tests only
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SPICE_USERINIT_DIR", str(folder))
        yield {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.2",
               "SIGNOFF_VREF": "0.6", "SIGNOFF_TEMP": "25", "SIGNOFF_DIR": str(folder)}


def test_real_pass_is_the_same_on_one_and_two_workers(kit_environment, monkeypatch, tmp_path):
    # a short lead-in keeps the test to a few seconds of ngspice; the decisions need not be settled
    monkeypatch.setattr(agree, "LEAD_CYCLES", 2)
    sections = {(word, planted): (word, agree.measure.staircase(-6.0, 6.0, 3.0), planted)
                for word, planted in ((0x0F, 0.0), (0xF0, 0.0), (0x0F, 2.0))}
    found = {}
    for workers in (1, 2):
        environment = dict(kit_environment, SIGNOFF_DIR=str(tmp_path / f"workers{workers}"))
        found[workers] = agree.run_groups("real", [{label: section} for label, section in sections.items()],
                                          environment, None, None, None, workers, agree.SETTLE_CYCLES)
    assert found[1].keys() == found[2].keys() == sections.keys()
    for label in sections:
        assert np.array_equal(found[1][label][0], found[2][label][0])
        assert np.array_equal(found[1][label][1], found[2][label][1])
    # the word's staircase crosses its offset, and 2 mV in series with inp moves the crossing down
    plain, planted = found[1][(0x0F, 0.0)][1], found[1][(0x0F, 2.0)][1]
    assert plain[0] == 0 and plain[-1] == 1
    assert np.sum(planted) >= np.sum(plain)


def test_front_end_window_follows_the_rail_input(monkeypatch):
    # a rail pin 1.5 mV low shifts the normal-mode staircase's 50 % point beyond the window about the core
    offsets = {0x0F: 0.4}
    rail = -1.5
    tau = 40e-9
    names = []
    simulator = offset_simulator(offsets, wobble=0.0)

    def shifted(name, schedule, environment, temperature=None, front_end=None):
        names.append(name)
        found = simulator(name, schedule, environment, temperature, front_end)
        if front_end == "normal":
            # the staircase reads the core's offset less the rail input
            levels = np.array(schedule.levels)
            thresholds = np.array([offsets[word] + 0.21 - rail for word in schedule.words])
            found = (levels > thresholds).astype(int)
        return found

    monkeypatch.setattr(agree, "simulate", shifted)
    monkeypatch.setattr(agree, "probe", lambda environment, front_end: ({"div": tau, "calp": tau, "refn": tau}, rail))
    monkeypatch.setattr(agree, "front_end_readings", lambda name, schedule, environment, front_end: {
        "tau": {}, "pin_mean_mv": 0.0, "pin_edge_mv": 0.0, "rail_input_mv": rail})
    figures = agree.path_difference({})
    assert not [name for name in names if "moved" in name]
    assert figures["path_difference_mv"] == pytest.approx(1.5 * (0.21 + 0.07), abs=1.5 * agree.PATH_STEP)
