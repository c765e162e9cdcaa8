import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from mazethresh import width_bias
from mazethresh.levels import ideal_level
from mazethresh.records import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
FORMS = ROOT / "tests" / "cases" / "netlists" / "rppd_forms.spice"
VDD = 1.2
LSB = VDD / 1020


def widths(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            for word in words:
                if word.startswith("w="):
                    found[words[0]] = word[2:]
    return found


# netlist bias

def test_biases_and_codes():
    assert width_bias.BIASES == {"wide": pytest.approx(20e-9, abs=1e-15), "narrow": pytest.approx(-20e-9, abs=1e-15)}
    assert width_bias.SWEEP == [0, 31, 32, 63, 64, 95, 96, 127, 128, 159, 160, 191, 192, 223, 224, 255]


def test_every_rppd_form_is_biased():
    text, count = width_bias.bias_rppd(FORMS.read_text(), 20e-9)
    assert count == 5
    found = widths(text)
    assert float(found["xseg"]) == pytest.approx(1.93e-6, abs=1e-12)
    assert float(found["Xr2"]) == pytest.approx(2.335e-6, abs=1e-12)
    assert float(found["xr3"]) == pytest.approx(4.79e-6, abs=1e-12)
    assert float(found["xr5"]) == pytest.approx(3.285e-6, abs=1e-12)
    assert found["xr4"] == "{(wunit)+2e-08}"
    assert "; unit width from the caller" in text


def test_narrow_bias_and_untouched_devices():
    text, count = width_bias.bias_rppd(FORMS.read_text(), -20e-9)
    assert count == 5
    found = widths(text)
    assert float(found["xseg"]) == pytest.approx(1.89e-6, abs=1e-12)
    assert float(found["xr3"]) == pytest.approx(4.75e-6, abs=1e-12)
    assert found["xr4"] == "{(wunit)-2e-08}"
    assert found["xm1"] == "3.16u" and found["xm2"] == "7.7u"
    assert "* xskip a out vss rppd w=1u l=12u" in text
    assert "rwire a b 12.5" in text


def test_bias_round_trip():
    wide, _ = width_bias.bias_rppd(FORMS.read_text(), 20e-9)
    back, _ = width_bias.bias_rppd(wide, -20e-9)
    unbiased, _ = width_bias.bias_rppd(FORMS.read_text(), 0.0)
    original = widths(unbiased)
    assert float(original["xr3"]) == pytest.approx(4.77e-6, abs=1e-15)
    returned = widths(back)
    for name in ("xseg", "Xr2", "xr3", "xr5"):
        assert float(returned[name]) == pytest.approx(float(original[name]), abs=1e-15)


@pytest.mark.parametrize("text, message", [
    ("xm1 d g s b sg13_lv_nmos w=1u l=0.13u\n", "no rppd"),
    ("", "no rppd"),
    ("x1 a b vss rppd l=12u\n", "w 0 times"),
    ("x1 a b vss rppd w=1u l=12u w=2u\n", "w 2 times"),
    ("x1 a b vss rppd w=wide l=12u\n", "cannot read"),
    ("x1 a b vss rppd w=10n l=12u\n", "not positive"),
    (".subckt rppd 1 2 bn\n.ends\n", "no instance"),
    ("r1 a b rppd w=1u\n", "no instance"),
    ("+ w=1u\nx1 a b vss rppd w=1u\n", "continuation"),
])
def test_unreadable_netlist_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        width_bias.bias_rppd(text, -20e-9)


# figures

def transfer(code0_lsb=0.0, fullscale_lsb=0.0, carry_dnl=None):
    """levels at the sweep codes, with DNL planted on carries given as {upper code: endpoint LSB}"""
    low = ideal_level(0, VDD) + code0_lsb * LSB
    high = ideal_level(255, VDD) + fullscale_lsb * LSB
    step = (high - low) / 255
    profile = np.zeros(256)
    for code, dnl in (carry_dnl or {}).items():
        profile[code:255] += dnl
    return {code: low + step * (code + profile[code]) for code in width_bias.SWEEP}


def test_known_shifts():
    nominal = transfer(0.3, -0.2, {128: 0.05})
    wide = transfer(0.45, -0.25, {64: 0.02, 128: 0.05})
    narrow = transfer(0.05, -0.1, {128: 0.05, 192: -0.04})
    figures = width_bias.shifts(nominal, {"wide": wide, "narrow": narrow}, VDD)
    assert figures["code0_shift_wide_lsb"] == pytest.approx(0.15, abs=1e-6)
    assert figures["code0_shift_narrow_lsb"] == pytest.approx(-0.25, abs=1e-6)
    assert figures["fullscale_shift_wide_lsb"] == pytest.approx(-0.05, abs=1e-6)
    assert figures["fullscale_shift_narrow_lsb"] == pytest.approx(0.1, abs=1e-6)
    assert figures["carry_dnl_shift_wide_lsb"] == pytest.approx(0.02, abs=1e-6)
    assert figures["carry_dnl_shift_narrow_lsb"] == pytest.approx(-0.04, abs=1e-6)
    assert figures["code0_shift_peak_lsb"] == pytest.approx(0.25, abs=1e-6)
    assert figures["fullscale_shift_peak_lsb"] == pytest.approx(0.1, abs=1e-6)
    assert figures["carry_dnl_shift_peak_lsb"] == pytest.approx(0.04, abs=1e-6)
    assert figures["carry_dnl_shift_code"] == 192


def test_worst_in_the_other_order():
    nominal = transfer()
    wide = transfer(-0.3, 0.08, {32: -0.05, 224: 0.01})
    narrow = transfer(0.1, -0.02, {160: 0.03})
    figures = width_bias.shifts(nominal, {"wide": wide, "narrow": narrow}, VDD)
    assert figures["code0_shift_peak_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert figures["fullscale_shift_peak_lsb"] == pytest.approx(0.08, abs=1e-6)
    assert figures["carry_dnl_shift_wide_lsb"] == pytest.approx(-0.05, abs=1e-6)
    assert figures["carry_dnl_shift_narrow_lsb"] == pytest.approx(0.03, abs=1e-6)
    assert figures["carry_dnl_shift_peak_lsb"] == pytest.approx(0.05, abs=1e-6)
    assert figures["carry_dnl_shift_code"] == 32


def test_carry_dnl_edges():
    # a step on the carry into 96 moves that carry alone, a step one code either side moves none
    levels = transfer(carry_dnl={96: 0.2})
    assert width_bias.carry_dnl(levels) == pytest.approx([0, 0, 0.2, 0, 0, 0, 0], abs=1e-9)
    for code in (95, 97):
        assert width_bias.carry_dnl(transfer(carry_dnl={code: 0.2})) == pytest.approx([0] * 7, abs=1e-9)


def test_shift_in_ideal_lsb_at_low_supply():
    nominal = transfer()
    wide = {code: level + 1.08 / 1020 for code, level in transfer().items()}
    narrow = transfer(0.01)
    figures = width_bias.shifts(nominal, {"wide": wide, "narrow": narrow}, 1.08)
    assert figures["code0_shift_wide_lsb"] == pytest.approx(1.0, abs=1e-9)
    assert figures["fullscale_shift_wide_lsb"] == pytest.approx(1.0, abs=1e-9)


def test_unmoved_transfer_fails():
    nominal = transfer(0.3)
    with pytest.raises(MeasurementError, match="reached no resistor"):
        width_bias.shifts(nominal, {"wide": dict(nominal), "narrow": transfer(0.2)}, VDD)


def test_reversed_transfer_fails():
    nominal = transfer()
    reversed_levels = {code: 1.1 - level for code, level in transfer(0.1).items()}
    with pytest.raises(MeasurementError, match="endpoint"):
        width_bias.shifts(nominal, {"wide": reversed_levels, "narrow": transfer(0.2)}, VDD)


# files

def write_sweep(path, levels, order=None):
    indices = range(len(width_bias.SWEEP)) if order is None else order
    path.write_text("".join(f" {index:.8e}  {levels[width_bias.SWEEP[index]]:.12e}\n" for index in indices))


def write_case(folder):
    write_sweep(folder / "nominal.dat", transfer(0.3, -0.2))
    write_sweep(folder / "wide.dat", transfer(1.5, -0.9, {32: 0.06}))
    write_sweep(folder / "narrow.dat", transfer(-0.7, 0.3), order=reversed(range(len(width_bias.SWEEP))))


def test_figures_from_files(tmp_path, measure):
    write_case(tmp_path)
    result = measure("width_bias", tmp_path, "--vdd", VDD)
    assert result.status == 0, result.stderr
    assert result.figures["code0_shift_wide_lsb"] == pytest.approx(1.2, abs=1e-5)
    assert result.figures["code0_shift_narrow_lsb"] == pytest.approx(-1.0, abs=1e-5)
    assert result.figures["fullscale_shift_peak_lsb"] == pytest.approx(0.7, abs=1e-5)
    assert result.figures["carry_dnl_shift_peak_lsb"] == pytest.approx(0.06, abs=1e-5)
    assert result.figures["carry_dnl_shift_code"] == 32


def test_folder_from_environment(tmp_path, measure):
    write_case(tmp_path)
    result = measure("width_bias", environment={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"})
    assert result.status == 0, result.stderr
    assert result.figures["code0_shift_peak_lsb"] == pytest.approx(1.2, abs=1e-5)


@pytest.mark.parametrize("kind", ["missing", "empty", "token", "short", "extra", "duplicate", "three_columns"])
def test_garbled_sweep_fails(tmp_path, measure, kind):
    write_case(tmp_path)
    path = tmp_path / "wide.dat"
    lines = path.read_text().splitlines()
    if kind == "missing":
        path.unlink()
    elif kind == "empty":
        path.write_text("")
    else:
        if kind == "token":
            lines[3] = lines[3].split()[0] + " 0.4o6"
        elif kind == "short":
            del lines[-1]
        elif kind == "extra":
            lines.append(f" {len(lines)} 0.7")
        elif kind == "duplicate":
            lines[4] = lines[3]
        elif kind == "three_columns":
            lines[3] += " 1.0"
        path.write_text("\n".join(lines) + "\n")
    assert measure("width_bias", tmp_path, "--vdd", VDD).failed()


def test_missing_supply_fails(tmp_path, measure):
    write_case(tmp_path)
    assert measure("width_bias", tmp_path).failed()


# the bench itself stops before any simulation on a netlist it cannot bias

def bench(tmp_path, netlist_text):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                "SIGNOFF_VDD": "1.2"})
    return subprocess.run([sys.executable, "benches/width_bias.py"], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=60)


def test_bench_fails_without_rppd(tmp_path):
    done = bench(tmp_path, ".subckt dac_ladder out vdd vss\nrload out vss 1k\n.ends\n")
    assert done.returncode != 0
    assert "no rppd instance" in done.stderr
    assert not list(tmp_path.glob("*.sp"))


def test_bench_fails_without_environment():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "benches/width_bias.py"], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr
