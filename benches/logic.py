#!/usr/bin/env python3
"""Logic bench: dt_calibration around the comparator model, and the Icarus reset test."""

import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

RTL = "rtl/dt_calibration.sv"
MODEL = "model/dt_comparator_model.sv"
LOGIC_BENCH = "tests/rtl/tb_dt_logic.sv"
RESET_BENCH = "tests/rtl/tb_dt_calibration.sv"

PRODUCT_COUNT = 64
LOGIC_COUNTS = [PRODUCT_COUNT, 4]

# reset test: release phases with the SR latch unknown for three edges, then a reset during the search
RESET_RUNS = [(4, [f"+phase={phase}", "+unknown_edges=3"]) for phase in (0.02, 0.1, 0.3, 0.5, 0.7, 0.9, 0.98)]
RESET_RUNS += [(PRODUCT_COUNT, ["+phase=0.5", "+unknown_edges=3"]), (4, ["+phase=0.7", "+rereset=120"])]


def run(top, count, sources, folder, name, plusargs=()):
    """One Icarus run of a bench at a COUNT, and its figures."""
    output = measure.run_icarus(top, sources, folder, name, plusargs, {"COUNT": count})
    names = ["failures", "unknown_outputs"] + (["cal_time_us"] if top == "tb_dt_logic" else [])
    return measure.printed_figures(output, names, folder / f"{name}.log")


def bench(folder):
    failures = 0
    unknown_outputs = 0
    cal_time_us = None

    for count in LOGIC_COUNTS:
        result = run("tb_dt_logic", count, [RTL, MODEL, LOGIC_BENCH], folder, f"tb_dt_logic_count{count}")
        print(f"logic bench at COUNT {count}: {result['failures']:.0f} failures, "
              f"{result['unknown_outputs']:.0f} unknown outputs, {result['cal_time_us']:.4f} us")
        failures += result["failures"]
        unknown_outputs += result["unknown_outputs"]
        if count == PRODUCT_COUNT:
            cal_time_us = result["cal_time_us"]

    for number, (count, plusargs) in enumerate(RESET_RUNS):
        result = run("tb_dt_calibration", count, [RTL, RESET_BENCH], folder, f"tb_dt_calibration_{number}", plusargs)
        print(f"reset test at COUNT {count} {' '.join(plusargs)}: {result['failures']:.0f} failures, "
              f"{result['unknown_outputs']:.0f} unknown outputs")
        failures += result["failures"]
        unknown_outputs += result["unknown_outputs"]

    print(f"cal_time_us = {cal_time_us:.4f}")
    print(f"failures = {failures:.0f}")
    print(f"unknown_outputs = {unknown_outputs:.0f}")


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            bench(Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory(prefix="logic_") as folder:
                bench(Path(folder))
    except (measure.MeasurementError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
