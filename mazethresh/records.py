import math
import os
import pathlib
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def input_path(name):
    path = pathlib.Path(name)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not path.is_absolute():
        path = pathlib.Path(folder) / path
    return path


def supply_voltage(value):
    if value is None:
        text = os.environ.get("SIGNOFF_VDD")
        if not text:
            raise MeasurementError("no supply voltage: give --vdd or set SIGNOFF_VDD")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"supply voltage {value} is not positive")
    return value


def read_numbers(path, columns):
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path}: empty")

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != columns:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where {columns} are expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(row)
    return np.array(rows)


def sweep_order(path, column, count, name):
    """the row order that sorts a swept whole-number column, which must hold each of 0 to count - 1 once"""
    index = np.rint(column)
    if np.any(np.abs(column - index) > 1e-6):
        raise MeasurementError(f"{path}: a {name} is not a whole number")
    if np.any((index < 0) | (index >= count)):
        raise MeasurementError(f"{path}: a {name} lies outside 0 to {count - 1}")
    counts = np.bincount(index.astype(int), minlength=count)
    if np.any(counts > 1):
        raise MeasurementError(f"{path}: {name} {int(np.argmax(counts > 1))} appears more than once")
    if np.any(counts == 0):
        raise MeasurementError(f"{path}: {name} {int(np.argmin(counts))} is missing")
    return np.argsort(index)


def waveform(time, wave):
    # drop repeated time points, keeping the later sample, so that interpolation is defined
    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasurementError("time is not increasing")
    keep = np.append(steps > 0, True)
    return time[keep], wave[keep]


def crossings(time, wave, level, rising=True):
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = time[index], time[index + 1]
    low, high = wave[index], wave[index + 1]
    return start + (level - low) * (stop - start) / (high - low)


def window(time, wave, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} s to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return times, np.interp(times, time, wave)


def mean(time, wave):
    return float(np.sum(0.5 * (wave[1:] + wave[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def absolute_integral(time, error):
    # piecewise-linear |error|, split where the error changes sign
    start, stop = error[:-1], error[1:]
    width = np.diff(time)
    same = start * stop >= 0
    area = np.where(same, 0.5 * (np.abs(start) + np.abs(stop)) * width, 0.0)
    cross = ~same
    span = np.abs(start[cross]) + np.abs(stop[cross])
    area[cross] = 0.5 * (start[cross] ** 2 + stop[cross] ** 2) / span * width[cross]
    return float(np.sum(area))


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main):
    try:
        main()
    except MeasurementError as error:
        print(f"{pathlib.Path(sys.argv[0]).stem}: {error}", file=sys.stderr)
        sys.exit(1)
