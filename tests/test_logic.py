import importlib.util
import os
import pathlib
import subprocess

import pytest

from mazethresh.levels import ideal_level
from mazethresh.records import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic")
reset = load("reset")

VDD = 1.2
LSB = VDD / 1020


def uneven_levels():
    # ideal levels with a bow, a heavy bit 4 and a different error on each unary leg
    legs = (0.0, 0.12, -0.08, 0.2, -0.15, 0.05, 0.1, -0.1)
    levels = []
    for code in range(256):
        x = code / 255
        error = 1.2 * x * (1 - x) + (0.15 if code & 16 else 0.0) + legs[code >> 5]
        levels.append(ideal_level(code, VDD) + error * LSB)
    return levels


# reset test output

RESET_TEXT = """unknown clipped at 6000 ps, held after power-up
reset samples 43 14083 130
reset searches 44 15
reset unknown_outputs 1
reset checked_bits 28
reset finished
"""


def test_reset_parse_known():
    unknown, checked, values, notes = reset.parse(RESET_TEXT)
    assert (unknown, checked) == (1, 28)
    assert values["searches"] == [44, 15]
    assert notes == ["unknown clipped at 6000 ps, held after power-up"]


@pytest.mark.parametrize("old, new", [
    ("reset finished\n", ""),
    ("reset checked_bits 28\n", ""),
    ("reset checked_bits 28", "reset checked_bits x"),
    ("reset checked_bits 28", "reset checked_bits 28 3"),
    ("reset checked_bits 28", "reset checked_bits -1"),
    ("reset checked_bits 28", "reset checked_bits 28\nreset checked_bits 28"),
    ("reset searches 44 15", "reset searches 44 0"),
    ("reset unknown_outputs 1", "reset unknown_outputs 2"),
    ("reset finished", "reset missed search 1\nreset finished"),
    ("reset finished", "reset bogus 3\nreset finished"),
])
def test_reset_parse_broken(old, new):
    with pytest.raises(reset.BenchError):
        reset.parse(RESET_TEXT.replace(old, new))


# logic bench output

LOGIC_TEXT = """reset trial 128
calibration 0 7.352941176e-05 ok
conversion 0 5.182352941e-01 100 0 128 ok
conversion 1 3.9e-01 -1 -1 128 timeout
decisions 7 4 1
decisions 6 1 4
decisions 5 1 4
decisions 4 4 1
decisions 3 4 1
decisions 2 2 3
decisions 1 3 2
decisions 0 4 0
finished 4
"""


def test_logic_parse_known():
    records = logic.parse(LOGIC_TEXT)
    assert records.calibrations == [(pytest.approx(7.352941176e-05), "ok")]
    assert records.conversions[0] == (pytest.approx(0.5182352941), 100, 0, 128, "ok")
    assert records.conversions[0].rest == 128 and records.conversions[1].status == "timeout"
    assert records.decisions[0] == (4, 0)
    assert records.commands == 4 and records.reset_trial == 128


@pytest.mark.parametrize("old, new", [
    ("finished 4\n", ""),
    ("decisions 3 4 1\n", ""),
    ("decisions 3 4 1", "decisions 3 4 1\ndecisions 3 4 1"),
    ("decisions 3 4 1", "decisions 9 4 1"),
    ("conversion 0 5.182352941e-01 100 0 128 ok", "conversion 0 5.182352941e-01 1x0 0 128 ok"),
    ("conversion 0 5.182352941e-01 100 0 128 ok", "conversion 0 5.182352941e-01 100 0 ok"),
    ("conversion 0 5.182352941e-01 100 0 128 ok", "conversion 0 5.182352941e-01 100 0 12x ok"),
    ("reset trial 128\n", ""),
    ("reset trial 128", "reset trial 128\nreset trial 128"),
    ("reset trial 128", "reset trial"),
    ("reset trial 128", "reset trial x"),
    ("conversion 1 ", "conversion 2 "),
    ("calibration 0 7.352941176e-05 ok", "calibration 0 nope ok"),
    ("finished 4", "finished"),
])
def test_logic_parse_broken(old, new):
    with pytest.raises(logic.BenchError):
        logic.parse(LOGIC_TEXT.replace(old, new))


