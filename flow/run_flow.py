#!/usr/bin/env python3
"""dt_calibration through the kit's OpenROAD flow to detailed route, then timed at the slow and fast corners."""

import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
CONFIG = HERE / "config.mk"
SDC = HERE / "dt_calibration.sdc"

PLATFORM = "ihp-sg13g2"
DESIGN = "dt_calibration"
VARIANT = "base"

# CI runs this beside ngspice on 8 cores
THREADS = 1

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# One corner a session, on the routed database with its own extraction. The slacks are
# printed in ns by our own lines, which the parser below requires exactly once each.
STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_sdc {timed_sdc}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_design_area

set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {{
  if {{![[$inst getMaster] isFiller]}} {{
    incr cells
  }}
}}
set die [$block getDieArea]
set micron [$block getDbUnitsPerMicron]
puts "cells = $cells"
puts "die_um = [expr {{[$die dx] / double($micron)}}] [expr {{[$die dy] / double($micron)}}]"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
"""

FIGURE = re.compile(r"^(setup_slack_ns|hold_slack_ns) = (\S+)$", re.MULTILINE)
DERATE = re.compile(r"^set_timing_derate\b(.*)$", re.MULTILINE)
AREA = re.compile(r"^Design area (\S+) um\^2 (\S+)% utilization\.$", re.MULTILINE)
VIOLATION = re.compile(r"^violation type: \S")
DETAIL = re.compile(r"^\s+(srcs:|comment:)")
BOX = re.compile(r"^\s+bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+$")

# worst_slack gives 1e30 where nothing is timed
UNTIMED_NS = 1e6


class ReportError(Exception):
    pass


def parse_slacks(text):
    """Worst setup and hold slack (ns) of one STA session's log."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise ReportError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{name} = {value} is no number") from None
        if not math.isfinite(number) or abs(number) >= UNTIMED_NS:
            raise ReportError(f"{name} = {value}: no path was timed")
        found[name] = number
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in found:
            raise ReportError(f"{name} is missing")
    return found


def parse_derate(text):
    """Smallest early and late derate (%) in an SDC that OpenSTA wrote back."""
    margins = {"-early": [], "-late": []}
    for line in DERATE.findall(text):
        words = line.split()
        try:
            factor = float(words[-1])
        except (IndexError, ValueError):
            raise ReportError(f"unparsed derate: set_timing_derate{line}") from None
        sides = [side for side in margins if side in words]
        if not sides:
            sides = list(margins)
        for side in sides:
            margins[side].append(1.0 - factor if side == "-early" else factor - 1.0)
    for side, values in margins.items():
        if not values:
            raise ReportError(f"no {side} derate was read")
    return round(100.0 * min(min(values) for values in margins.values()), 3)


def parse_drc_report(text):
    """Violations in the detailed router's report, each a type line, its sources and a box."""
    count = 0
    boxed = True
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            if not boxed:
                raise ReportError(f"route DRC entry without a box before line {number}")
            count += 1
            boxed = False
        elif count and BOX.match(line):
            boxed = True
        elif not (count and DETAIL.match(line)):
            raise ReportError(f"unparsed route DRC line {number}: {line.strip()}")
    if not boxed:
        raise ReportError("the last route DRC entry has no box")
    return count


def parse_route_metrics(text):
    """Violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are no JSON: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"route metrics hold no violation count: {value!r}")
    return value


def route_violations(report_text, metrics_text):
    from_report = parse_drc_report(report_text)
    from_metrics = parse_route_metrics(metrics_text)
    if from_report != from_metrics:
        raise ReportError(f"the DRC report lists {from_report} violations and the metrics {from_metrics}")
    return from_report


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def run_flow(flow_home, work, log):
    """make route in the ORFS tree with our configuration and work folders."""
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"FLOW_VARIANT={VARIANT}",
        f"NUM_CORES={THREADS}",
        "route",
    ]
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = log.read_text().splitlines()[-30:]
        raise ReportError("the flow failed:\n" + "\n".join(tail))


def time_corner(flow_home, work, corner):
    platform = flow_home / "platforms" / PLATFORM
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    odb = results / "5_route.odb"
    if not odb.is_file():
        raise ReportError(f"{odb} is missing")
    script = work / f"sta_{corner}.tcl"
    timed_sdc = work / f"sta_{corner}.sdc"
    script.write_text(STA_SCRIPT.format(
        liberty=platform / "lib" / LIBERTY[corner],
        odb=odb,
        sdc=SDC,
        rules=platform / "rcx_patterns.rules",
        timed_sdc=timed_sdc,
    ))
    log = work / f"sta_{corner}.log"
    with log.open("w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1", str(script)],
                                stdout=stream, stderr=subprocess.STDOUT, cwd=work)
    text = log.read_text()
    if result.returncode:
        raise ReportError(f"OpenSTA at {corner} failed, see {log}")
    slacks = parse_slacks(text)
    return slacks, parse_derate(read(timed_sdc)), text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=pathlib.Path,
                        help="work folder (default: $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        print("run_flow: FLOW_HOME does not hold the OpenROAD flow", file=sys.stderr)
        return 1
    flow_home = pathlib.Path(flow_home)
    work = args.work or pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        start = time.monotonic()
        run_flow(flow_home, work, work / "flow.log")
        flow_seconds = time.monotonic() - start

        reports = work / "reports" / PLATFORM / DESIGN / VARIANT
        logs = work / "logs" / PLATFORM / DESIGN / VARIANT
        violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.json"))

        setup, hold, derates = [], [], []
        for corner in LIBERTY:
            slacks, derate, text = time_corner(flow_home, work, corner)
            setup.append(slacks["setup_slack_ns"])
            hold.append(slacks["hold_slack_ns"])
            derates.append(derate)
            print(f"run_flow: {corner}: setup {slacks['setup_slack_ns']:.3f} ns, "
                  f"hold {slacks['hold_slack_ns']:.3f} ns", file=sys.stderr)
        area = AREA.search(text)
        cells = re.search(r"^cells = (\d+)$", text, re.MULTILINE)
        die = re.search(r"^die_um = (\S+) (\S+)$", text, re.MULTILINE)
        if area and cells and die:
            print(f"run_flow: {cells.group(1)} cells (fillers aside), {area.group(1)} um2 of cells, "
                  f"{area.group(2)} % of the core, die {float(die.group(1)):.1f} by {float(die.group(2)):.1f} um",
                  file=sys.stderr)
        print(f"run_flow: flow {flow_seconds:.0f} s to detailed route, "
              f"{time.monotonic() - start:.0f} s with timing", file=sys.stderr)
    except ReportError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {min(setup):.3f}")
    print(f"hold_slack_ns = {min(hold):.3f}")
    print(f"derate_pct = {min(derates):g}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
