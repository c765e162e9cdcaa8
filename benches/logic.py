#!/usr/bin/env python3
import argparse
import bisect
import pathlib
import subprocess
import sys
from dataclasses import dataclass
from typing import NamedTuple

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mazethresh import icarus, model  # noqa: E402
from mazethresh.levels import lsb  # noqa: E402
from mazethresh.records import MeasurementError, supply_voltage  # noqa: E402

SOURCES = [ROOT / "rtl" / "test_sar.sv", ROOT / "rtl" / "tb_logic.sv"]

# a guard against a hung simulator; the bench stops itself after 50 ms of simulated time
WALL_LIMIT = 900

# tester bisection: 32 LSB halved eight times, to 0.125 LSB
SPAN_LSB = 16.0
STEPS = 8

# pads within a code, as fractions of its own step, and beside each transition in LSB
FRACTIONS = (0.02, 0.5, 0.98)
BESIDE_LSB = 0.02
OUTSIDE_LSB = 2.0

# the trial that test_sar holds between searches and after reset
REST_CODE = 128


@dataclass(frozen=True)
class Comparator:
    name: str
    offset_lsb: float
    drift_lsb: float
    sigma_lsb: float
    seed: int
    repeats: int = 1
    stress: bool = False


# offsets of design review case 6, drifts of 0.3 and 0.45 LSB across the window, and the largest
# .noise estimate of the comparator (half-window column); the tester takes the median of three codes
IDEAL = Comparator("ideal", 0.0, 0.0, 0.0, 1)
REALISTIC = (
    Comparator("offset +3.8, drift +0.45", 3.8, 0.45, 0.24, 21, repeats=3),
    Comparator("offset -3.8, drift -0.3", -3.8, -0.3, 0.24, 22, repeats=3),
    Comparator("offset +3.8, drift -0.3", 3.8, -0.3, 0.24, 23, repeats=3),
    Comparator("offset -3.8, drift +0.45", -3.8, 0.45, 0.24, 24, repeats=3),
)

# stress set: one conversion a level at 0.32 LSB, the estimate before the comparator's redesign.
# Its checks and misses go to stress_checks and stress_misses, never to checks and failures.
STRESS = (
    Comparator("stress, offset +3.8, drift +0.45", 3.8, 0.45, 0.32, 11, stress=True),
    Comparator("stress, offset -3.8, drift -0.3", -3.8, -0.3, 0.32, 12, stress=True),
    Comparator("stress, offset +3.8, drift -0.3", 3.8, -0.3, 0.32, 13, stress=True),
    Comparator("stress, offset -3.8, drift +0.45", -3.8, 0.45, 0.32, 14, stress=True),
)


@dataclass(frozen=True)
class Step:
    command: str
    comparator: Comparator
    label: str = ""
    level: float = 0.0
    corrected: bool = False
    expected: float = 0.0
    tolerance: float = 0.0


class BenchError(Exception):
    pass


def dac_levels(workdir, parameters=None, vdd=None):
    # the compiled model over every code, with the parameters of the extracted ladder at the
    # corner signoff gives, or of a parameter file written by an earlier run
    vdd = supply_voltage(vdd)
    if parameters is None:
        header = pathlib.Path(model.need("SIGNOFF_HEADER"))
        netlist = pathlib.Path(model.need("SIGNOFF_NETLIST"))
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        params, _ = model.characterise(workdir, vdd, header, netlist, all_codes=False)
        model.write_parameters(workdir / "model_parameters.txt", params)
    else:
        params = model.read_parameters(parameters)
    return model.transfer(params, workdir, vdd), vdd


def direct(levels, level):
    # the code k with DAC(k) <= level < DAC(k + 1), -1 below code 0
    return bisect.bisect_right(levels, level) - 1


def window(vdd):
    return vdd / 3, vdd * 7 / 12


def slope(comparator, vdd):
    bottom, top = window(vdd)
    return comparator.drift_lsb * lsb(vdd) / (top - bottom)


def offset_at(comparator, common, vdd):
    # offset in volts added to dac_out - pad, linear in the common mode across the window
    bottom, top = window(vdd)
    return comparator.offset_lsb * lsb(vdd) + slope(comparator, vdd) * (common - (bottom + top) / 2)