# expected codes

def test_direct_known():
    levels = [0.4 + code * LSB for code in range(256)]
    assert logic.direct(levels, levels[0] - 1e-6) == -1
    assert logic.direct(levels, levels[0]) == 0
    assert logic.direct(levels, levels[100] - 1e-6) == 99
    assert logic.direct(levels, levels[100] + 0.5 * LSB) == 100
    assert logic.direct(levels, levels[255] + 3 * LSB) == 255


def test_offset_at_known():
    comparator = logic.Comparator("test", 2.0, 0.4, 0.0, 1)
    bottom, top = logic.window(VDD)
    assert logic.offset_at(comparator, (bottom + top) / 2, VDD) == pytest.approx(2.0 * LSB)
    assert logic.offset_at(comparator, top, VDD) == pytest.approx(2.2 * LSB)
    assert logic.offset_at(comparator, bottom, VDD) == pytest.approx(1.8 * LSB)
    falling = logic.Comparator("test", -2.0, -0.4, 0.0, 1)
    assert logic.offset_at(falling, top, VDD) == pytest.approx(-2.2 * LSB)


def test_plan_known():
    levels = [VDD / 3 + code * LSB for code in range(256)]
    steps = logic.plan(levels, VDD)
    conversions = [item for item in steps if item.command == "convert"]
    ideal = [item for item in conversions if item.comparator is logic.IDEAL]
    assert len(ideal) == 3 * 256 + 2
    assert [item.expected for item in ideal[:6]] == [0, 0, 0, 1, 1, 0]
    assert ideal[-1].expected == 255 and ideal[-2].expected == 0
    assert not any(item.corrected for item in ideal)

    # the uncorrected end cases sit on the side that each offset pushes out of reach
    for group in (logic.REALISTIC, logic.STRESS):
        ends = [(item.comparator.offset_lsb, item.expected) for item in conversions
                if not item.corrected and item.comparator in group]
        assert sorted(ends) == [(-3.8, 255), (-3.8, 255), (3.8, 0), (3.8, 0)]

    judged = len(ideal) + 1 + sum(1 for item in conversions if item.comparator in logic.REALISTIC) + 4
    stressed = sum(1 for item in conversions if item.comparator in logic.STRESS) + 4
    assert stressed == 4 * (3 * 256 + 3) + 4
    assert logic.planned_checks(steps) == judged + 16 + 3
    assert logic.planned_checks(steps, stress=True) == stressed

    calibrations = [item for item in steps if item.command == "calibrate"]
    assert calibrations[1].expected == pytest.approx(-3.8 * LSB, abs=0.01 * LSB)
    assert calibrations[2].expected == pytest.approx(3.8 * LSB, abs=0.01 * LSB)
    assert calibrations[5].comparator is logic.STRESS[0]


def test_comparator_sets():
    assert all(item.repeats == 3 and item.sigma_lsb == 0.24 and not item.stress for item in logic.REALISTIC)
    assert all(item.repeats == 1 and item.sigma_lsb == 0.32 and item.stress for item in logic.STRESS)
    seeds = [item.seed for item in (logic.IDEAL, *logic.REALISTIC, *logic.STRESS)]
    assert len(set(seeds)) == len(seeds)


def test_write_plan_repeats(tmp_path):
    once = logic.Comparator("once", 1.0, 0.0, 0.0, 1)
    thrice = logic.Comparator("thrice", 1.0, 0.0, 0.1, 2, repeats=3)
    steps = [logic.Step("comparator", thrice), logic.Step("convert", thrice, "a", 0.5, True, 100, 1),
             logic.Step("comparator", once), logic.Step("convert", once, "b", 0.6, False, 150, 1)]
    logic.write_plan(tmp_path / "plan.txt", steps, VDD)
    lines = (tmp_path / "plan.txt").read_text().splitlines()
    assert [line.split()[0] for line in lines] == ["comparator", "convert", "convert", "convert", "comparator",
                                                  "convert"]
    assert lines[1] == lines[3] and lines[1].endswith(" 1") and lines[5].endswith(" 0")
    assert float(lines[1].split()[1]) == pytest.approx(0.5)


