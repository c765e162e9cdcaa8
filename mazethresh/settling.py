import argparse
import re

import numpy as np

from mazethresh.levels import lsb
from mazethresh.records import (MeasurementError, absolute_integral, crossings, input_path, mean, print_figures,
                                read_numbers, run, supply_voltage, waveform, window)

NS = 1e-9
LEAD = 1 * NS
AVERAGE = 0.5 * NS
# a step's last 2 ns must stay within 0.01 LSB of its final level, because 96 to 95 grazes the band at slow
# and a final level 0.01 LSB off moved its settling by 1.3 ns
STEADY = 2 * NS
STEADY_LSB = 0.01
# the major carry's glitch impulse is taken over 20 ns
MAJOR_SPAN = 20 * NS
# the tail is what is left once the switching transient is over; its largest excursion shows how near
# a carry's figure sits to the band
TAIL_START = 1.5 * NS
FINE_BAND = 0.5
SPAN_SLACK = 0.05 * NS
STEP = re.compile(r"^(\d+):(\d+)@([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)$")

MAJOR = (127, 128)
CARRIES = [(32 * unary - 1, 32 * unary) for unary in range(1, 8)]
DIRECTIONS = [direction for low, high in CARRIES for direction in ((low, high), (high, low))]


def parse_steps(text):
    steps = []
    for item in text.split(","):
        match = STEP.match(item.strip())
        if not match:
            raise MeasurementError(f"step {item!r} is not FROM:TO@T")
        before, after, nominal = int(match[1]), int(match[2]), float(match[3]) * NS
        if before > 255 or after > 255 or before == after:
            raise MeasurementError(f"step {item!r} is not a change between codes 0 to 255")
        if steps and before != steps[-1][1]:
            raise MeasurementError(f"step {item!r} does not start from code {steps[-1][1]}, where the step "
                                   f"before it ends")
        steps.append((before, after, nominal))
    if any(later[2] <= earlier[2] for earlier, later in zip(steps, steps[1:])):
        raise MeasurementError("steps are not in time order")
    return steps


def record(path):
    table = read_numbers(path, 4)
    if len(table) < 2:
        raise MeasurementError(f"{path}: fewer than two samples")
    if np.any(np.abs(table[:, 0] - table[:, 2]) > 1e-15 + 1e-9 * np.abs(table[:, 0])):
        raise MeasurementError(f"{path}: the time columns of v(out) and v(clk) differ")
    time, output = waveform(table[:, 0], table[:, 1])
    _, clock = waveform(table[:, 0], table[:, 3])
    return time, output, clock


def clock_edges(time, clock, steps, vdd):
    rising = crossings(time, clock, vdd / 2, rising=True)
    edges = []
    for index, (before, after, nominal) in enumerate(steps):
        later = rising[rising > nominal - LEAD]
        limit = steps[index + 1][2] - LEAD if index + 1 < len(steps) else time[-1] - AVERAGE
        if len(later) == 0 or later[0] >= limit:
            raise MeasurementError(f"no rising clock edge for step {before}:{after} at {nominal / NS:g} ns")
        edges.append(later[0])
    return edges


def windows(time, clock, steps, vdd, lead=0.0):
    """each step from its clock edge to lead before the next step's edge, the last to lead before the record's end"""
    edges = clock_edges(time, clock, steps, vdd)
    return [(edge, stop - lead) for edge, stop in zip(edges, edges[1:] + [time[-1]])]


def steady_level(time, wave, stop, band, steady=STEADY_LSB):
    """the mean over the averaging span before stop, once the steady span before stop is seen to keep to it"""
    level = mean(*window(time, wave, stop - AVERAGE, stop))
    _, tail = window(time, wave, stop - STEADY, stop)
    stray = float(np.max(np.abs(tail - level))) / (2 * band)
    if stray > steady:
        raise MeasurementError(f"output {stray:.4f} LSB from its final level within {STEADY / NS:g} ns before "
                               f"{stop / NS:.4g} ns, more than {steady:g} LSB")
    return level


def last_exit(times, error, band):
    """the time at which the error last leaves the band, interpolated, or the window's start"""
    outside = np.nonzero(np.abs(error) > band)[0]
    if len(outside) == 0:
        return times[0]
    index = outside[-1]
    limit = band if error[index] > 0 else -band
    return times[index] + (limit - error[index]) * (times[index + 1] - times[index]) / (
        error[index + 1] - error[index])


def settle(time, output, edge, stop, band, direction, steady=STEADY_LSB):
    """settling to the band and to the fine band, tail excursion in LSB (positive beyond the final level in
    the step's direction) and glitch area, from the clock edge"""
    if stop - edge <= STEADY:
        raise MeasurementError(f"window after the edge at {edge / NS:.4g} ns is shorter than the steady span")
    times, wave = window(time, output, edge, stop)
    final = steady_level(times, wave, stop, band, steady)
    error = wave - final

    _, excursion = window(times, error * direction, edge + TAIL_START, stop)
    tail = float(excursion[np.argmax(np.abs(excursion))]) / (2 * band)
    return {
        "final": final,
        "settle": last_exit(times, error, band) - edge,
        "fine": last_exit(times, error, band * FINE_BAND) - edge,
        "tail": tail,
        "area": absolute_integral(times, error),
    }


