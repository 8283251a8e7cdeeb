import json
import os
import pathlib
import signal
import subprocess
import sys
import time

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import cpu_times  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
SCRIPT = HERE.parent / "benches" / "cpu_times.py"
RUN = "/ci/main/build/signoff/dapple_trip/spec/trip/typ_seed_1"


def test_stat_line_gives_user_plus_system_ticks():
    # a command name with spaces and a parenthesis, as the kernel writes it
    line = "4242 (ng spice) x) R 1 2 3 0 -1 4194304 10 0 0 0 700 55 3 4 20 0 1 0 98765 1000 200"
    assert cpu_times.parse_stat(line) == (755, 98765)


@pytest.mark.parametrize("line", ["", "4242 (ngspice) R 1 2 3", "4242 (ngspice) R 1 2 3 0 -1 9 10 0 0 0 x 55 3 4 20 0 1 0 9 1 2"])
def test_garbled_stat_line_fails(line):
    with pytest.raises(cpu_times.SampleError):
        cpu_times.parse_stat(line)


def test_labels_from_run_folders():
    assert cpu_times.label(RUN) == ("dapple_trip", "trip")
    assert cpu_times.label(RUN + "/core_pass0_run3") == ("dapple_trip", "trip")
    fault = "/ci/main/build/signoff/dapple_trip/faults/latch_dummy_width/run/spec/model/typ"
    assert cpu_times.label(fault) == ("dapple_trip", "fault latch_dummy_width")
    assert cpu_times.label("/ci/main/build/signoff/dt_comparator/cells/dt_comparator") == ("dt_comparator", "cells")
    assert cpu_times.label("/ci/main") == ("", "outside a run folder")


def test_worker_folders_count_as_their_run():
    assert cpu_times.run_folder(RUN + "/core_pass0_run3") == RUN
    assert cpu_times.run_folder("/ci/main") == "/ci/main"


def _record(folder, seconds, first, last, phase="signoff run"):
    return {"phase": phase, "folder": folder, "seconds": seconds, "first": first, "last": last}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_adds_processes_and_takes_the_longest_run(order):
    other = RUN.replace("seed_1", "seed_2")
    records = [_record(RUN, 100.0, 0.0, 90.0), _record(RUN, 20.0, 50.0, 120.0), _record(other, 30.0, 10.0, 40.0)]
    summary = cpu_times.summarise(records[::order])
    row = summary[("signoff run", "dapple_trip", "trip")]
    assert row["seconds"] == pytest.approx(150.0)
    assert row["runs"] == 2
    assert row["longest"] == pytest.approx(120.0)


def test_report_refuses_a_total_below_the_sampled_time(tmp_path, capsys):
    path = tmp_path / "cpu.jsonl"
    path.write_text(json.dumps(_record(RUN, 100.0, 0.0, 90.0)) + "\n")
    cpu_times.report(path, 130.0)
    assert "not sampled" in capsys.readouterr().out
    with pytest.raises(cpu_times.SampleError):
        cpu_times.report(path, 50.0)


@pytest.mark.parametrize("text", ["", "{\"phase\": \"x\"}\n", "not json\n"])
def test_missing_or_garbled_records_fail(tmp_path, text):
    path = tmp_path / "cpu.jsonl"
    path.write_text(text)
    with pytest.raises(cpu_times.SampleError):
        cpu_times.read_records(path)


def test_recorder_samples_a_busy_child(tmp_path):
    output = tmp_path / "cpu.jsonl"
    recorder = subprocess.Popen([sys.executable, str(SCRIPT), "record", str(output)])
    folder = tmp_path / "build" / "signoff" / "demo" / "spec" / "busy" / "typ"
    folder.mkdir(parents=True)
    environment = dict(os.environ, DT_CI_PHASE="test phase", SIGNOFF_DIR=str(folder))
    busy = "import time\nend = time.process_time() + 1.5\nwhile time.process_time() < end: pass\ntime.sleep(0.8)\n"
    try:
        child = subprocess.run([sys.executable, "-c", busy], env=environment, timeout=60)
        assert child.returncode == 0
    finally:
        time.sleep(0.2)
        recorder.send_signal(signal.SIGTERM)
        recorder.wait(timeout=30)
    assert recorder.returncode == 0
    summary = cpu_times.summarise(cpu_times.read_records(output))
    row = summary[("test phase", "demo", "busy")]
    assert row["runs"] == 1
    assert 1.4 <= row["seconds"] <= 2.0