def test_plan_rejects_bad_levels():
    levels = [VDD / 3 + code * LSB for code in range(256)]
    with pytest.raises(logic.BenchError):
        logic.plan(levels[:255], VDD)
    levels[40], levels[41] = levels[41], levels[40]
    with pytest.raises(logic.BenchError):
        logic.plan(levels, VDD)


# judging

def test_median_known():
    assert logic.median([128]) == 128
    assert logic.median([128, 127, 130]) == 128
    assert logic.median([130, 127, 128]) == 128
    assert logic.median([127, 130, 128]) == 128
    assert logic.median([5, 5, 9]) == 5 and logic.median([9, 5, 5]) == 5


@pytest.mark.parametrize("codes", [[], [1, 2], [1, 2, 3, 4]])
def test_median_rejects_even(codes):
    with pytest.raises(logic.BenchError):
        logic.median(codes)


def small_plan(repeats=1, stress=False):
    comparator = logic.Comparator("test", 0.0, 0.0, 0.0, 1, repeats=repeats, stress=stress)
    return [
        logic.Step("comparator", comparator),
        logic.Step("calibrate", comparator, "calibration", 0.55, False, 0.0, 0.1 * LSB),
        logic.Step("convert", comparator, "a", 0.5, False, 100, 0),
        logic.Step("convert", comparator, "b", 0.6, True, 150, 1),
        logic.Step("convert", comparator, "c", 0.4, False, 0, 0),
        logic.Step("convert", comparator, "d", 0.7, False, 255, 0),
    ]


def conversion(row):
    # (pad, result, clipped, status) rests at 128; (pad, result, clipped, rest, status) as given
    if len(row) == 4:
        return logic.Conversion(row[0], row[1], row[2], logic.REST_CODE, row[3])
    return logic.Conversion(*row)


def records(results, calibration=0.0, decisions=None, commands=6, reset_trial=128):
    decisions = decisions or {bit: (3, 2) for bit in range(8)}
    return logic.Records([(calibration, "ok")], [conversion(row) for row in results], decisions, commands,
                         reset_trial)


GOOD = [(0.5, 100, 0, "ok"), (0.6, 151, 0, "ok"), (0.4, 0, 1, "ok"), (0.7, 255, 1, "ok")]


def verdict(plan, rows, **options):
    result = logic.judge(plan, rows, VDD, **options)
    return result.checks, result.failures, result.stress_checks, result.stress_misses


def test_judge_passes():
    assert verdict(small_plan(), records(GOOD)) == (4 + 1 + 16 + 3, [], 0, [])


@pytest.mark.parametrize("index, row", [
    (0, (0.5, 101, 0, "ok")),
    (1, (0.6, 148, 0, "ok")),
    (1, (0.6, 152, 0, "ok")),
    (2, (0.4, 0, 0, "ok")),
    (0, (0.5, 100, 1, "ok")),
    (0, (0.5, -1, -1, "timeout")),
    (1, (0.6, 151, 0, 151, "ok")),
    (1, (0.6, 151, 0, -1, "ok")),
])
def test_judge_fails_one(index, row):
    results = list(GOOD)
    results[index] = row
    checks, failures, _, _ = verdict(small_plan(), records(results))
    assert checks == 24 and len(failures) == 1


@pytest.mark.parametrize("index, end", [(2, 0), (3, 255)])
def test_judge_rest_after_an_end(index, end):
    # a search that ends at 0 or 255 and leaves its result on the DAC fails its level and the end check
    results = list(GOOD)
    results[index] = results[index][:3] + (end, "ok")
    checks, failures, _, _ = verdict(small_plan(), records(results))
    assert checks == 24 and len(failures) == 2
    assert f"rests at {end}" in failures[0] and f"after a conversion that ended at {end}" in failures[1]


@pytest.mark.parametrize("index, row, end", [
    (2, (0.4, 1, 0, "ok"), 0),
    (3, (0.7, 254, 0, "ok"), 255),
    (3, (0.7, 255, 1, 128, "timeout"), 255),
])
def test_judge_end_never_reached(index, row, end):
    results = list(GOOD)
    results[index] = row
    checks, failures, _, _ = verdict(small_plan(), records(results))
    assert checks == 24 and len(failures) == 2
    assert failures[1] == f"no conversion ended at {end}, so the rest after it went unchecked"


