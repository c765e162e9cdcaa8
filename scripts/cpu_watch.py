#!/usr/bin/env python3
"""Samples the CPU time of every process that runs in a signoff run folder, and tabulates it by bench."""

import argparse
import csv
import os
import pathlib
import re
import signal
import sys
import time

TICKS = os.sysconf("SC_CLK_TCK")
# build/signoff/CONFIG/spec/BENCH/CORNER[/...]; signoff sim writes CONFIG.sim.BENCH
RUN = re.compile(r"^build/signoff/(?P<config>[^/]+)/spec/(?P<bench>[^/]+)/(?P<run>[^/]+)")
FAULT = re.compile(r"^build/signoff/(?P<config>[^/]+)/faults?/(?P<fault>[^/]+)")
# extraction, DRC, LVS and the like, each under a folder of its own
TOOL = re.compile(r"^build/signoff/(?P<config>[^/]+)/(?P<part>[^/]+)")


class TableError(Exception):
    pass


def cpu_seconds(stat):
    # utime and stime follow the command name, which may hold spaces and brackets
    fields = stat[stat.rindex(")") + 2:].split()
    return (int(fields[11]) + int(fields[12])) / TICKS, int(fields[19])


def run_folder(pid):
    # a command bench starts in the project's root and is told its run folder
    with open(f"/proc/{pid}/environ", "rb") as handle:
        for item in handle.read().split(b"\0"):
            if item.startswith(b"SIGNOFF_DIR="):
                return os.path.realpath(item[len(b"SIGNOFF_DIR="):].decode(errors="replace"))
    return None


def sample(root, seen):
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            folder = os.readlink(f"/proc/{entry.name}/cwd")
            if folder == root:
                folder = run_folder(entry.name) or folder
            with open(f"/proc/{entry.name}/stat") as handle:
                stat = handle.read()
        except OSError:
            continue
        if not folder.startswith(root + "/build/signoff/"):
            continue
        seconds, started = cpu_seconds(stat)
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        seen[(int(entry.name), started)] = (folder[len(root) + 1:], name, seconds)


def watch(root, out, period):
    seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(True))
    signal.signal(signal.SIGINT, lambda *_: stop.append(True))
    while not stop:
        sample(root, seen)
        time.sleep(period)
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pid", "started", "folder", "command", "cpu_s"])
        for (pid, started), (folder, name, seconds) in sorted(seen.items()):
            writer.writerow([pid, started, folder, name, f"{seconds:.2f}"])


def key(folder):
    match = RUN.match(folder)
    if match:
        return match["config"].split(".sim.")[0], match["bench"], match["run"]
    match = FAULT.match(folder)
    if match:
        return match["config"].split(".sim.")[0], "fault " + match["fault"], match["fault"]
    match = TOOL.match(folder)
    if match:
        return match["config"].split(".sim.")[0], match["part"] + " (tools)", match["part"]
    return None


def table(path):
    if not pathlib.Path(path).is_file():
        raise TableError(f"{path}: no such file")
    runs = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["pid", "started", "folder", "command", "cpu_s"]:
            raise TableError(f"{path}: not a sample file")
        for number, row in enumerate(reader, start=2):
            try:
                seconds = float(row["cpu_s"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: cpu_s is not a number") from None
            found = key(row["folder"] or "")
            if found is None:
                continue
            config, bench, run = found
            runs.setdefault((config, bench), {}).setdefault(run, 0.0)
            runs[(config, bench)][run] += seconds
    if not runs:
        raise TableError(f"{path}: no process ran in a bench's run folder")
    rows = []
    for (config, bench), found in sorted(runs.items()):
        total = sum(found.values())
        rows.append((config, bench, len(found), total / len(found), max(found.values()), total))
    return rows


def markdown(rows):
    lines = ["| configuration | bench | runs | CPU a run, mean (s) | CPU a run, largest (s) | CPU in all (min) |",
             "|---|---|---|---|---|---|"]
    for config, bench, count, average, largest, total in sorted(rows, key=lambda row: -row[5]):
        lines.append(f"| {config} | {bench} | {count} | {average:.0f} | {largest:.0f} | {total / 60:.1f} |")
    lines.append(f"| all | | {sum(row[2] for row in rows)} | | | {sum(row[5] for row in rows) / 60:.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    sampler = commands.add_parser("watch", help="sample until SIGTERM, then write the samples")
    sampler.add_argument("out")
    sampler.add_argument("--period", type=float, default=0.5)
    summary = commands.add_parser("table", help="print the samples as a table by bench")
    summary.add_argument("samples")
    arguments = parser.parse_args()
    root = str(pathlib.Path.cwd().resolve())
    try:
        if arguments.command == "watch":
            watch(root, arguments.out, arguments.period)
        else:
            print(markdown(table(arguments.samples)))
    except TableError as error:
        print(f"cpu_watch: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