def measure(time, output, clock, steps, vdd, lead=0.0, steady=STEADY_LSB):
    """lead and steady are for records on a supply feed, whose clock edges kick the output: each window then
    ends lead before the next capturing edge, and its last 2 ns may stray by steady LSB"""
    present = {(before, after) for before, after, _ in steps}
    missing = [f"{before}:{after}" for before, after in DIRECTIONS if (before, after) not in present]
    if missing:
        raise MeasurementError(f"the step list has no {', '.join(missing)} step")

    band = lsb(vdd) / 2
    spans = windows(time, clock, steps, vdd, lead)
    first = spans[0][0]
    if first - lead - time[0] <= STEADY:
        raise MeasurementError(f"the record starts less than {STEADY / NS:g} ns before the first step")
    try:
        steady_level(time, output, first - lead, band, steady)
    except MeasurementError as error:
        raise MeasurementError(f"before the first step: {error}") from None

    results = {}
    for (before, after, nominal), (edge, stop) in zip(steps, spans):
        name = f"step {before}:{after} at {nominal / NS:g} ns"
        if {before, after} == set(MAJOR) and abs(stop + lead - edge - MAJOR_SPAN) > SPAN_SLACK:
            raise MeasurementError(f"{name} is held {(stop + lead - edge) / NS:.3f} ns, where the major carry's "
                                   f"glitch is taken over {MAJOR_SPAN / NS:g} ns")
        start = float(np.interp(edge - lead, time, output))
        sign = 1 if after > before else -1
        try:
            found = settle(time, output, edge, stop, band, sign, steady)
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from None
        moved = (found["final"] - start) * sign
        if moved <= band:
            raise MeasurementError(f"{name} moves the output {(found['final'] - start) / lsb(vdd):+.3f} LSB")
        results.setdefault((before, after), []).append(found)

    # a step taken more than once keeps its worst
    def worst(key, scale):
        return {direction: max((found[key] for found in runs), key=abs) * scale for direction, runs in results.items()}

    delays, fine, tails, areas = worst("settle", 1 / NS), worst("fine", 1 / NS), worst("tail", 1), worst("area", 1e12)
    up, down = MAJOR, MAJOR[::-1]
    figures = {
        "settle_up_ns": delays[up],
        "settle_down_ns": delays[down],
        "settle_peak_ns": max(delays[up], delays[down]),
        "glitch_peak_pvs": max(areas[up], areas[down]),
    }
    for prefix, values, unit in [("settle", delays, "ns"), ("settle_fine", fine, "ns"), ("tail", tails, "lsb"),
                                 ("glitch", areas, "pvs")]:
        for before, after in DIRECTIONS:
            figures[f"{prefix}_{before}_{after}_{unit}"] = values[(before, after)]
    figures["settle_carry_peak_ns"] = max(delays[direction] for direction in DIRECTIONS)
    figures["glitch_carry_peak_pvs"] = max(areas[direction] for direction in DIRECTIONS)
    figures["settle_fine_carry_peak_ns"] = max(fine[direction] for direction in DIRECTIONS)
    figures["tail_carry_peak_lsb"] = max(abs(tails[direction]) for direction in DIRECTIONS)
    return figures


def main():
    parser = argparse.ArgumentParser(prog="python3 -m mazethresh.settling",
                                     description="settling time and glitch area of clocked code steps")
    parser.add_argument("file", nargs="?", default="settling.dat", help="wrdata of v(out) v(clk)")
    parser.add_argument("--steps", required=True, help="FROM:TO@T,... with T the nominal clock edge in ns")
    parser.add_argument("--vdd", type=float, help="supply voltage, default $SIGNOFF_VDD")
    parser.add_argument("--lead", type=float, default=0.0,
                        help="ns before each next capturing edge at which a step's window ends, default 0")
    parser.add_argument("--steady-lsb", type=float, default=STEADY_LSB,
                        help=f"largest stray over a window's last 2 ns, default {STEADY_LSB:g} LSB")
    arguments = parser.parse_args()
    if not 0 <= arguments.lead < 5 or not 0 < arguments.steady_lsb <= 1:
        raise MeasurementError("--lead must lie in 0 to 5 ns and --steady-lsb in 0 to 1 LSB")

    vdd = supply_voltage(arguments.vdd)
    steps = parse_steps(arguments.steps)
    time, output, clock = record(input_path(arguments.file))
    print_figures(measure(time, output, clock, steps, vdd, arguments.lead * NS, arguments.steady_lsb))


if __name__ == "__main__":
    run(main)
