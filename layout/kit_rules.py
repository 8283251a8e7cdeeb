#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-line spacing of IHP SG13G2, measured on a drawn GDS."""

import argparse
import math
import os
import pathlib
import re
import sys

import klayout.db as db

LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LATCHUP_UM = 20.0

# metal, line wider than, parallel run above, space at least (um)
WIDE_SPACING = [
    ("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6),
    *((f"Metal{n}", width, run, space) for n in range(2, 6) for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))),
    ("TopMetal2", 5.0, 50.0, 5.0),
]

# the latch-up measurement can't run without these
REQUIRED = ("Activ", "pSD", "NWell", "Metal1")
OPTIONAL = ("nSD.block", "PWell.block")

CIRCLE_POINTS = 256
RESOLUTION_UM = 0.005


class RuleError(Exception):
    """The check can't run: a missing file, kit layer map or layer."""


def kit_layers(pdk_root):
    path = pathlib.Path(pdk_root) / LAYER_MAP
    if not path.is_file():
        raise RuleError(f"the kit's layer map is missing: {path}")
    layers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", path.read_text(), re.S):
        name, source = re.search(r"<name>([^<]*)</name>", block), re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            layers[name[1]] = (int(source[1]), int(source[2]))
    wanted = [f"{name}.drawing" for name in REQUIRED] + list(OPTIONAL) + [f"{metal}.drawing" for metal, *_ in WIDE_SPACING]
    if missing := [name for name in wanted if name not in layers]:
        raise RuleError(f"the kit's layer map {path} lacks {', '.join(missing)}")
    return {name.removesuffix(".drawing"): layers[name] for name in wanted}


def read_top(path, top_name=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"no such GDS file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} can't be read: {str(error).splitlines()[0]}") from None
    if top_name:
        if not layout.has_cell(top_name):
            raise RuleError(f"{path} has no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells; name one with --top")
    return layout, layout.cell(tops[0])


def region(layout, top, number):
    index = layout.find_layer(*number)
    if index is None:
        return None
    found = db.Region(top.begin_shapes_rec(index))
    return found.merged() if not found.is_empty() else None


def disk(radius_um, dbu):
    # inscribed polygon, so a point just past the limit is never taken as inside
    radius = radius_um / dbu
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)])


def uncovered(area, ties, distance_um, dbu):
    return area - ties.minkowski_sum(disk(distance_um, dbu)) if distance_um > 0 else area - ties


def latchup(layout, top, layers):
    """Worst distance from N+ active outside a well to a substrate tie, in um (None: no such N+)."""
    active, implant, well = (region(layout, top, layers[name]) for name in REQUIRED[:3])
    nsd_block, pwell_block = (region(layout, top, layers[name]) for name in OPTIONAL)
    outside = db.Region(top.bbox().enlarged(1, 1)) - well
    if pwell_block is not None:
        outside -= pwell_block
    n_active = active - implant
    if nsd_block is not None:
        n_active -= nsd_block
    n_plus, ties = n_active & outside, (active & implant) & outside
    if n_plus.is_empty():
        return None
    if ties.is_empty():
        return math.inf
    dbu = layout.dbu
    if uncovered(n_plus, ties, 0, dbu).is_empty():
        return 0.0
    low, high = 0.0, top.dbbox().width() + top.dbbox().height()
    while high - low > RESOLUTION_UM:
        middle = (low + high) / 2
        if uncovered(n_plus, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high


def smallest_wide_space(layout, top, number, width_um, run_um, space_um):
    """Smallest space beside a line wider than width over a run above run, looked for within a window of the rule.

    Returns the space in um, or the reason why there is none.
    """
    metal = region(layout, top, number)
    if metal is None:
        return "not drawn"
    dbu = layout.dbu
    half = round(width_um / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return f"no line wider than {width_um:g} um"
    window = max(3 * space_um, space_um + 1.0)
    pairs = metal.separation_check(wide, round(window / dbu), False, db.Metrics.Projection, None, round(run_um / dbu) + 1, None)
    distances = [pair.distance() * dbu for pair in pairs.each()]
    return min(distances) if distances else f"no neighbour within {window:g} um over such a run"


def check(path, pdk_root, top_name=None):
    """Print what was measured; return the number of broken rules."""
    layers = kit_layers(pdk_root)
    layout, top = read_top(path, top_name)
    if missing := [name for name in REQUIRED if region(layout, top, layers[name]) is None]:
        raise RuleError(f"{path} has no shapes on {', '.join(missing)} ({', '.join('%d/%d' % layers[name] for name in missing)})")
    broken = 0

    worst = latchup(layout, top, layers)
    if worst is None:
        print("LU.b: no N+ active outside a well")
    elif math.isinf(worst):
        print("LU.b: N+ active outside a well and no substrate tie: BROKEN")
        broken += 1
    else:
        verdict = "ok" if worst <= LATCHUP_UM else "BROKEN"
        broken += verdict != "ok"
        print(f"LU.b: worst distance from N+ active outside a well to a substrate tie {worst:.3f} um, at most {LATCHUP_UM:g} um: {verdict}")

    for metal, width, run, space in WIDE_SPACING:
        rule = f"{metal} beside a line wider than {width:g} um over a run above {run:g} um"
        found = smallest_wide_space(layout, top, layers[metal], width, run, space)
        if isinstance(found, str):
            print(f"{rule}: {found}")
        else:
            verdict = "ok" if found >= space - 1e-9 else "BROKEN"
            broken += verdict != "ok"
            print(f"{rule}: smallest space {found:.3f} um, at least {space:g} um: {verdict}")
    return broken


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    arguments = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise RuleError("PDK_ROOT is not set, so the kit's layer map can't be found")
        broken = check(arguments.gds, pdk_root, arguments.top)
    except RuleError as error:
        print(f"kit rules: can't run: {error}")
        return 2
    print(f"kit rules: {broken} broken")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
