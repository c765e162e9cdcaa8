import pathlib

import pytest

from mazethresh import netlist
from mazethresh.records import MeasurementError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "netlists"


@pytest.mark.parametrize("text, value", [
    ("1.91u", 1.91e-6), ("2.315e-06", 2.315e-6), ("3.265um", 3.265e-6), ("1.2k", 1200), ("2meg", 2e6),
    ("1m", 1e-3), ("15f", 15e-15), ("1e15", 1e15), (".5n", 0.5e-9), ("-20n", -20e-9),
])
def test_numbers(text, value):
    assert netlist.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "1.2.3", "", "u1", "{w}"])
def test_unreadable_number_fails(text):
    with pytest.raises(MeasurementError):
        netlist.number(text)


def test_capacitance_only_view():
    assert netlist.view(CASES / "extracted_c.spice") == ("c", 0, 2)


def test_resistive_view():
    # the 1e15 Ohm tie is no wire, the continued 1.2k one is
    assert netlist.view(CASES / "extracted_rc.spice") == ("rc", 3, 2)


def test_schematic_is_no_extraction(tmp_path):
    path = tmp_path / "schematic.spice"
    path.write_text(".subckt dac_ladder a vss\nx1 a vss vss rppd w=1u l=12u\n.ends\n")
    with pytest.raises(MeasurementError, match="no capacitor"):
        netlist.view(path)


def test_resistor_without_value_fails(tmp_path):
    path = tmp_path / "broken.spice"
    path.write_text("Cw0 a 0 1f\nRw0 a b\n")
    with pytest.raises(MeasurementError, match="no value"):
        netlist.view(path)


@pytest.mark.parametrize("case, expect, passes", [
    ("extracted_c.spice", "c", True), ("extracted_c.spice", "rc", False),
    ("extracted_rc.spice", "rc", True), ("extracted_rc.spice", "c", False),
])
def test_expected_view(measure, case, expect, passes):
    result = measure("netlist", CASES / case, "--expect", expect)
    if passes:
        assert result.status == 0, result.stderr
        assert f"parasitics {expect}" in result.stdout
    else:
        assert result.status != 0
        assert "where" in result.stderr and "Traceback" not in result.stderr


def test_missing_netlist_fails(tmp_path, measure):
    result = measure("netlist", tmp_path / "absent.spice", "--expect", "c")
    assert result.status != 0 and "no such file" in result.stderr
