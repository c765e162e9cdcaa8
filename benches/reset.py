#!/usr/bin/env python3
import argparse
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mazethresh import icarus  # noqa: E402

SOURCES = [ROOT / "rtl" / "test_sar.sv", ROOT / "rtl" / "tb_reset.sv"]
OUTPUT_BITS = 28

# a guard against a hung simulator; the bench stops itself after 1 ms of simulated time
WALL_LIMIT = 600


class BenchError(Exception):
    pass


def build(workdir):
    return icarus.build(SOURCES, "tb_reset", workdir / "tb_reset.vvp", WALL_LIMIT, BenchError)


def simulate(binary, workdir):
    return icarus.simulate(binary, workdir, [], WALL_LIMIT, BenchError)


def parse(text):
    # lines of the bench: "reset KEY numbers...", "unknown ..." for each bit seen unknown
    values = {}
    notes = []
    finished = False
    fields = {"samples": 3, "searches": 2, "unknown_outputs": 1, "checked_bits": 1}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "unknown":
            notes.append(line.strip())
            continue
        if words[0] != "reset":
            continue
        if words[1:] == ["finished"]:
            finished = True
            continue
        if words[1:2] == ["missed"]:
            raise BenchError(f"a reset meant to cut a search found none: {line.strip()}")
        if len(words) < 2 or words[1] not in fields:
            raise BenchError(f"garbled line: {line.strip()}")
        key = words[1]
        if key in values or len(words) != 2 + fields[key]:
            raise BenchError(f"garbled line: {line.strip()}")
        try:
            numbers = [int(word) for word in words[2:]]
        except ValueError:
            raise BenchError(f"garbled line: {line.strip()}") from None
        if min(numbers) < 0:
            raise BenchError(f"garbled line: {line.strip()}")
        values[key] = numbers
    missing = [key for key in fields if key not in values]
    if missing:
        raise BenchError(f"no {', '.join(missing)} line")
    if not finished:
        raise BenchError("the bench did not finish")
    searches, calibrations = values["searches"]
    if searches == 0 or calibrations == 0:
        raise BenchError(f"random inputs ran {searches} searches and {calibrations} calibrations")
    if values["unknown_outputs"][0] != len(notes):
        raise BenchError(f"{values['unknown_outputs'][0]} unknown outputs counted, {len(notes)} listed")
    return values["unknown_outputs"][0], values["checked_bits"][0], values, notes


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="test_sar's outputs while reset is held and after release. With --out it runs outside "
                    "signoff, and the exit status is 1 when an output was unknown.")
    parser.add_argument("--out", type=pathlib.Path, help="run outside signoff in this folder")
    options = parser.parse_args(arguments)
    try:
        folder = options.out or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set")
        workdir = pathlib.Path(folder).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        unknown, checked, values, notes = parse(simulate(build(workdir), workdir))
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note, file=sys.stderr)
    held, released, unknown_samples = values["samples"]
    searches, calibrations = values["searches"]
    print(f"{held} samples held, {released} released, {unknown_samples} unknown bits; "
          f"{searches} searches and {calibrations} calibrations ran", file=sys.stderr)
    print(f"unknown_outputs = {unknown}")
    print(f"checked_bits = {checked}")
    return 1 if options.out and (unknown or checked < OUTPUT_BITS) else 0


if __name__ == "__main__":
    sys.exit(main())
