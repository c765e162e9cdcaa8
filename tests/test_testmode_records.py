import sys

import pytest

from datasheet_runs import write_offsets
from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import testmode_records  # noqa: E402

from mazethresh.records import MeasurementError  # noqa: E402


def test_profile_known_answer():
    assert testmode_records.profile((0.1, 0.5, -0.2)) == pytest.approx((0.5, -0.3))
    assert testmode_records.profile((-0.2, 0.5, 0.1)) == pytest.approx((0.5, 0.3))


def write_runs(runs, samples):
    write_offsets(runs, "cmp_offset", {"tt": (0.0, 0.1, 0.2), "slow": (1.0, 1.5, 1.0)})
    write_offsets(runs, "cmp_offset_mismatch", {f"tt_sample_{n}": levels for n, levels in samples.items()})


def test_samples_add_their_departure_from_tt(tmp_path):
    samples = {n: (0.0, 0.1, 0.2) for n in range(1, 17)}
    samples[3] = (1.0, 2.1, 0.6)
    write_runs(tmp_path, samples)
    chosen = testmode_records.comparators(tmp_path, "slow", 2)
    assert len(chosen) == 17
    assert chosen[0].offset_lsb == pytest.approx(1.5) and chosen[0].drift_lsb == pytest.approx(0.0)
    # sample 3 sits 2.0 LSB above tt at mid-window and drifts -0.6 LSB against tt's +0.2
    assert chosen[3].offset_lsb == pytest.approx(3.5)
    assert chosen[3].drift_lsb == pytest.approx(-0.6)
    assert chosen[1].offset_lsb == pytest.approx(1.5)
    assert chosen[0].sigma_lsb == testmode_records.NOISE_LSB["slow"]
    assert len({comparator.seed for comparator in chosen}) == 17
    assert all(comparator.repeats == 3 for comparator in chosen)


def test_missing_sample_fails(tmp_path):
    samples = {n: (0.0, 0.1, 0.2) for n in range(1, 16)}
    write_runs(tmp_path, samples)
    with pytest.raises(MeasurementError):
        testmode_records.comparators(tmp_path, "slow", 2)
