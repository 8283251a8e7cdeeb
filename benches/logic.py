#!/usr/bin/env python3
"""Logic bench: dt_calibration around the comparator model, and the Icarus reset test."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dt_calibration.sv"
MODEL = ROOT / "model" / "dt_comparator_model.sv"
LOGIC_BENCH = ROOT / "tests" / "rtl" / "tb_dt_logic.sv"
RESET_BENCH = ROOT / "tests" / "rtl" / "tb_dt_calibration.sv"

PRODUCT_COUNT = 64
LOGIC_COUNTS = [PRODUCT_COUNT, 4]

# reset test: release phases with the SR latch unknown for three edges, then a reset during the search
RESET_RUNS = [(4, [f"+phase={phase}", "+unknown_edges=3"]) for phase in (0.02, 0.1, 0.3, 0.5, 0.7, 0.9, 0.98)]
RESET_RUNS += [(PRODUCT_COUNT, ["+phase=0.5", "+unknown_edges=3"]), (4, ["+phase=0.7", "+rereset=120"])]


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited {result.returncode}, see {log}\n{result.stdout}{result.stderr}")
    return result.stdout


def figures(output, names, log):
    """The named figures of one run, each printed exactly once as 'name = number'."""
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} is printed twice in {log}")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"cannot read '{line.strip()}' in {log}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{log} has no {', '.join(missing)}")
    return found


def compile_bench(top, count, sources, folder):
    target = folder / f"{top}_count{count}.vvp"
    run([tool("iverilog"), "-g2012", "-Wall", "-s", top, f"-P{top}.COUNT={count}", "-o", str(target),
         *map(str, sources)], folder / f"{top}_count{count}.compile.log")
    return target


def measure(folder):
    failures = 0
    unknown_outputs = 0
    cal_time_us = None

    for count in LOGIC_COUNTS:
        vvp = compile_bench("tb_dt_logic", count, [RTL, MODEL, LOGIC_BENCH], folder)
        log = folder / f"tb_dt_logic_count{count}.log"
        result = figures(run([tool("vvp"), "-n", str(vvp)], log), ["failures", "unknown_outputs", "cal_time_us"], log)
        print(f"logic bench at COUNT {count}: {result['failures']:.0f} failures, "
              f"{result['unknown_outputs']:.0f} unknown outputs, {result['cal_time_us']:.4f} us")
        failures += result["failures"]
        unknown_outputs += result["unknown_outputs"]
        if count == PRODUCT_COUNT:
            cal_time_us = result["cal_time_us"]

    compiled = {}
    for number, (count, plusargs) in enumerate(RESET_RUNS):
        if count not in compiled:
            compiled[count] = compile_bench("tb_dt_calibration", count, [RTL, RESET_BENCH], folder)
        log = folder / f"tb_dt_calibration_{number}.log"
        result = figures(run([tool("vvp"), "-n", str(compiled[count]), *plusargs], log),
                         ["failures", "unknown_outputs"], log)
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
            measure(Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory(prefix="logic_") as folder:
                measure(Path(folder))
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
