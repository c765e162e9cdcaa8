import math
import os
import subprocess
import sys

import numpy as np
import pytest

import datasheet_runs
import synthetic
from mazethresh.records import MeasurementError
from scripts import datasheet_plots as plots

ROOT = plots.ROOT
EVEN = {corner: 1.0 for corner in plots.CORNERS}


def answer(tau):
    return synthetic.exponential_answer(tau)


def config():
    return plots.load_config(datasheet_runs.CONFIG)


def test_matplotlib_not_loaded_on_import():
    assert "matplotlib" not in sys.modules


# picking a worst

@pytest.mark.parametrize("figures, expected", [
    ({"tt": 0.2, "slow": 0.7}, "slow"),
    ({"tt": 0.7, "slow": 0.2}, "tt"),
    ({"fast": -0.1, "tt": -0.3}, "fast"),
    ({"tt": 0.5, "slow": 0.5}, "tt"),
])
def test_worst_picks_largest(figures, expected):
    assert plots.worst(figures) == expected


@pytest.mark.parametrize("figures", [{}, {"tt": 0.1, "slow": math.nan}, {"tt": math.inf}])
def test_worst_refuses(figures):
    with pytest.raises(MeasurementError):
        plots.worst(figures)


@pytest.mark.parametrize("levels, expected", [
    ((0.1, 0.3, 0.0), 0.3),
    ((0.0, 0.3, 0.1), 0.3),
    ((0.5, 0.3, 0.35), 0.2),
    ((0.35, 0.3, 0.5), 0.2),
    ((-0.2, 0.1, 0.15), 0.3),
])
def test_drift_from_mid_window(levels, expected):
    assert plots.drift(levels) == pytest.approx(expected, abs=1e-12)


# configuration

def test_case_config_known_answers():
    loaded = config()
    assert plots.corner_supplies(loaded) == datasheet_runs.SUPPLIES
    assert plots.settling_steps(loaded)[:2] == [(31, 32, pytest.approx(20e-9)), (32, 31, pytest.approx(40e-9))]
    assert len(plots.settling_steps(loaded)) == 20
    assert plots.settling_steps(loaded) == plots.settling.parse_steps(synthetic.step_list(datasheet_runs.STEPS))


def test_project_config_corners():
    supplies = plots.corner_supplies(plots.load_config(ROOT / plots.CONFIG))
    assert {corner: supplies[corner] for corner in plots.CORNERS} == datasheet_runs.SUPPLIES


def test_project_config_steps_hold_every_carry():
    steps = plots.settling_steps(plots.load_config(ROOT / plots.CONFIG))
    assert {(before, after) for before, after, _ in steps} >= set(plots.settling.DIRECTIONS)


