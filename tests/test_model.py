import numpy as np
import pytest

from mazethresh import model
from mazethresh.levels import ideal_level
from mazethresh.records import MeasurementError

VDD = 1.2


def ideal_codes(vdd=VDD):
    return [ideal_level(code, vdd) for code in range(256)]


def ideal_legs(vdd=VDD):
    lsb = vdd / 1020
    return [ideal_level(0, vdd) + lsb * weight for weight in [1, 2, 4, 8, 16] + [32] * 7]


def test_leg_masks():
    assert model.leg_mask(0) == 0
    assert model.leg_mask(31) == 0b11111
    assert model.leg_mask(32) == 1 << 5
    assert model.leg_mask(128) == 0b1111 << 5
    assert model.leg_mask(255) == (1 << 12) - 1
    with pytest.raises(MeasurementError):
        model.leg_mask(256)


def test_fit_ideal_ladder():
    levels = ideal_codes()
    probed = levels[128] + 500 * model.PROBE_AMPS
    params = model.fit(VDD, levels, ideal_legs(), probed)
    assert params["vminus"] == pytest.approx(1 / 3, abs=1e-9)
    assert params["vplus"] == pytest.approx(1 / 3 + 64 / 255, abs=1e-9)
    assert params["wb0"] == pytest.approx(1 / 256, abs=1e-9)
    assert params["wb4"] == pytest.approx(16 / 256, abs=1e-9)
    assert params["wu7"] == pytest.approx(32 / 256, abs=1e-9)
    assert params["rout"] == pytest.approx(500, rel=1e-6)


def test_fit_signs():
    # a probe that lowers dac_out and a full scale below code 0 are both wrong
    levels = ideal_codes()
    with pytest.raises(MeasurementError):
        model.fit(VDD, levels, ideal_legs(), levels[128] - 1e-3)
    with pytest.raises(MeasurementError):
        model.fit(VDD, levels[::-1], ideal_legs(), levels[128] + 1e-3)
    with pytest.raises(MeasurementError):
        model.fit(VDD, levels[:255], ideal_legs(), levels[128] + 1e-3)


def test_inl_error_in_both_orders():
    # a bump of 0.3 LSB at code 100 in one transfer and 0.1 LSB at code 200 in the other
    lsb = (0.7 - 0.4) / 255
    first = np.array(ideal_codes())
    second = first.copy()
    first[100] += 0.3 * lsb
    second[200] -= 0.1 * lsb
    assert model.inl_error_peak(first, second) == pytest.approx(0.3, abs=1e-9)
    assert model.inl_error_peak(second, first) == pytest.approx(0.3, abs=1e-9)
    # a gain error alone is no INL
    assert model.inl_error_peak(first, 1.1 * first) == pytest.approx(0, abs=1e-9)


def test_read_sweep(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" 1.000000e+00  5.0e-01\n 0.000000e+00  4.0e-01\n 2.000000e+00  6.5e-01\n")
    assert model.read_sweep(path, 3) == pytest.approx([0.4, 0.5, 0.65])
    with pytest.raises(MeasurementError):
        model.read_sweep(path, 4)
    path.write_text(" 0 0.4\n 0 0.5\n 2 0.6\n")
    with pytest.raises(MeasurementError):
        model.read_sweep(path, 3)
    path.write_text(" 0 0.4\n 1 nan\n 2 0.6\n")
    with pytest.raises(MeasurementError):
        model.read_sweep(path, 3)
    path.write_text(" 0 0.4\n 1.5 0.5\n 2 0.6\n")
    with pytest.raises(MeasurementError):
        model.read_sweep(path, 3)
    with pytest.raises(MeasurementError):
        model.read_sweep(tmp_path / "missing.dat", 3)


def test_parameter_file(tmp_path):
    params = model.fit(VDD, ideal_codes(), ideal_legs(), ideal_codes()[128] + 5e-3)
    path = tmp_path / "model_parameters.txt"
    model.write_parameters(path, params)
    assert model.read_parameters(path) == pytest.approx(params, rel=1e-8)
    path.write_text(path.read_text().replace("rout", "# rout"))
    with pytest.raises(MeasurementError):
        model.read_parameters(path)
    path.write_text("vminus 0.3\nvplus\n")
    with pytest.raises(MeasurementError):
        model.read_parameters(path)
    with pytest.raises(MeasurementError):
        model.read_parameters(tmp_path / "missing.txt")


def test_compiled_model_follows_its_weights(tmp_path):
    params = model.fit(VDD, ideal_codes(), ideal_legs(), ideal_codes()[128] + 5e-3)
    params["wu3"] += 1 / 256
    levels = model.transfer(params, tmp_path, VDD)
    lsb = (params["vplus"] - params["vminus"]) * VDD / 256
    steps = np.diff(levels) / lsb
    assert levels[0] == pytest.approx(VDD / 3, abs=1e-6)
    # u3 joins at code 96 and stays on above it
    assert steps[95] == pytest.approx(2, abs=1e-3)
    assert steps[94] == pytest.approx(1, abs=1e-3)
    assert levels[255] - levels[95] == pytest.approx(161 * lsb, abs=1e-6)
