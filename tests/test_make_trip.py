"""The main job builds the layout that it simulates, on a tree that has no build folder yet."""

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def dry_run(target, build):
    result = subprocess.run(["make", "-n", target, f"BUILD={build}"], cwd=ROOT, capture_output=True, text=True,
                            check=True)
    return result.stdout.splitlines()


def position(lines, word):
    found = [index for index, line in enumerate(lines) if word in line]
    assert found, f"no command with {word} in the dry run"
    return found[0]


def test_trip_draws_the_core_before_it_simulates(tmp_path):
    build = tmp_path / "build"
    lines = dry_run("trip", build)
    assert not build.exists()
    drawn = position(lines, "layout/dt_comparator.py")
    assert f"output={build}/layout/dt_comparator.gds" in lines[drawn]
    assert drawn < position(lines, "signoff sim")


def test_a_dry_run_without_the_layout_step_is_told_apart(tmp_path):
    lines = dry_run("rtl", tmp_path / "build")
    assert not any("layout/dt_comparator.py" in line for line in lines)
