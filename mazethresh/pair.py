import argparse
from collections import namedtuple

import numpy as np

from mazethresh.levels import lsb
from mazethresh.linearity import endpoint_errors
from mazethresh.records import (MeasurementError, crossings, input_path, mean, print_figures,
                                read_numbers, run, supply_voltage, sweep_order, waveform, window)
from mazethresh.settling import AVERAGE, settle

NS = 1e-9
THRESHOLDS = np.arange(-255, 256)
ZERO_CODES = (0, 127, 255)
# the static deck's sweep index: the 511 thresholds, then the equal codes
SWEEP = len(THRESHOLDS) + len(ZERO_CODES)


def code_map(t):
    """codes of channel p and channel n for threshold t: one channel moves by one code as t moves by one"""
    if not -255 <= t <= 255 or int(t) != t:
        raise MeasurementError(f"threshold {t} is not a whole number from -255 to 255")
    t = int(t)
    odd = t % 2
    return (254 + t + odd) // 2, (254 - t + odd) // 2


# static deck, one DC sweep of both channels


def static_record(path):
    """levels of p and n over the thresholds, and over the equal codes, from rows of index, v(outp), v(outn)"""
    table = read_numbers(path, 3)
    ordered = table[sweep_order(path, table[:, 0], SWEEP, "sweep index")]
    sweep, zero = ordered[:len(THRESHOLDS)], ordered[len(THRESHOLDS):]
    return sweep[:, 1], sweep[:, 2], zero[:, 1], zero[:, 2]


def static_figures(outp, outn, zero_p, zero_n, vdd):
    """differential transfer against its endpoint line in LSB of one channel, the offset at equal codes and
    the common mode's wander, in LSB of VDD/1020"""
    differential = outp - outn
    dnl, inl = endpoint_errors(differential)
    common = (outp + outn) / 2
    unit = lsb(vdd)
    return {
        "pair_dnl_peak_lsb": float(np.max(np.abs(dnl))),
        "pair_inl_peak_lsb": float(np.max(np.abs(inl))),
        "pair_monotonic": int(np.all(np.diff(differential) > 0)),
        "pair_zero_peak_lsb": float(np.max(np.abs(zero_p - zero_n))) / unit,
        "pair_common_mode_lsb": float(np.max(np.abs(common - np.mean(common)))) / unit,
        "pair_fullscale_error_lsb": (differential[-1] - 255 * unit) / unit,
        "pair_bottom_error_lsb": (differential[0] + 255 * unit) / unit,
    }


# step deck, carries of either channel, the opposite carry, crosstalk and idle spans

PERIOD_NS = 10.0
FIRST_EDGE_NS = 25.0
IDLE_PERIODS = 10
# The crosstalk is the held channel's mean deviation over the 0.5 ns centred 5 ns after the edge. The clock's
# falling edge reaches the clock pin exactly then, and its 40 ps common-mode spike (about 0.3 LSB, the same at
# every edge whether a code changes or not) is the idle row's; a reading at one instant lands on it or beside
# it by a few picoseconds of buffer delay.
CROSSTALK_AT_NS = 5.0
CROSSTALK_SPAN_NS = 0.5
# The falling edge also kicks the channels, and the ladder at the held code returns from the kick with about
# 1 ns, so a one-period window's last 2 ns may still move by up to 0.06 LSB at slow while its final level, the
# mean of its last 0.5 ns, moves by under 0.01 LSB.
STEADY_LSB = 0.1
# the clock pin starts to move about 20 ps before its midpoint crossing, which is taken as the edge
GUARD = 0.25 * NS
# the code below each binary-to-unary carry
CARRY_CODES = [32 * unary - 1 for unary in range(1, 8)]
MEASURED = ("carry", "opposite", "crosstalk")

Entry = namedtuple("Entry", "kind p n edge_ns hold_ns")


def schedule():
    """codes captured at each rising clock edge from FIRST_EDGE_NS on, and what each entry measures: idle (both
    held for ten periods), crosstalk (one channel 0 to 255 or back, the other held), carry (the code map's one-LSB
    step through a carry of one channel), opposite (t from -1 to +1 or back) and jump (nothing)"""
    entries = []
    edge = FIRST_EDGE_NS

    def add(kind, codes, periods=1):
        nonlocal edge
        entries.append(Entry(kind, codes[0], codes[1], edge, periods * PERIOD_NS))
        edge += periods * PERIOD_NS

    # the idle span holds one period more, in which the next code reaches the pins
    add("idle", (0, 255), IDLE_PERIODS + 1)
    for codes in [(255, 255), (0, 255), (0, 0), (0, 255)]:
        add("crosstalk", codes)

    # each carry once upward through t: n steps down through its carry, then p up through its own. The two
    # channels are one netlist twice on shared rails and clock, so p's step down through a carry is n's step
    # down with the same held code, mirrored, and the sweep takes every carry both ways.
    for low in CARRY_CODES:
        centre = 2 * low - 254
        add("jump", code_map(centre - 1))
        add("carry", code_map(centre))
        add("carry", code_map(centre + 1))
        if centre == 0:
            add("opposite", code_map(-1))
            add("opposite", code_map(1))
    return entries


def stop_ns(entries):
    return entries[-1].edge_ns + entries[-1].hold_ns


def steps_record(path):
    table = read_numbers(path, 4)
    if len(table) < 2:
        raise MeasurementError(f"{path}: fewer than two samples")
    time, outp = waveform(table[:, 0], table[:, 1])
    _, outn = waveform(table[:, 0], table[:, 2])
    _, clock = waveform(table[:, 0], table[:, 3])
    return time, outp, outn, clock


def edges(time, clock, entries, vdd):
    """the rising clock edge that captures each entry: the first within a nanosecond of its nominal time"""
    rising = crossings(time, clock, vdd / 2, rising=True)
    found = []
    for entry in entries:
        near = rising[np.abs(rising - entry.edge_ns * NS) < 1 * NS]
        if len(near) != 1:
            raise MeasurementError(f"{len(near)} rising clock edges within 1 ns of {entry.edge_ns:g} ns")
        found.append(float(near[0]))
    return found


def step_name(before, entry):
    channel, start, end = ("p", before.p, entry.p) if before.p != entry.p else ("n", before.n, entry.n)
    return f"{channel}_{start}_{end}"


def opposite_name(before, entry):
    def signed(t):
        return f"m{-t}" if t < 0 else f"p{t}"
    return f"opposite_{signed(before.p - before.n)}_{signed(entry.p - entry.n)}"


def held_level(time, wave, edge):
    """the mean over the averaging span that ends a guard before the edge, where the clock's own kick starts"""
    return mean(*window(time, wave, edge - GUARD - AVERAGE, edge - GUARD))


def measure_steps(time, outp, outn, clock, entries, vdd):
    if time[-1] < stop_ns(entries) * NS - AVERAGE:
        raise MeasurementError(f"the record ends at {time[-1] / NS:.4g} ns, before the schedule's "
                               f"{stop_ns(entries):g} ns")
    unit = lsb(vdd)
    band = unit / 2
    differential = outp - outn
    found = edges(time, clock, entries, vdd)
    stops = found[1:] + [min(time[-1], found[-1] + entries[-1].hold_ns * NS)]

    figures, settles, glitches, opposite, crosstalk, idle = {}, {}, {}, [], [], []
    for index, (entry, edge, stop) in enumerate(zip(entries, found, stops)):
        before = entries[index - 1] if index else None
        if entry.kind in MEASURED and (before is None or (before.p, before.n) == (entry.p, entry.n)):
            raise MeasurementError(f"the {entry.kind} entry at {entry.edge_ns:g} ns changes no code")
        if entry.kind in ("carry", "opposite"):
            change = (entry.p - entry.n) - (before.p - before.n)
            if entry.kind == "carry" and (abs(change) != 1 or (before.p != entry.p) == (before.n != entry.n)):
                raise MeasurementError(f"the carry entry at {entry.edge_ns:g} ns is not a one-LSB step of one "
                                       f"channel")
            name = step_name(before, entry) if entry.kind == "carry" else opposite_name(before, entry)
            start = float(np.interp(edge, time, differential))
            try:
                result = settle(time, differential, edge, stop, band, 1 if change > 0 else -1, STEADY_LSB)
            except MeasurementError as error:
                raise MeasurementError(f"step {name} at {entry.edge_ns:g} ns: {error}") from None
            moved = (result["final"] - start) / (change * unit)
            if not 0.5 < moved < 1.5:
                raise MeasurementError(f"step {name} at {entry.edge_ns:g} ns moves t by {moved:.3f} of its "
                                       f"{change:+d} LSB")
            if entry.kind == "opposite":
                opposite.append((result["settle"] / NS, result["area"] * 1e12))
            else:
                settles[name] = max(settles.get(name, 0.0), result["settle"] / NS)
                glitches[name] = max(glitches.get(name, 0.0), result["area"] * 1e12)
        elif entry.kind == "crosstalk":
            if (before.p != entry.p) == (before.n != entry.n):
                raise MeasurementError(f"the crosstalk entry at {entry.edge_ns:g} ns does not hold one channel")
            held, stepped = (outn, outp) if before.p != entry.p else (outp, outn)
            moved = (held_level(time, stepped, stop) - held_level(time, stepped, edge)) / unit
            if abs(moved) < 128:
                raise MeasurementError(f"the stepping channel at {entry.edge_ns:g} ns moves {moved:+.1f} LSB, "
                                       f"not a full-window step")
            level = held_level(time, held, edge)
            at = edge + CROSSTALK_AT_NS * NS
            half = CROSSTALK_SPAN_NS * NS / 2
            if at + half >= stop:
                raise MeasurementError(f"the crosstalk entry at {entry.edge_ns:g} ns ends before "
                                       f"{CROSSTALK_AT_NS + CROSSTALK_SPAN_NS / 2:g} ns")
            deviation = (mean(*window(time, held, at - half, at + half)) - level) / unit
            instant = float(np.interp(at, time, held) - level) / unit
            _, wave = window(time, held, edge, stop)
            crosstalk.append((deviation, float(np.max(np.abs(wave - level))) / unit, instant))
        elif entry.kind == "idle":
            if before is not None and (before.p, before.n) != (entry.p, entry.n):
                raise MeasurementError(f"the idle entry at {entry.edge_ns:g} ns changes a code")
            if stop - edge < (IDLE_PERIODS + 1) * PERIOD_NS * NS - AVERAGE:
                raise MeasurementError(f"the idle entry at {entry.edge_ns:g} ns is shorter than "
                                       f"{IDLE_PERIODS + 1} periods")
            span_end = edge + IDLE_PERIODS * PERIOD_NS * NS
            for wave in (outp, outn):
                level = held_level(time, wave, span_end)
                _, span = window(time, wave, edge, span_end)
                idle.append(float(np.max(np.abs(span - level))) / unit)
        elif entry.kind != "jump":
            raise MeasurementError(f"unknown entry kind {entry.kind!r}")

    if not settles or not opposite or not crosstalk or not idle:
        raise MeasurementError("the schedule lacks a carry, opposite, crosstalk or idle entry")
    for name in settles:
        figures[f"pair_settle_{name}_ns"] = settles[name]
        figures[f"pair_glitch_{name}_pvs"] = glitches[name]
    figures["pair_settle_peak_ns"] = max(settles.values())
    figures["pair_glitch_peak_pvs"] = max(glitches.values())
    figures["pair_opposite_settle_ns"] = max(value for value, _ in opposite)
    figures["pair_opposite_glitch_pvs"] = max(value for _, value in opposite)
    worst = max(crosstalk, key=lambda found: abs(found[0]))
    figures["pair_crosstalk_lsb"] = abs(worst[0])
    figures["pair_crosstalk_signed_lsb"] = worst[0]
    figures["pair_crosstalk_instant_lsb"] = max(abs(instant) for _, _, instant in crosstalk)
    figures["pair_crosstalk_peak_lsb"] = max(peak for _, peak, _ in crosstalk)
    figures["pair_idle_lsb"] = max(idle)
    return figures


def main():
    parser = argparse.ArgumentParser(prog="python3 -m mazethresh.pair",
                                     description="figures of the pair of channels for one differential threshold")
    parser.add_argument("deck", choices=["static", "steps"])
    parser.add_argument("file", nargs="?", help="wrdata of the deck, default pair_static.dat or pair_steps.dat")
    parser.add_argument("--vdd", type=float, help="supply voltage, default $SIGNOFF_VDD")
    arguments = parser.parse_args()

    vdd = supply_voltage(arguments.vdd)
    path = input_path(arguments.file or f"pair_{arguments.deck}.dat")
    if arguments.deck == "static":
        print_figures(static_figures(*static_record(path), vdd))
    else:
        print_figures(measure_steps(*steps_record(path), schedule(), vdd))


if __name__ == "__main__":
    run(main)
