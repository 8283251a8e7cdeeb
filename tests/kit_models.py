"""The kit's typical models and the core's schematics in a folder, for tests that run ngspice."""

import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CORE_CELLS = ("dt_clock_buffer", "dt_comparator", "dt_latch")


def write_folder(folder, header_lines):
    """.spiceinit with the kit's OSDI models, a typical header and the core's netlist; returns the two files."""
    if not KIT.is_dir():
        pytest.fail(f"the kit's ngspice models are missing under {KIT}")
    (folder / ".spiceinit").write_text("\n".join(
        ["set num_threads=1"] + [f"osdi {path}" for path in sorted((KIT / "osdi").glob("*.osdi"))]) + "\n")
    header = folder / "header.spice"
    header.write_text("\n".join([
        f".lib {KIT}/models/cornerMOSlv.lib mos_tt", f".lib {KIT}/models/cornerRES.lib res_typ"]
        + list(header_lines) + [""]))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CORE_CELLS))
    return header, netlist