def plan(levels, vdd, comparators=REALISTIC + STRESS, ideal=True):
    if len(levels) != 256 or any(b <= a for a, b in zip(levels, levels[1:])):
        raise BenchError("the DAC levels are not 256 rising values")
    step = lsb(vdd)
    steps = []

    def convert(comparator, label, level, corrected, expected, tolerance):
        steps.append(Step("convert", comparator, label, level, corrected, expected, tolerance))

    def calibrate(comparator, tolerance):
        # the decisions flip at pad = DAC(128) + offset, so the tester measures its negative
        flip = levels[128] + offset_at(comparator, levels[128], vdd)
        steps.append(Step("calibrate", comparator, "calibration", flip, False,
                          levels[128] - flip, tolerance))

    def code_step(code):
        return levels[code + 1] - levels[code] if code < 255 else step

    # ideal comparator, no correction: every transition exactly
    if ideal:
        steps.append(Step("comparator", IDEAL))
        calibrate(IDEAL, (SPAN_LSB / 2 ** STEPS + 0.01) * step)
        for code in range(256):
            middle = levels[code] + code_step(code) / 2
            convert(IDEAL, f"code {code}, mid-code", middle, False, code, 0)
            convert(IDEAL, f"code {code} + {BESIDE_LSB} LSB", levels[code] + BESIDE_LSB * step, False, code, 0)
            convert(IDEAL, f"code {code} - {BESIDE_LSB} LSB", levels[code] - BESIDE_LSB * step, False,
                    max(code - 1, 0), 0)
        convert(IDEAL, f"{OUTSIDE_LSB} LSB below code 0", levels[0] - OUTSIDE_LSB * step, False, 0, 0)
        convert(IDEAL, f"{OUTSIDE_LSB} LSB above code 255", levels[255] + OUTSIDE_LSB * step, False, 255, 0)

    # calibrated comparators, every code within 1 LSB
    for comparator in comparators:
        steps.append(Step("comparator", comparator))
        calibrate(comparator, 0.3 * step)
        for code in range(256):
            for fraction in FRACTIONS:
                level = levels[code] + fraction * code_step(code)
                convert(comparator, f"code {code} + {fraction} of its step", level, True,
                        direct(levels, level), 1)
        convert(comparator, f"{OUTSIDE_LSB} LSB below code 0", levels[0] - OUTSIDE_LSB * step, True, 0, 0)
        convert(comparator, f"{OUTSIDE_LSB} LSB above code 255", levels[255] + OUTSIDE_LSB * step, True, 255, 0)

        # uncorrected next to the end that the offset pushes out of reach: clipped
        for code, end in ((1, 0), (254, 255)):
            level = levels[code] + code_step(code) / 2
            effective = level - offset_at(comparator, level, vdd)
            if (end == 0 and effective < levels[0]) or (end == 255 and effective > levels[255] + step):
                convert(comparator, f"code {code}, mid-code, uncorrected", level, False, end, 0)
    return steps


def write_plan(path, steps, vdd):
    bottom, top = window(vdd)
    lines = []
    for item in steps:
        if item.command == "comparator":
            comparator = item.comparator
            lines.append(f"comparator {comparator.offset_lsb * lsb(vdd):.12e} {(bottom + top) / 2:.12e} "
                         f"{slope(comparator, vdd):.12e} {comparator.sigma_lsb * lsb(vdd):.12e} {comparator.seed}")
        elif item.command == "calibrate":
            lines.append(f"calibrate {SPAN_LSB * lsb(vdd):.12e} {STEPS}")
        elif item.command == "convert":
            lines += [f"convert {item.level:.12e} {int(item.corrected)}"] * item.comparator.repeats
        else:
            raise BenchError(f"unknown plan command {item.command}")
    path.write_text("\n".join(lines) + "\n")


class Conversion(NamedTuple):
    pad: float
    result: int
    clipped: int
    rest: int
    status: str


@dataclass
class Records:
    calibrations: list
    conversions: list
    decisions: dict
    commands: int
    reset_trial: int


def parse(text):
    # bench lines: reset trial CODE, calibration N OFFSET STATUS,
    # conversion N PAD RESULT CLIPPED REST STATUS, decisions BIT ONES ZEROS, finished COMMANDS
    calibrations, conversions, decisions = [], [], {}
    commands = None
    reset_trial = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("reset", "calibration", "conversion", "decisions", "finished"):
            continue
        try:
            if words[:2] == ["reset", "trial"] and len(words) == 3 and reset_trial is None:
                reset_trial = int(words[2])
            elif words[0] == "calibration" and len(words) == 4:
                if int(words[1]) != len(calibrations):
                    raise BenchError(f"calibration out of order: {line.strip()}")
                calibrations.append((float(words[2]), words[3]))
            elif words[0] == "conversion" and len(words) == 7:
                if int(words[1]) != len(conversions):
                    raise BenchError(f"conversion out of order: {line.strip()}")
                conversions.append(Conversion(float(words[2]), int(words[3]), int(words[4]), int(words[5]),
                                              words[6]))
            elif words[0] == "decisions" and len(words) == 4:
                bit, ones, zeros = (int(word) for word in words[1:])
                if not 0 <= bit <= 7 or bit in decisions or min(ones, zeros) < 0:
                    raise BenchError(f"garbled line: {line.strip()}")
                decisions[bit] = (ones, zeros)
            elif words[0] == "finished" and len(words) == 2 and commands is None:
                commands = int(words[1])
            else:
                raise BenchError(f"garbled line: {line.strip()}")
        except ValueError:
            raise BenchError(f"garbled line: {line.strip()}") from None
    if commands is None:
        raise BenchError("the bench did not finish")
    if reset_trial is None:
        raise BenchError("no trial read after reset")
    if sorted(decisions) != list(range(8)):
        raise BenchError(f"decision counts for {len(decisions)} of 8 bits")
    return Records(calibrations, conversions, decisions, commands, reset_trial)


