import pathlib
import re
import subprocess
import sys

import pytest

import kit_layouts as cases

ROOT = pathlib.Path(__file__).resolve().parent.parent
FRAME = [(-20.0, -20.0), (20.0, 20.0)]
LINE = re.compile(r"^(\S+(?: section)?)\s+\d+ segments\s+x\s+(\S+) um\s+y\s+(\S+) um")


def run(path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "centroids.py"), str(path)],
                            capture_output=True, text=True, timeout=120)
    offsets = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if match:
            offsets[match[1]] = (float(match[2]), float(match[3]))
    return result, offsets


def balanced():
    return [("xrxp5a_1", -5.0, 0.0), ("xrxp5a_2", 5.0, 0.0), ("xrxp6a_1", -5.0, 3.0), ("xrxp6a_2", 5.0, -3.0),
            ("xrxp0a_1", -8.0, 2.0), ("xrxp0a_2", 8.0, -2.0), ("xrs1a_1", 0.0, 0.0)]


def test_centred_legs_pass(tmp_path):
    result, offsets = run(cases.write_array(tmp_path / "centred.gds", balanced(), FRAME))
    assert result.returncode == 0, result.stdout
    assert offsets["u1"] == offsets["u2"] == offsets["bit0"] == (0.0, 0.0)
    assert offsets["binary section"] == (0.0, 0.0)


@pytest.mark.parametrize("moved, other", [("xrxp6a_2", "u1"), ("xrxp5a_2", "u2")])
def test_moved_segment(tmp_path, moved, other):
    # one segment 1 um right moves its two-segment leg 0.5 um, in either leg
    placements = [(name, x + (1.0 if name == moved else 0.0), y) for name, x, y in balanced()]
    result, offsets = run(cases.write_array(tmp_path / "moved.gds", placements, FRAME))
    assert result.returncode == 1
    leg = "u2" if moved.startswith("xrxp6a") else "u1"
    assert offsets[leg] == pytest.approx((0.5, 0.0), abs=1e-3)
    assert offsets[other] == (0.0, 0.0)
    assert "off its common centroid" in result.stdout
    assert re.search(r"unary rxp arms .* spread 0\.500 um .* unary arms apart", result.stdout)


def test_frame_sets_the_centre(tmp_path):
    result, offsets = run(cases.write_array(tmp_path / "frame.gds", balanced(), [(-20.0, -20.0), (22.0, 20.0)]))
    assert result.returncode == 1
    assert offsets["u1"] == pytest.approx((-1.0, 0.0), abs=1e-3)


def test_unreadable_inputs_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02" + bytes(range(200)))
    unnamed = cases.write_array(tmp_path / "unnamed.gds", [], FRAME)
    stranger = cases.write_array(tmp_path / "stranger.gds", [("xfoo_1", 0.0, 0.0)], FRAME)
    for path in (tmp_path / "missing.gds", garbled, unnamed, stranger):
        result, _ = run(path)
        assert result.returncode == 2, result.stdout
        assert "centroids:" in result.stderr