def test_judge_rest_after_reset():
    checks, failures, _, _ = verdict(small_plan(), records(GOOD, reset_trial=0))
    assert checks == 24 and failures == ["trial rests at 0 after reset, not 128"]
    checks, failures, _, _ = verdict(small_plan(), records(GOOD, reset_trial=-1))
    assert failures == ["trial rests at -1 after reset, not 128"]


def test_judge_stress_set_apart():
    # the stress set's checks and misses stay out of checks and failures
    results = list(GOOD)
    results[1] = (0.6, 153, 0, "ok")
    checks, failures, stress_checks, misses = verdict(small_plan(stress=True), records(results))
    ends = ["no conversion ended at 0, so the rest after it went unchecked",
            "no conversion ended at 255, so the rest after it went unchecked"]
    assert (checks, failures, stress_checks) == (16 + 3, ends, 5)
    assert len(misses) == 1 and "b:" in misses[0] and "153" in misses[0]
    checks, failures, stress_checks, misses = verdict(small_plan(stress=True), records(GOOD, calibration=LSB))
    assert (checks, failures, stress_checks) == (16 + 3, ends, 5)
    assert len(misses) == 1 and "calibration" in misses[0]
    results = list(GOOD)
    results[2] = (0.4, 0, 1, 0, "ok")
    checks, failures, stress_checks, misses = verdict(small_plan(stress=True), records(results))
    assert (failures, stress_checks) == (ends, 5) and len(misses) == 1 and "rests at 0" in misses[0]


def thrice(rows):
    return [row for row in rows for _ in range(3)]


def test_judge_median_of_three():
    plan = small_plan(repeats=3)
    results = thrice(GOOD)
    results[3:6] = [(0.6, 153, 0, "ok"), (0.6, 150, 0, "ok"), (0.6, 151, 0, "ok")]
    assert verdict(plan, records(results, commands=14)) == (24, [], 0, [])
    results[3:6] = [(0.6, 151, 0, "ok"), (0.6, 153, 0, "ok"), (0.6, 152, 0, "ok")]
    checks, failures, _, _ = verdict(plan, records(results, commands=14))
    assert checks == 24 and len(failures) == 1 and "151 153 152" in failures[0]
    results[3:6] = [(0.6, 152, 0, "ok"), (0.6, 153, 0, "ok"), (0.6, 151, 0, "ok")]
    assert len(verdict(plan, records(results, commands=14))[1]) == 1


@pytest.mark.parametrize("index, row", [
    (1, (0.5, 100, 1, "ok")),
    (7, (0.4, 0, 0, "ok")),
    (5, (0.6, -1, -1, "timeout")),
    (4, (0.6, 151, 0, 151, "ok")),
])
def test_judge_median_needs_every_repeat(index, row):
    # a wrong flag, a wrong rest or a hung search in any repeat fails the level, whatever the median
    results = thrice(GOOD)
    results[index] = row
    checks, failures, _, _ = verdict(small_plan(repeats=3), records(results, commands=14))
    assert checks == 24 and len(failures) == 1


def test_judge_calibration_and_decisions():
    _, failures, _, _ = verdict(small_plan(), records(GOOD, calibration=0.2 * LSB))
    assert len(failures) == 1 and "calibration" in failures[0]
    decisions = {bit: (3, 2) for bit in range(8)}
    decisions[5] = (0, 5)
    _, failures, _, _ = verdict(small_plan(), records(GOOD, decisions=decisions))
    assert failures == ["bit 5 was never decided 1"]


def test_judge_counts_must_match():
    with pytest.raises(logic.BenchError):
        logic.judge(small_plan(), records(GOOD[:2]), VDD)
    with pytest.raises(logic.BenchError):
        logic.judge(small_plan(), records(GOOD, commands=5), VDD)
    with pytest.raises(logic.BenchError):
        logic.judge(small_plan(repeats=3), records(thrice(GOOD)[:11], commands=14), VDD)
    with pytest.raises(logic.BenchError):
        logic.judge(small_plan(repeats=3), records(thrice(GOOD), commands=6), VDD)


