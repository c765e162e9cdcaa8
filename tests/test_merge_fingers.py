import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

EXTRACTED = """* dac_ladder, extracted
.subckt dac_ladder b0 bb0 out vdd vss
X0 tp0 bb0 vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.9p ps=6u w=3u l=0.13u pre_layout=0
X1 vdd bb0 tp0 vdd sg13_lv_pmos ad=0.7p pd=4u as=0.5p ps=3u w=3u l=0.13u pre_layout=0
X2 bp0 b0 vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=2.5u w=1u l=0.18u pre_layout=0
X3 tp0 n1 vss rppd l=12u w=2u b=0
Cw0 out vss 1.5e-15
.ends
"""


def devices(text):
    return {line.split()[1]: line for line in text.splitlines() if "sg13_lv_" in line}


def value(line, name):
    for field in line.split():
        if field.startswith(name + "="):
            return field.split("=", 1)[1]
    raise KeyError(name)


def test_fingers_merge_into_one_device():
    text, fingers, count, _, _ = merge_fingers.merge(EXTRACTED)
    assert (fingers, count) == (3, 2)
    pmos = devices(text)["tp0"]
    assert value(pmos, "w") == "6u"
    assert value(pmos, "ng") == "2"
    assert value(pmos, "pre_layout") == "0"
    assert "X3 tp0 n1 vss rppd" in text and "Cw0 out vss 1.5e-15" in text


def test_flipped_finger_swaps_its_junctions():
    # X1 has its source on the switch node, so its as and ps count as drain
    pmos = devices(merge_fingers.merge(EXTRACTED)[0])["tp0"]
    assert value(pmos, "ad") == "1p"
    assert value(pmos, "as") == "1.6p"
    assert value(pmos, "pd") == "6u"
    assert value(pmos, "ps") == "10u"


def test_fingers_of_other_lengths_stay_apart():
    text = EXTRACTED.replace("X1 vdd bb0 tp0 vdd sg13_lv_pmos ad=0.7p pd=4u as=0.5p ps=3u w=3u l=0.13u",
                             "X1 vdd bb0 tp0 vdd sg13_lv_pmos ad=0.7p pd=4u as=0.5p ps=3u w=3u l=0.26u")
    assert merge_fingers.merge(text)[2] == 3


@pytest.mark.parametrize("broken", [
    EXTRACTED.replace(" w=1u", ""),
    EXTRACTED.replace("w=3u l=0.13u pre_layout=0\nX1", "w=3x l=0.13u pre_layout=0\nX1"),
    EXTRACTED.replace("ad=0.2p", "ad"),
    "* nothing here\n",
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(broken)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_loose_metal_is_left_out():
    text = EXTRACTED.replace("Cw0 out vss 1.5e-15", "Cw0 out vss 1.5e-15\nCw1 out stub 2e-16\nCw2 stub vss 3e-15\n"
                             "Rfloat0 stub 0 1e15\nRfloat1 n1 0 1e15")
    merged, _, _, loose, _ = merge_fingers.merge(text)
    assert loose == 1
    assert "stub" not in merged
    # n1 ends a resistor, so it stays with its tie
    assert "Rfloat1 n1 0 1e15" in merged


def test_lines_before_the_subcircuit_stay_outside_it():
    lines = merge_fingers.merge(EXTRACTED)[0].splitlines()
    assert lines.index("* dac_ladder, extracted") < lines.index(".subckt dac_ladder b0 bb0 out vdd vss")


def test_only_fully_shorted_dummies_are_left_out():
    text = EXTRACTED.replace("X3 tp0 n1 vss rppd l=12u w=2u b=0",
                             "X3 tp0 n1 vss rppd l=12u w=2u b=0\nX4 vss vss vss rppd l=12u w=2u b=0\n"
                             "X5 ring ring vss rppd l=12u w=2u b=0\nX6 n1 n1 vss rppd l=12u w=2u b=0")
    merged, _, _, _, shorted = merge_fingers.merge(text)
    assert shorted == 1
    assert "X4 " not in merged
    # ends on one net but the body over the substrate: its capacitance to vss stays
    assert "X5 ring ring vss rppd" in merged and "X6 n1 n1 vss rppd" in merged
    assert "X3 tp0 n1 vss rppd" in merged
