import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from PIL import Image

import datasheet_runs
import pair_synthetic
from mazethresh.records import MeasurementError
from scripts import pair_plot as plot

ROOT = plot.ROOT
SAMPLES = range(1, 17)


def write_pair(runs, name, corner, errors_p=None, errors_n=None, vdd=1.2):
    path = datasheet_runs.folder(runs, name, "pair_static", corner) / "pair_static.dat"
    table = pair_synthetic.static_table(pair_synthetic.channel(errors_p, vdd), pair_synthetic.channel(errors_n, vdd))
    pair_synthetic.write_static(path, table)
    return path


def write_corners(runs, heights):
    """heights: corner to a band on channel p over codes 101 to 200, which sets its DNL and INL peaks"""
    for corner, height in heights.items():
        write_pair(runs, "pair_static", corner, pair_synthetic.band(101, 200, height),
                   vdd=datasheet_runs.SUPPLIES[corner])


def write_samples(runs, largest, samples=SAMPLES):
    """a band on channel n over codes 51 to 150: 0.01 LSB a sample number, 0.35 LSB in sample largest"""
    for sample in samples:
        height = 0.35 if sample == largest else 0.01 * sample
        write_pair(runs, "pair_static_mismatch", f"tt_sample_{sample}", errors_n=pair_synthetic.band(51, 150, height))


def between(low, high):
    return (plot.THRESHOLDS >= low) & (plot.THRESHOLDS <= high)


# picking a worst

@pytest.mark.parametrize("heights, expected", [
    ({"tt": 0.1, "slow": 0.3, "fast": 0.2, "slow_cold": 0.25}, "slow"),
    ({"tt": 0.1, "slow": 0.25, "fast": 0.2, "slow_cold": 0.3}, "slow_cold"),
    ({"tt": -0.4, "slow": 0.25, "fast": 0.2, "slow_cold": 0.3}, "tt"),
])
def test_worst_corner(tmp_path, heights, expected):
    write_corners(tmp_path, heights)
    corners = plot.corner_errors(tmp_path, plot.CORNERS)
    assert plot.worst_inl(corners) == expected
    assert plot.peaks(corners[expected]) == pytest.approx((abs(heights[expected]),) * 2, abs=1e-5)


@pytest.mark.parametrize("largest", [3, 14])
def test_worst_sample(tmp_path, largest):
    write_samples(tmp_path, largest)
    samples = plot.sample_errors(tmp_path, 16)
    assert list(samples) == list(SAMPLES)
    assert plot.worst_inl(samples) == largest
    assert plot.peaks(samples[largest]) == pytest.approx((0.35, 0.35), abs=1e-5)


# drawn curves

def test_band_on_p_known_answer(tmp_path):
    # codes 101 to 200 of p are used for t from -53 to 146, and the endpoints stay on the line
    write_corners(tmp_path, {"tt": 0.3})
    dnl, inl = plot.corner_errors(tmp_path, ["tt"])["tt"]
    assert len(dnl) == 510 and len(inl) == 511
    assert inl[between(-53, 146)] == pytest.approx(0.3, abs=1e-5)
    assert inl[~between(-53, 146)] == pytest.approx(0, abs=1e-5)
    steps = plot.THRESHOLDS[1:]
    assert dnl[steps == -53] == pytest.approx(0.3, abs=1e-5)
    assert dnl[steps == 147] == pytest.approx(-0.3, abs=1e-5)
    assert dnl[(steps != -53) & (steps != 147)] == pytest.approx(0, abs=1e-5)
    assert plot.peak_text((dnl, inl)) == "DNL 0.300, INL 0.300 LSB"