def test_worst_errors_both_orders():
    plan = small_plan()
    first = [(0.5, 100, 0, "ok"), (0.6, 152, 0, "ok"), (0.4, 1, 0, "ok"), (0.7, 255, 1, "ok")]
    second = [(0.5, 102, 0, "ok"), (0.6, 151, 0, "ok"), (0.4, 1, 0, "ok"), (0.7, 255, 1, "ok")]
    assert logic.worst_errors(plan, records(first)) == {"test": 2}
    assert logic.worst_errors(plan, records(second)) == {"test": 2}
    assert logic.worst_errors(plan, records(GOOD)) == {"test": 1}
    with pytest.raises(logic.BenchError):
        logic.worst_errors(plan, records(GOOD[:1]))


def test_worst_errors_take_the_median():
    results = thrice(GOOD)
    results[0:3] = [(0.5, 104, 0, "ok"), (0.5, 100, 0, "ok"), (0.5, 101, 0, "ok")]
    assert logic.worst_errors(small_plan(repeats=3), records(results, commands=14)) == {"test": 1}


# DAC levels from the compiled model

def test_dac_levels_known(tmp_path):
    levels, vdd = logic.dac_levels(tmp_path, CASES / "uneven_parameters.txt", VDD)
    span = VDD * (0.584313725 - 0.333333333)
    assert vdd == VDD and len(levels) == 256
    assert levels[0] == pytest.approx(VDD / 3, abs=2e-6)
    assert levels[255] == pytest.approx(VDD / 3 + span * (255 + 0.256) / 256, abs=2e-6)
    assert levels[96] - levels[95] == pytest.approx(span * (0.126 - 31 / 256), abs=2e-6)
    assert levels[64] - levels[63] == pytest.approx(span / 256, abs=2e-6)
    assert levels[100] > levels[99]


def test_dac_levels_from_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.6")
    levels, vdd = logic.dac_levels(tmp_path, CASES / "uneven_parameters.txt")
    assert vdd == 0.6 and levels[0] == pytest.approx(0.2, abs=2e-6)


@pytest.mark.parametrize("old, new", [
    ("wu3 0.126\n", ""),
    ("wu3 0.126", "wu3 0.12 6"),
    ("rout 500", "rout five"),
])
def test_dac_levels_broken_parameters(tmp_path, old, new):
    text = (CASES / "uneven_parameters.txt").read_text()
    assert old in text
    path = tmp_path / "parameters.txt"
    path.write_text(text.replace(old, new))
    with pytest.raises(MeasurementError):
        logic.dac_levels(tmp_path, path, VDD)


def test_dac_levels_missing(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError):
        logic.dac_levels(tmp_path, tmp_path / "none.txt", VDD)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasurementError):
        logic.dac_levels(tmp_path, CASES / "uneven_parameters.txt")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasurementError):
        logic.dac_levels(tmp_path, None, VDD)


