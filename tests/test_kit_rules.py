"""Known answers of the kit-rule script on tiny layouts written here: LU.b and the wide-line spacing rules."""

import os
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kit_rules.py"
sys.path.insert(0, str(ROOT / "layout"))
import kit_rules  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "")


@pytest.fixture(scope="module")
def layers():
    if not (pathlib.Path(PDK_ROOT) / kit_rules.LAYER_MAP).is_file():
        pytest.fail(f"the kit's layer map is missing under PDK_ROOT={PDK_ROOT!r}")
    return kit_rules.kit_layers(PDK_ROOT)


def write(path, layers, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, boxes in shapes.items():
        index = layout.layer(*layers[name])
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def base(**extra):
    """A substrate tie, N+ active 18.5 um from it at its far end, and an N+ tie inside a well."""
    shapes = {
        "Activ": [(0, 0, 1, 1), (18, 0, 19.5, 1), (60, 0, 61, 1)],
        "pSD": [(-0.1, -0.1, 1.1, 1.1)],
        "NWell": [(40, -5, 80, 5)],
        "Metal1": [(0.1, 0.1, 0.9, 0.9)],
    }
    for name, boxes in extra.items():
        shapes[name] = shapes.get(name, []) + boxes
    return shapes


def parallel(width, length, space, narrow, x=100.0, y=0.0):
    """A line of the given width and length, and a narrow one beside it over the same length."""
    return [(x, y, x + length, y + width), (x, y + width + space, x + length, y + width + space + narrow)]


def run(path, capsys):
    broken = kit_rules.check(path, PDK_ROOT)
    return broken, capsys.readouterr().out


def figure(text, pattern):
    found = re.search(pattern, text)
    assert found, f"no line matching {pattern!r} in:\n{text}"
    return float(found[1])


def test_clean_layout_passes(tmp_path, layers, capsys):
    path = write(tmp_path / "clean.gds", layers, base(Metal1=parallel(0.4, 5, 0.24, 0.2), Metal2=parallel(0.45, 5, 0.26, 0.25),
                                                      TopMetal2=parallel(5.5, 55, 5.2, narrow=2, y=20)))
    broken, text = run(path, capsys)
    assert broken == 0, text
    assert figure(text, r"substrate tie ([\d.]+) um") == pytest.approx(18.5, abs=0.02)
    assert figure(text, r"Metal1 beside a line wider than 0\.3 um .*smallest space ([\d.]+)") == pytest.approx(0.24, abs=1e-6)
    assert figure(text, r"Metal2 beside a line wider than 0\.39 um .*smallest space ([\d.]+)") == pytest.approx(0.26, abs=1e-6)
    assert figure(text, r"TopMetal2 .*smallest space ([\d.]+)") == pytest.approx(5.2, abs=1e-6)


def test_latchup_distance_broken(tmp_path, layers, capsys):
    shapes = base()
    shapes["Activ"][1] = (18, 0, 21.5, 1)
    broken, text = run(write(tmp_path / "far.gds", layers, shapes), capsys)
    assert broken == 1, text
    assert figure(text, r"substrate tie ([\d.]+) um, at most 20 um: BROKEN") == pytest.approx(20.5, abs=0.02)


@pytest.mark.parametrize("order", [0, 1])
def test_latchup_takes_the_worst_area_in_either_order(tmp_path, layers, capsys, order):
    # order 1 is order 0 mirrored about the tie
    near, far = ((5, 0, 6, 1), (-19.5, 0, -18, 1)) if order == 0 else ((-5, 0, -4, 1), (19, 0, 20.5, 1))
    shapes = base()
    shapes["Activ"][1:2] = [near, far]
    broken, text = run(write(tmp_path / "two.gds", layers, shapes), capsys)
    assert broken == 0, text
    assert figure(text, r"substrate tie ([\d.]+) um") == pytest.approx(19.5, abs=0.02)


def test_latchup_distance_is_euclidean(tmp_path, layers, capsys):
    shapes = base()
    shapes["Activ"][1] = (14, 14, 14.2, 14.2)
    broken, text = run(write(tmp_path / "diagonal.gds", layers, shapes), capsys)
    assert broken == 0, text
    assert figure(text, r"substrate tie ([\d.]+) um") == pytest.approx(13.2 * 2 ** 0.5, abs=0.03)


def test_latchup_without_any_tie_is_broken(tmp_path, layers, capsys):
    shapes = base()
    shapes["pSD"] = [(60, -0.5, 61, -0.1)]
    broken, text = run(write(tmp_path / "untied.gds", layers, shapes), capsys)
    assert broken == 1 and "no substrate tie: BROKEN" in text, text


# name, metal, line width, run, space that must fail, space that passes, width and run just under the
# thresholds, and the neighbour's width
RULES = [
    ("metal1", "Metal1", 0.4, 1.5, 0.2, 0.23, 0.28, 0.9, 0.2),
    *((f"metal{n}", f"Metal{n}", 0.45, 1.5, 0.22, 0.25, 0.35, 0.9, 0.25) for n in range(2, 6)),
    ("metal1_wide", "Metal1", 10.5, 11, 0.5, 0.62, 9.5, 9.5, 0.5),
    *((f"metal{n}_wide", f"Metal{n}", 10.5, 11, 0.5, 0.62, 9.5, 9.5, 0.5) for n in range(2, 6)),
    ("topmetal2", "TopMetal2", 5.5, 55, 4.0, 5.1, 4.5, 45, 2.0),
]


@pytest.mark.parametrize("name,metal,width,length,tight,loose,narrow_width,short_run,neighbour", RULES, ids=[r[0] for r in RULES])
def test_wide_line_spacing(tmp_path, layers, capsys, name, metal, width, length, tight, loose, narrow_width, short_run, neighbour):
    broken, text = run(write(tmp_path / "tight.gds", layers, base(**{metal: parallel(width, length, tight, neighbour)})), capsys)
    assert broken == 1, text
    assert f"smallest space {tight:.3f} um" in text, text

    broken, text = run(write(tmp_path / "loose.gds", layers, base(**{metal: parallel(width, length, loose, neighbour)})), capsys)
    assert broken == 0, text

    # the same tight space beside a line that is not wide, or over a run that is too short, is legal here
    broken, text = run(write(tmp_path / "narrow.gds", layers, base(**{metal: parallel(narrow_width, length, tight, neighbour)})), capsys)
    assert broken == 0, text
    broken, text = run(write(tmp_path / "short.gds", layers, base(**{metal: parallel(width, short_run, tight, neighbour)})), capsys)
    assert broken == 0, text


@pytest.mark.parametrize("order", [0, 1])
def test_wide_line_spacing_takes_the_smallest_in_either_order(tmp_path, layers, capsys, order):
    # a wide line with neighbours 0.3 um above and 0.22 um below; order 1 is its mirror image
    lines = [(100, 0, 105, 0.45), (100, 0.75, 105, 1.0), (100, -0.47, 105, -0.22)]
    if order:
        lines = [(x1, 0.45 - y2, x2, 0.45 - y1) for x1, y1, x2, y2 in lines]
    broken, text = run(write(tmp_path / "both.gds", layers, base(Metal3=lines)), capsys)
    assert broken == 1, text
    assert figure(text, r"Metal3 beside a line wider than 0\.39 um .*smallest space ([\d.]+)") == pytest.approx(0.22, abs=1e-6)


def command(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          env={**os.environ, "PDK_ROOT": PDK_ROOT})


def test_command_exit_status(tmp_path, layers):
    clean = command(write(tmp_path / "clean.gds", layers, base()))
    assert clean.returncode == 0 and "kit rules: 0 broken" in clean.stdout, clean.stdout + clean.stderr
    tight = command(write(tmp_path / "tight.gds", layers, base(Metal1=parallel(0.4, 5, 0.2, 0.2))))
    assert tight.returncode == 1 and "kit rules: 1 broken" in tight.stdout, tight.stdout + tight.stderr


@pytest.mark.parametrize("layer", ["pSD", "NWell", "Metal1"])
def test_missing_layer_fails(tmp_path, layers, layer):
    shapes = base()
    del shapes[layer]
    result = command(write(tmp_path / "missing.gds", layers, shapes))
    assert result.returncode == 2 and f"no shapes on {layer}" in result.stdout, result.stdout + result.stderr


def test_missing_file_fails(tmp_path):
    result = command(tmp_path / "absent.gds")
    assert result.returncode == 2 and "no such GDS file" in result.stdout, result.stdout + result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07" + bytes(range(256)) * 4)
    result = command(path)
    assert result.returncode == 2 and "can't be read" in result.stdout, result.stdout + result.stderr