def test_band_on_n_known_answer(tmp_path):
    # codes 51 to 150 of n are used for t from -46 to 153
    write_samples(tmp_path, 5, samples=[5])
    dnl, inl = plot.differential_errors(plot.run_folder(tmp_path, "pair_static_mismatch", "pair_static", "tt", 5))
    assert inl[between(-46, 153)] == pytest.approx(-0.35, abs=1e-5)
    assert inl[~between(-46, 153)] == pytest.approx(0, abs=1e-5)
    steps = plot.THRESHOLDS[1:]
    assert dnl[steps == -46] == pytest.approx(-0.35, abs=1e-5)
    assert dnl[steps == 154] == pytest.approx(0.35, abs=1e-5)
    assert dnl[(steps != -46) & (steps != 154)] == pytest.approx(0, abs=1e-5)


# missing and garbled runs

def test_missing_corner_fails(tmp_path):
    write_corners(tmp_path, {"tt": 0.1, "slow": 0.2, "fast": 0.3})
    with pytest.raises(MeasurementError, match="slow_cold"):
        plot.corner_errors(tmp_path, plot.CORNERS)


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, 3, samples=[sample for sample in SAMPLES if sample != 9])
    with pytest.raises(MeasurementError, match="tt_sample_9"):
        plot.sample_errors(tmp_path, 16)
    datasheet_runs.folder(tmp_path, "pair_static_mismatch", "pair_static", "tt_sample_9")
    with pytest.raises(MeasurementError, match="pair_static.dat"):
        plot.sample_errors(tmp_path, 16)


@pytest.mark.parametrize("garble", ["letter", "short row", "lost row", "nan", "empty"])
def test_garbled_record_fails(tmp_path, garble):
    path = write_pair(tmp_path, "pair_static", "fast")
    original = path.read_text()
    lines = original.splitlines()
    if garble == "letter":
        lines[200] = lines[200].replace("e-01", "e-O1")
    elif garble == "short row":
        lines[200] = " ".join(lines[200].split()[:2])
    elif garble == "lost row":
        del lines[200]
    elif garble == "nan":
        fields = lines[200].split()
        lines[200] = " ".join(fields[:2] + ["nan"])
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    assert path.read_text() != original
    with pytest.raises(MeasurementError):
        plot.corner_errors(tmp_path, ["fast"])


# command line

def test_matplotlib_not_loaded_on_import():
    probe = ("import sys; from scripts import pair_plot; "
             "print([name for name in sys.modules if name.startswith('matplotlib')])")
    result = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "[]"


def test_labels_name_the_make_runs():
    text = (ROOT / "doc" / "plots.mk").read_text().replace("\\\n", " ")
    lines = [" ".join(line.split()) for line in text.splitlines()]
    for command in plot.RUNS.values():
        assert any(command in line for line in lines), command


def run_script(runs, out):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    command = [sys.executable, str(ROOT / "scripts" / "pair_plot.py"), "--runs", str(runs), "--out", str(out)]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def test_draws_and_names_the_worst(tmp_path):
    runs = tmp_path / "runs"
    write_corners(runs, {"tt": 0.1, "slow": 0.3, "fast": 0.2, "slow_cold": 0.25})
    write_samples(runs, 14)
    result = run_script(runs, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "pair: largest INL at slow, DNL 0.300, INL 0.300 LSB; "
        "among the tt mismatch samples at sample 14, DNL 0.350, INL 0.350 LSB"]
    picture = tmp_path / "out" / plot.PICTURE
    assert picture.stat().st_size < 100_000
    with Image.open(picture) as image:
        assert image.size == (800, 500)


def test_incomplete_runs_fail_before_drawing(tmp_path):
    runs = tmp_path / "runs"
    write_corners(runs, {"tt": 0.1, "slow": 0.3, "fast": 0.2, "slow_cold": 0.25})
    write_samples(runs, 14)
    shutil.rmtree(runs / "pair_static_mismatch" / "spec" / "pair_static" / "tt_sample_16")
    result = run_script(runs, tmp_path / "out")
    assert result.returncode == 1
    assert "tt_sample_16" in result.stderr and "Traceback" not in result.stderr
    assert not (tmp_path / "out").exists()
