#!/usr/bin/env python3
"""CPU seconds of a CI run by configuration and bench, sampled from /proc."""

import argparse
import json
import os
import pathlib
import re
import signal
import sys
import time

PHASE = "DT_CI_PHASE"
INTERVAL = 0.5
FLUSH_SECONDS = 60
TICKS = os.sysconf("SC_CLK_TCK")


class SampleError(ValueError):
    pass


# one process

def parse_stat(text):
    """CPU ticks (user plus system) and start tick of one /proc/PID/stat line."""
    close = text.rfind(")")
    fields = text[close + 2:].split() if close > 0 else []
    if len(fields) < 20:
        raise SampleError(f"unreadable stat line: {text[:80]!r}")
    try:
        return int(fields[11]) + int(fields[12]), int(fields[19])
    except ValueError:
        raise SampleError(f"unreadable stat line: {text[:80]!r}") from None


def read_environment(pid):
    data = pathlib.Path(f"/proc/{pid}/environ").read_bytes()
    pairs = (item.split(b"=", 1) for item in data.split(b"\0") if b"=" in item)
    return {key.decode(errors="replace"): value.decode(errors="replace") for key, value in pairs}


def run_folder(path):
    """The bench run folder that a path lies in, or the path itself."""
    match = re.search(r"^(.*?/build/signoff/[^/]+/(?:faults/[^/]+/run/)?spec/[^/]+/[^/]+)", path)
    return match[1] if match else path


def label(path):
    """(configuration, part) of a process from its run folder or working folder."""
    match = re.search(r"/build/signoff/([^/]+)/(.*)$", path + "/")
    if not match:
        return "", "outside a run folder"
    configuration, rest = match[1], match[2].split("/")
    if rest[0] == "faults" and len(rest) > 1 and rest[1]:
        part = "fault " + rest[1]
    elif rest[0] == "spec" and len(rest) > 1 and rest[1]:
        part = rest[1]
    else:
        part = rest[0] or "signoff"
    return configuration, part


# recording

def sample(records, now):
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            environment = read_environment(entry.name)
            phase = environment.get(PHASE)
            if phase is None:
                continue
            ticks, start = parse_stat(pathlib.Path(f"/proc/{entry.name}/stat").read_text())
            folder = environment.get("SIGNOFF_DIR") or os.readlink(f"/proc/{entry.name}/cwd")
        except (FileNotFoundError, ProcessLookupError, PermissionError):
            continue
        record = records.setdefault(f"{entry.name}:{start}", {"first": now})
        record.update(phase=phase, folder=run_folder(folder), seconds=ticks / TICKS, last=now)


def write(records, output):
    temporary = output.with_suffix(".tmp")
    temporary.write_text("".join(json.dumps(record, sort_keys=True) + "\n" for record in records.values()))
    temporary.replace(output)


def record(output, interval=INTERVAL):
    """Sample every process that carries the CI phase until SIGTERM, then write one JSON line each."""
    records = {}
    stopping = []
    signal.signal(signal.SIGTERM, lambda *_: stopping.append(True))
    flushed = time.monotonic()
    while not stopping:
        sample(records, time.time())
        if time.monotonic() - flushed > FLUSH_SECONDS:
            write(records, output)
            flushed = time.monotonic()
        time.sleep(interval)
    sample(records, time.time())
    write(records, output)


# report

def summarise(records):
    """CPU seconds, run count and longest run wall time of each (phase, configuration, part)."""
    rows = {}
    spans = {}
    for record in records:
        key = (record["phase"],) + label(record["folder"])
        row = rows.setdefault(key, {"seconds": 0.0, "runs": set()})
        row["seconds"] += record["seconds"]
        row["runs"].add(record["folder"])
        first, last = spans.get(record["folder"], (record["first"], record["last"]))
        spans[record["folder"]] = (min(first, record["first"]), max(last, record["last"]))
    return {key: {"seconds": row["seconds"], "runs": len(row["runs"]),
                  "longest": max(spans[folder][1] - spans[folder][0] for folder in row["runs"])}
            for key, row in rows.items()}


def read_records(path):
    records = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        try:
            record = json.loads(line)
            records.append({name: record[name] for name in ("phase", "folder", "seconds", "first", "last")})
        except (ValueError, KeyError, TypeError):
            raise SampleError(f"{path}:{number}: unreadable record") from None
    if not records:
        raise SampleError(f"{path} holds no process")
    return records


def report(path, total_seconds):
    rows = summarise(read_records(path))
    sampled = sum(row["seconds"] for row in rows.values())
    print(f"{'phase':<14}{'configuration':<22}{'bench or part':<28}{'runs':>6}{'CPU s':>9}{'longest s':>11}")
    for (phase, configuration, part), row in sorted(rows.items(), key=lambda item: -item[1]["seconds"]):
        print(f"{phase:<14}{configuration or '-':<22}{part:<28}{row['runs']:>6}{row['seconds']:>9.0f}"
              f"{row['longest']:>11.0f}")
    totals = {}
    for (phase, configuration, _), row in rows.items():
        totals[(phase, configuration)] = totals.get((phase, configuration), 0.0) + row["seconds"]
    print("CPU seconds by configuration")
    for (phase, configuration), seconds in sorted(totals.items(), key=lambda item: -item[1]):
        print(f"{phase:<14}{configuration or '-':<56}{seconds:>9.0f}")
    print(f"{'sampled in all':<70}{sampled:>9.0f}")
    if total_seconds is not None:
        if total_seconds < sampled * 0.98:
            raise SampleError(f"the run's own CPU time, {total_seconds:.0f} s, is below the {sampled:.0f} s sampled")
        print(f"{'not sampled (short processes, last interval of each)':<70}{total_seconds - sampled:>9.0f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    recorder = commands.add_parser("record", help="sample until SIGTERM")
    recorder.add_argument("output", type=pathlib.Path)
    reader = commands.add_parser("report", help="print the table")
    reader.add_argument("records", type=pathlib.Path)
    reader.add_argument("--total-seconds", type=float, help="the whole run's CPU seconds, from the shell")
    options = parser.parse_args(arguments)
    if options.command == "record":
        record(options.output)
    else:
        report(options.records, options.total_seconds)


if __name__ == "__main__":
    try:
        main()
    except (SampleError, OSError) as error:
        print(f"cpu_times: {error}", file=sys.stderr)
        sys.exit(1)