def median(codes):
    if len(codes) % 2 == 0:
        raise BenchError(f"no median of {len(codes)} codes")
    return sorted(codes)[len(codes) // 2]


def group(steps, records):
    # each planned conversion with the rows of its repeats
    conversions = [item for item in steps if item.command == "convert"]
    planned = sum(item.comparator.repeats for item in conversions)
    if len(records.conversions) != planned:
        raise BenchError(f"{len(records.conversions)} conversions read, {planned} planned")
    groups = []
    index = 0
    for item in conversions:
        groups.append((item, records.conversions[index:index + item.comparator.repeats]))
        index += item.comparator.repeats
    return groups


@dataclass
class Verdict:
    checks: int
    failures: list
    stress_checks: int
    stress_misses: list


def judge(steps, records, vdd):
    calibrations = [item for item in steps if item.command == "calibrate"]
    commands = sum(item.comparator.repeats if item.command == "convert" else 1 for item in steps)
    if records.commands != commands:
        raise BenchError(f"the bench ran {records.commands} commands of {commands}")
    if len(records.calibrations) != len(calibrations):
        raise BenchError(f"{len(records.calibrations)} calibrations read, {len(calibrations)} planned")
    groups = group(steps, records)

    step = lsb(vdd)
    verdict = Verdict(0, [], 0, [])

    def count(item, failure):
        if item.comparator.stress:
            verdict.stress_checks += 1
            if failure:
                verdict.stress_misses.append(failure)
        else:
            verdict.checks += 1
            if failure:
                verdict.failures.append(failure)

    for item, (measured, status) in zip(calibrations, records.calibrations):
        failure = None
        if status != "ok" or abs(measured - item.expected) > item.tolerance:
            failure = (f"{item.comparator.name}: calibration {status}, offset {measured / step:+.3f} LSB "
                       f"against {item.expected / step:+.3f} within {item.tolerance / step:.3f}")
        count(item, failure)

    for item, rows in groups:
        failure = None
        statuses = [row.status for row in rows if row.status != "ok"]
        if statuses:
            failure = f"{item.comparator.name}: {item.label}: conversion {', '.join(statuses)}"
        else:
            codes = [row.result for row in rows]
            flags = [row.clipped for row in rows]
            rests = [row.rest for row in rows]
            code = median(codes)
            wrong_flag = any(flag != int(result in (0, 255)) for result, flag in zip(codes, flags))
            wrong_rest = any(rest != REST_CODE for rest in rests)
            if abs(code - item.expected) > item.tolerance or wrong_flag or wrong_rest:
                failure = (f"{item.comparator.name}: {item.label}: pad {rows[0].pad:.6f} V gives "
                           f"{' '.join(map(str, codes))} clipped {' '.join(map(str, flags))}, trial rests at "
                           f"{' '.join(map(str, rests))}, expected {item.expected:.0f} within "
                           f"{item.tolerance:.0f} and a rest at {REST_CODE}")
        count(item, failure)

    # the rest after reset, and after searches that end at either end of the range, where the
    # first trial of the next search would otherwise step by 128 codes
    verdict.checks += 1
    if records.reset_trial != REST_CODE:
        verdict.failures.append(f"trial rests at {records.reset_trial} after reset, not {REST_CODE}")
    for end in (0, 255):
        verdict.checks += 1
        rests = [row.rest for item, rows in groups if not item.comparator.stress
                 for row in rows if row.status == "ok" and row.result == end]
        if not rests:
            verdict.failures.append(f"no conversion ended at {end}, so the rest after it went unchecked")
        elif any(rest != REST_CODE for rest in rests):
            wrong = sorted({rest for rest in rests if rest != REST_CODE})
            verdict.failures.append(f"trial rests at {' '.join(map(str, wrong))} after a conversion that "
                                    f"ended at {end}, not {REST_CODE}")

    # every bit decided both ways over the whole run
    for bit in range(7, -1, -1):
        for value, number in zip((1, 0), records.decisions[bit]):
            verdict.checks += 1
            if number == 0:
                verdict.failures.append(f"bit {bit} was never decided {value}")
    return verdict


def worst_errors(steps, records):
    # largest |median code - expected| of each comparator's conversions that finished
    worst = {}
    for item, rows in group(steps, records):
        if all(row.status == "ok" for row in rows):
            error = abs(median([row.result for row in rows]) - item.expected)
            worst[item.comparator.name] = max(worst.get(item.comparator.name, 0), error)
    return worst


def planned_checks(steps, stress=False):
    judged = [item for item in steps if item.command in ("calibrate", "convert")]
    number = sum(1 for item in judged if item.comparator.stress == stress)
    # non-stress: 16 decision checks, the rest after reset and the rests after both ends
    return number if stress else number + 16 + 3


def build(workdir):
    return icarus.build(SOURCES, "tb_logic", workdir / "tb_logic.vvp", WALL_LIMIT, BenchError)


def simulate(binary, workdir, levels, steps, vdd):
    levels_path = workdir / "levels.txt"
    plan_path = workdir / "plan.txt"
    levels_path.write_text("".join(f"{level:.12e}\n" for level in levels))
    write_plan(plan_path, steps, vdd)
    return icarus.simulate(binary, workdir, [f"+levels={levels_path}", f"+plan={plan_path}"], WALL_LIMIT, BenchError)


def run(workdir, levels, vdd):
    workdir.mkdir(parents=True, exist_ok=True)
    steps = plan(levels, vdd)
    records = parse(simulate(build(workdir), workdir, levels, steps, vdd))
    verdict = judge(steps, records, vdd)
    for stress in (False, True):
        made = verdict.stress_checks if stress else verdict.checks
        if made != planned_checks(steps, stress):
            raise BenchError(f"{made} checks made, {planned_checks(steps, stress)} planned")
    return verdict, worst_errors(steps, records)


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="test_sar against the model's DAC levels and a comparator model. Under signoff the "
                    "parameters come from the extracted ladder at the corner given; outside it, --out, "
                    "--parameters and --vdd (or SIGNOFF_VDD) are needed, and the exit status is 1 when a "
                    "check fails.")
    parser.add_argument("--out", type=pathlib.Path, help="run outside signoff in this folder")
    parser.add_argument("--parameters", type=pathlib.Path, help="model parameters written by a signoff run")
    parser.add_argument("--vdd", type=float, help="the supply of that run")
    options = parser.parse_args(arguments)
    try:
        if bool(options.out) != bool(options.parameters):
            raise BenchError("--out and --parameters go together")
        if options.out:
            workdir = options.out.resolve()
        else:
            workdir = pathlib.Path(model.need("SIGNOFF_DIR")).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        levels, vdd = dac_levels(workdir, options.parameters, options.vdd)
        verdict, worst = run(workdir, levels, vdd)
    except (BenchError, MeasurementError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for failure in verdict.failures:
        print(f"FAIL {failure}", file=sys.stderr)
    for miss in verdict.stress_misses:
        print(f"STRESS {miss}", file=sys.stderr)
    for name, error in worst.items():
        print(f"{name}: worst code error {error:.0f}", file=sys.stderr)
    print(f"failures = {len(verdict.failures)}")
    print(f"checks = {verdict.checks}")
    print(f"stress_misses = {len(verdict.stress_misses)}")
    print(f"stress_checks = {verdict.stress_checks}")
    return 1 if options.out and verdict.failures else 0


if __name__ == "__main__":
    sys.exit(main())