def test_bad_configs_fail(tmp_path):
    with pytest.raises(MeasurementError):
        plots.load_config(tmp_path / "absent.toml")
    (tmp_path / "garbled.toml").write_text("[[corner]\nname = tt\n")
    with pytest.raises(MeasurementError):
        plots.load_config(tmp_path / "garbled.toml")
    (tmp_path / "novdd.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(MeasurementError):
        plots.corner_supplies(plots.load_config(tmp_path / "novdd.toml"))
    (tmp_path / "nosteps.toml").write_text('[[bench]]\nname = "settling"\npost = "python3 -m mazethresh.settling"\n')
    with pytest.raises(MeasurementError):
        plots.settling_steps(plots.load_config(tmp_path / "nosteps.toml"))
    (tmp_path / "nobench.toml").write_text('[[bench]]\nname = "linearity"\n')
    with pytest.raises(MeasurementError):
        plots.settling_steps(plots.load_config(tmp_path / "nobench.toml"))


def test_labels_name_the_make_runs():
    text = (ROOT / "doc" / "plots.mk").read_text().replace("\\\n", " ")
    lines = [" ".join(line.split()) for line in text.splitlines()]
    for command in plots.RUNS.values():
        assert any(command in line for line in lines), command


# transfer

@pytest.mark.parametrize("scales, expected", [
    ({"tt": 0.1, "slow": 0.3, "fast": 0.2, "slow_cold": 0.25}, "slow"),
    ({"tt": 0.1, "slow": 0.25, "fast": 0.2, "slow_cold": 0.3}, "slow_cold"),
    ({"tt": 0.4, "slow": 0.25, "fast": 0.2, "slow_cold": 0.3}, "tt"),
])
def test_worst_inl_corner(tmp_path, scales, expected):
    datasheet_runs.write_linearity(tmp_path, scales)
    transfers = plots.corner_transfers(tmp_path, plots.CORNERS)
    assert plots.worst_inl_corner(transfers) == expected
    levels, dnl, inl = transfers[expected]
    assert np.max(np.abs(inl)) == pytest.approx(scales[expected] * datasheet_runs.PLANTED_INL, abs=1e-6)
    assert np.max(np.abs(dnl)) == pytest.approx(scales[expected] * 0.6, abs=1e-6)
    assert levels[0] == pytest.approx(datasheet_runs.SUPPLIES[expected] / 3, abs=1e-9)


def test_worst_inl_not_dnl_and_by_magnitude(tmp_path):
    # slow has the larger DNL (0.25 LSB against 0.18), fast the larger INL, and of negative sign
    spike = np.zeros(256)
    spike[50] = 0.25
    profiles = {"tt": 0.1 * synthetic.planted_steps(), "slow": spike, "fast": -0.3 * synthetic.planted_steps(),
                "slow_cold": 0.2 * synthetic.planted_steps()}
    for corner, profile in profiles.items():
        levels = synthetic.transfer(profile, vdd=datasheet_runs.SUPPLIES[corner])
        path = datasheet_runs.folder(tmp_path, "linearity", "linearity", corner) / "linearity.dat"
        synthetic.write_transfer(path, levels)
    transfers = plots.corner_transfers(tmp_path, plots.CORNERS)
    assert np.max(np.abs(transfers["slow"][1])) == pytest.approx(0.25, abs=1e-6)
    assert np.max(np.abs(transfers["fast"][1])) == pytest.approx(0.18, abs=1e-6)
    assert plots.worst_inl_corner(transfers) == "fast"


def test_missing_and_garbled_transfer_fail(tmp_path):
    datasheet_runs.write_linearity(tmp_path, {"tt": 0.1, "slow": 0.2, "fast": 0.3})
    with pytest.raises(MeasurementError):
        plots.corner_transfers(tmp_path, plots.CORNERS)
    path = tmp_path / "linearity" / "spec" / "linearity" / "fast" / "linearity.dat"
    lines = path.read_text().splitlines()
    lines[17] = lines[17].replace("e-01", "e-O1")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        plots.corner_transfers(tmp_path, ["fast"])


# slowest carry

def record_figures(runs, corner, steps):
    return plots.carry_record(runs, corner, steps, datasheet_runs.SUPPLIES[corner])[3]


@pytest.mark.parametrize("scales, expected", [
    ({"tt": 1.0, "slow": 1.5, "fast": 0.8, "slow_cold": 1.2}, "slow"),
    ({"tt": 1.0, "slow": 1.2, "fast": 0.8, "slow_cold": 1.5}, "slow_cold"),
])
def test_worst_settling_corner(tmp_path, scales, expected):
    datasheet_runs.write_settling(tmp_path, scales)
    steps = plots.settling_steps(config())
    figures = {corner: record_figures(tmp_path, corner, steps) for corner in plots.CORNERS}
    assert plots.worst_carry_corner(figures) == expected
    assert figures[expected]["settle_carry_peak_ns"] == pytest.approx(answer(0.9 * scales[expected]), abs=1e-3)


def test_worst_settling_either_direction(tmp_path):
    # tt is slowest falling, 224 to 223 (1.17 ns time constant), slow slowest rising, 31 to 32 (1.08 ns)
    last_slow = synthetic.carry_steps(synthetic.LAST_SLOW)
    datasheet_runs.write_settling(tmp_path, {"tt": 1.3}, steps=last_slow)
    datasheet_runs.write_settling(tmp_path, {"slow": 1.2, "fast": 1.0, "slow_cold": 0.5})
    steps = plots.settling_steps(config())
    figures = {corner: record_figures(tmp_path, corner, steps) for corner in plots.CORNERS}
    assert plots.worst_carry_corner(figures) == "tt"
    assert figures["tt"]["settle_carry_peak_ns"] == pytest.approx(answer(1.17), abs=1e-3)
    assert figures["slow"]["settle_carry_peak_ns"] == pytest.approx(answer(1.08), abs=1e-3)
    assert plots.slowest_carry(figures["tt"]) == (223, 224)
    assert plots.slowest_carry(figures["slow"]) == (31, 32)


def test_slowest_carry_known_answer(tmp_path):
    # slow holds the slowest carry step, 224 to 223 (1.08 ns), slow_cold the slowest major carry (1.035 ns)
    datasheet_runs.write_settling(tmp_path, {"tt": 1.0, "fast": 0.8})
    datasheet_runs.write_settling(tmp_path, {"slow": 1.2}, steps=synthetic.carry_steps(synthetic.LAST_SLOW))
    datasheet_runs.write_settling(tmp_path, {"slow_cold": 1.15}, steps=synthetic.carry_steps(synthetic.MAJOR_SLOW))
    steps = plots.settling_steps(config())
    records = {corner: plots.carry_record(tmp_path, corner, steps, datasheet_runs.SUPPLIES[corner])
               for corner in plots.CORNERS}
    assert plots.worst({corner: record[3]["settle_peak_ns"] for corner, record in records.items()}) == "slow_cold"

    corner = plots.worst_carry_corner({corner: record[3] for corner, record in records.items()})
    assert corner == "slow"
    time, output, clock, figures = records[corner]
    assert figures["settle_carry_peak_ns"] == pytest.approx(answer(1.08), abs=1e-3)
    carry = plots.slowest_carry(figures)
    assert carry == (223, 224)

    chosen = plots.carry_steps(time, output, clock, steps, 1.08, carry)
    assert set(chosen) == {(223, 224), (224, 223)}
    taus = {(223, 224): synthetic.LAST_SLOW[(223, 224)] * 1.2, (224, 223): 1.08}
    # the last step runs to the end of the record at 400 ns
    for (before, after), nominal, end in [((223, 224), 360, 380.15), ((224, 223), 380, 400)]:
        edge, stop, final, delay = chosen[(before, after)]
        assert edge == pytest.approx(nominal * 1e-9 + synthetic.CLOCK_LAG, abs=1e-12)
        assert stop == pytest.approx(end * 1e-9, abs=1e-12)
        assert final == pytest.approx(synthetic.level(after, 1.08), abs=1e-6)
        assert delay * 1e9 == pytest.approx(answer(taus[(before, after)]), abs=1e-3)

    panels, title = plots.carry_titles(chosen, carry, corner, 1.08, figures["settle_carry_peak_ns"])
    assert panels == [f"223 to 224: settled {answer(taus[(223, 224)]):.2f} ns after the clock edge",
                      f"224 to 223: settled {answer(1.08):.2f} ns after the clock edge"]
    assert "223/224 at slow (1.08 V)" in title and f"({answer(1.08):.2f} ns)" in title


@pytest.mark.parametrize("slower, faster", [((64, 63), (191, 192)), ((191, 192), (64, 63))])
def test_slowest_carry_either_order(tmp_path, slower, faster):
    taus = synthetic.spread_taus(slowest=slower, glitch=(224, 223))
    taus[faster] = 0.85
    datasheet_runs.write_settling(tmp_path, {"tt": 1.0}, steps=synthetic.carry_steps(taus))
    figures = record_figures(tmp_path, "tt", plots.settling_steps(config()))
    assert figures[f"settle_{faster[0]}_{faster[1]}_ns"] == pytest.approx(answer(0.85), abs=1e-3)
    assert plots.slowest_carry(figures) == (min(slower), max(slower))


def test_slowest_carry_refuses_missing_and_nan():
    figures = {f"settle_{before}_{after}_ns": 1.0 for before, after in plots.settling.DIRECTIONS}
    figures["settle_160_159_ns"] = 2.0
    assert plots.slowest_carry(figures) == (159, 160)
    del figures["settle_96_95_ns"]
    with pytest.raises(MeasurementError):
        plots.slowest_carry(figures)
    figures["settle_96_95_ns"] = math.nan
    with pytest.raises(MeasurementError):
        plots.slowest_carry(figures)


def repeated(carry, taus):
    """up and back twice from 20 ns, each step held 20 ns"""
    low, high = carry
    return [(low, high, 20, taus[0]), (high, low, 40, taus[1]), (low, high, 60, taus[2]), (high, low, 80, taus[3])]


@pytest.mark.parametrize("carry", [(127, 128), (223, 224)])
@pytest.mark.parametrize("taus, up, down", [
    ((0.6, 0.3, 0.4, 0.2), (20, 0.6), (40, 0.3)),
    ((0.2, 0.4, 0.3, 0.6), (60, 0.3), (80, 0.6)),
])
def test_carry_steps_pick_the_slower_instance(carry, taus, up, down):
    order = repeated(carry, taus)
    steps = plots.settling.parse_steps(synthetic.step_list(order))
    time, output, clock = synthetic.exponential_steps(order, end=100e-9 + synthetic.CLOCK_LAG)
    chosen = plots.carry_steps(time, output, clock, steps, synthetic.VDD, carry)
    for direction, (nominal, tau) in zip((carry, carry[::-1]), (up, down)):
        edge, stop, final, delay = chosen[direction]
        assert edge == pytest.approx(nominal * 1e-9 + synthetic.CLOCK_LAG, abs=1e-12)
        assert stop == pytest.approx(edge + 20e-9, abs=1e-12)
        assert final == pytest.approx(synthetic.level(direction[1]), abs=1e-6)
        assert delay * 1e9 == pytest.approx(answer(tau), abs=1e-3)


@pytest.mark.parametrize("order, carry", [
    ([(127, 128, 20, 0.6), (128, 129, 40, 0.3)], (127, 128)),
    ([(222, 223, 20, 0.6), (223, 224, 40, 0.3), (224, 225, 60, 0.3)], (223, 224)),
    ([(224, 223, 20, 0.6), (223, 222, 40, 0.3)], (223, 224)),
])
def test_carry_steps_need_both_directions(order, carry):
    steps = plots.settling.parse_steps(synthetic.step_list(order))
    time, output, clock = synthetic.exponential_steps(order)
    with pytest.raises(MeasurementError):
        plots.carry_steps(time, output, clock, steps, synthetic.VDD, carry)


def test_missing_and_garbled_settling_fail(tmp_path):
    steps = plots.settling_steps(config())
    with pytest.raises(MeasurementError):
        plots.carry_record(tmp_path, "tt", steps, 1.2)
    datasheet_runs.write_settling(tmp_path, {"tt": 1.0})
    path = tmp_path / "settling" / "spec" / "settling" / "tt" / "settle.dat"
    lines = path.read_text().splitlines()
    lines[300] = " ".join(lines[300].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        plots.carry_record(tmp_path, "tt", steps, 1.2)


def test_step_list_without_a_carry_fails(tmp_path):
    datasheet_runs.write_settling(tmp_path, {"tt": 1.0})
    steps = [step for step in plots.settling_steps(config()) if step[:2] != (160, 159)]
    with pytest.raises(MeasurementError):
        plots.carry_record(tmp_path, "tt", steps, 1.2)


# comparator offset

def test_offsets_known_answer(tmp_path):
    datasheet_runs.write_offsets(tmp_path, "cmp_offset", datasheet_runs.CORNER_OFFSETS)
    for corner, levels in datasheet_runs.CORNER_OFFSETS.items():
        assert plots.offsets(tmp_path, "cmp_offset", corner) == pytest.approx(list(levels), abs=1e-12)


@pytest.mark.parametrize("largest", [3, 14])
def test_largest_drift_sample(tmp_path, largest):
    datasheet_runs.write_offsets(tmp_path, "cmp_offset_mismatch", datasheet_runs.sample_offsets(largest))
    drifts = {sample: plots.drift(plots.offsets(tmp_path, "cmp_offset_mismatch", "tt", sample))
              for sample in range(1, 17)}
    assert plots.worst(drifts) == largest
    assert drifts[largest] == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("text", [
    "offset_low_lsb = 0.1\noffset_mid_lsb = 0.2\n",
    "offset_low_lsb = 0.1\noffset_mid_lsb = 0.2\noffset_high_lsb = 0.3x\n",
    "offset_low_lsb = 0.1\noffset_mid_lsb = nan\noffset_high_lsb = 0.3\n",
    "offset_low_lsb = 0.1\noffset_mid_lsb = 0.2\noffset_high_lsb = 0.3\noffset_mid_lsb = 0.25\n",
    "",
])
def test_garbled_offset_log_fails(tmp_path, text):
    datasheet_runs.folder(tmp_path, "cmp_offset", "cmp_offset", "tt")
    (tmp_path / "cmp_offset" / "spec" / "cmp_offset" / "tt" / "run.log").write_text(text)
    with pytest.raises(MeasurementError):
        plots.offsets(tmp_path, "cmp_offset", "tt")


def test_missing_offset_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        plots.offsets(tmp_path, "cmp_offset", "slow")
    datasheet_runs.folder(tmp_path, "cmp_offset", "cmp_offset", "slow")
    with pytest.raises(MeasurementError):
        plots.offsets(tmp_path, "cmp_offset", "slow")


# command line

def run_script(runs, out):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    command = [sys.executable, str(ROOT / "scripts" / "datasheet_plots.py"), "--runs", str(runs), "--out", str(out),
               "--config", str(datasheet_runs.CONFIG)]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def test_incomplete_runs_fail_before_drawing(tmp_path):
    runs = datasheet_runs.write_all(tmp_path / "runs", EVEN, EVEN, largest_drift=5)
    (runs / "cmp_offset_mismatch" / "spec" / "cmp_offset" / "tt_sample_9" / "run.log").unlink()
    result = run_script(runs, tmp_path / "out")
    assert result.returncode == 1
    assert "tt_sample_9" in result.stderr and "Traceback" not in result.stderr
    assert not (tmp_path / "out").exists()
