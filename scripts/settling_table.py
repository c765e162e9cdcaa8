#!/usr/bin/env python3
"""Types out the datasheet's tables of every carry step from the settling bench's run folders."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mazethresh.records import MeasurementError, run  # noqa: E402
from mazethresh.settling import DIRECTIONS  # noqa: E402
from scripts.datasheet_plots import CORNERS, printed_figures  # noqa: E402

BAND_LSB = 0.5
# a tail that comes this near the band's edge can move the figure by a large step
GRAZE_LSB = 0.1


def step_figures(folder):
    names = [f"{prefix}_{before}_{after}_{unit}" for before, after in DIRECTIONS
             for prefix, unit in (("settle", "ns"), ("settle_fine", "ns"), ("tail", "lsb"), ("glitch", "pvs"))]
    values = printed_figures(pathlib.Path(folder) / "post.log", names)
    return {direction: values[4 * index:4 * index + 4] for index, direction in enumerate(DIRECTIONS)}


def grazes(tail):
    return abs(abs(tail) - BAND_LSB) <= GRAZE_LSB


def tables(folders):
    """folders: corner to run folder, in column order"""
    figures = {corner: step_figures(folder) for corner, folder in folders.items()}
    corners = list(folders)
    head = "| step | " + " | ".join(corners) + " |\n|---|" + "---|" * len(corners)
    settling, tails = [head], [head]
    for before, after in DIRECTIONS:
        cells, marks = [], []
        for corner in corners:
            settle, fine, tail, glitch = figures[corner][(before, after)]
            cells.append(f"{settle:.2f}, {fine:.2f} ns")
            mark = " (graze)" if grazes(tail) else ""
            marks.append(f"{tail:+.2f} LSB{mark}, {glitch:.2f} pV s")
        settling.append(f"| {before} to {after} | " + " | ".join(cells) + " |")
        tails.append(f"| {before} to {after} | " + " | ".join(marks) + " |")
    return "\n".join(settling) + "\n\n" + "\n".join(tails) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", required=True, help="the settling bench's folder, holding one folder a corner")
    parser.add_argument("--corners", default=",".join(CORNERS))
    arguments = parser.parse_args()
    corners = [corner for corner in arguments.corners.split(",") if corner]
    folders = {corner: pathlib.Path(arguments.runs) / corner for corner in corners}
    for corner, folder in folders.items():
        if not folder.is_dir():
            raise MeasurementError(f"{folder}: no run folder for {corner}")
    print(tables(folders), end="")


if __name__ == "__main__":
    run(main)