def test_main_needs_parameters(tmp_path, capsys):
    assert logic.main(["--out", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "--parameters" in capsys.readouterr().err


# the Icarus bench on a short plan

def test_bench_short_plan(tmp_path):
    levels = uneven_levels()
    comparator = logic.Comparator("ideal", 0.0, 0.0, 0.0, 1)
    steps = [logic.Step("comparator", comparator)]
    for code in (0, 37, 128, 200, 255):
        steps.append(logic.Step("convert", comparator, "", levels[code] + 0.02 * LSB, False, code, 0))
        steps.append(logic.Step("convert", comparator, "", levels[code] - 0.02 * LSB, False, max(code - 1, 0), 0))
    binary = logic.build(tmp_path)
    result = logic.parse(logic.simulate(binary, tmp_path, levels, steps, VDD))
    assert [row.result for row in result.conversions] == [0, 0, 37, 36, 128, 127, 200, 199, 255, 254]
    assert [row.clipped for row in result.conversions] == [1, 1, 0, 0, 0, 0, 0, 0, 1, 0]
    assert [row.rest for row in result.conversions] == [128] * 10 and result.reset_trial == 128
    assert verdict(steps, result) == (10 + 16 + 3, [], 0, [])


def test_bench_catches_a_trial_left_at_the_result(tmp_path, monkeypatch):
    # a copy of test_sar with a deliberate bug: the trial rests where the search ended
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    (copy / "rtl" / "test_sar.sv").write_text((ROOT / "rtl" / "test_sar.sv").read_text())
    environment = dict(os.environ, GIT_CEILING_DIRECTORIES=str(tmp_path))
    subprocess.run(["git", "apply", str(CASES / "test_sar_rests_at_result.patch")], cwd=copy, check=True,
                   env=environment, capture_output=True)
    monkeypatch.setattr(logic, "SOURCES", [copy / "rtl" / "test_sar.sv", ROOT / "rtl" / "tb_logic.sv"])

    levels = uneven_levels()
    comparator = logic.Comparator("ideal", 0.0, 0.0, 0.0, 1)
    steps = [logic.Step("comparator", comparator)]
    for code in (0, 37, 255, 127):
        middle = (levels[code] + levels[code + 1]) / 2 if code < 255 else levels[code] + 0.5 * LSB
        steps.append(logic.Step("convert", comparator, "", middle, False, code, 0))
    result = logic.parse(logic.simulate(logic.build(tmp_path), tmp_path, levels, steps, VDD))
    assert [row.result for row in result.conversions] == [0, 37, 255, 127]
    assert [row.rest for row in result.conversions] == [0, 37, 255, 127] and result.reset_trial == 0
    checks, failures, _, _ = verdict(steps, result)
    assert checks == 4 + 16 + 3 and len(failures) == 4 + 1 + 2


@pytest.mark.parametrize("text", ["comparator 0 0.55 0 0\n", "convert 0.5\n", "bogus 0.5 1\n"])
def test_bench_garbled_plan(tmp_path, monkeypatch, text):
    binary = logic.build(tmp_path)
    monkeypatch.setattr(logic, "write_plan", lambda path, steps, vdd: path.write_text(text))
    with pytest.raises(logic.BenchError):
        logic.simulate(binary, tmp_path, uneven_levels(), [], VDD)


def test_bench_short_levels(tmp_path):
    binary = logic.build(tmp_path)
    comparator = logic.Comparator("ideal", 0.0, 0.0, 0.0, 1)
    with pytest.raises(logic.BenchError):
        logic.simulate(binary, tmp_path, uneven_levels()[:200], [logic.Step("comparator", comparator)], VDD)


def test_write_plan_rejects_unknown_command(tmp_path):
    comparator = logic.Comparator("ideal", 0.0, 0.0, 0.0, 1)
    with pytest.raises(logic.BenchError):
        logic.write_plan(tmp_path / "plan.txt", [logic.Step("bogus", comparator)], VDD)


def test_reset_bench_runs(tmp_path, capsys):
    assert reset.main(["--out", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["unknown_outputs = 0", "checked_bits = 28"]


@pytest.mark.parametrize("offset, drift", [(5.0, 0.0), (-5.0, 0.0), (0.0, 8.0), (0.0, -8.0)])
def test_bench_comparator_offset_and_drift(tmp_path, offset, drift):
    # uncorrected, the search finds the level less the comparator's offset at that common mode
    levels = [VDD / 3 + code * LSB for code in range(256)]
    comparator = logic.Comparator("test", offset, drift, 0.0, 1)
    steps = [logic.Step("comparator", comparator)]
    expected = []
    for code in (20, 128, 230):
        level = levels[code] + 0.5 * LSB
        steps.append(logic.Step("convert", comparator, "", level, False, 0, 0))
        expected.append(logic.direct(levels, level - logic.offset_at(comparator, level, VDD)))
    binary = logic.build(tmp_path)
    result = logic.parse(logic.simulate(binary, tmp_path, levels, steps, VDD))
    codes = [row[1] for row in result.conversions]
    assert all(abs(code - want) <= 1 for code, want in zip(codes, expected))
    assert codes[1] == 128 - round(offset)
