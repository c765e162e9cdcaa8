import math
import pathlib
import subprocess
import sys

import pytest

import kit_layouts as cases

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import kit_rules  # noqa: E402


def rule(results, layer, width):
    return next(row for row in results["spacing"] if row[0] == layer and row[1] == width)


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "kit_rules.py"), str(path)],
                          capture_output=True, text=True, timeout=120)


def test_latchup_known_distances(tmp_path):
    path = cases.write(tmp_path / "side.gds", cases.tie(0, 0) + cases.n_active(10, 0, 12, 1))
    assert kit_rules.measure(path)["latchup"] == (pytest.approx(11.0, abs=0.01), 0)
    path = cases.write(tmp_path / "corner.gds", cases.tie(0, 0) + cases.n_active(10, 10, 12, 12))
    assert kit_rules.measure(path)["latchup"][0] == pytest.approx(math.hypot(11, 11), abs=0.01)


@pytest.mark.parametrize("far, beyond", [(19.9, 0), (20.1, 1)])
def test_latchup_limit(tmp_path, far, beyond):
    path = cases.write(tmp_path / "limit.gds", cases.tie(0, 0) + cases.n_active(5, 0, 1 + far, 1))
    worst, count = kit_rules.measure(path)["latchup"]
    assert worst == pytest.approx(far, abs=0.01)
    assert count == beyond
    assert run(path).returncode == beyond


def test_latchup_worst_in_both_orders(tmp_path):
    near, far = cases.n_active(5, 0, 6, 1), cases.n_active(15, 0, 16, 1)
    for order, boxes in enumerate([near + far, far + near]):
        path = cases.write(tmp_path / f"order{order}.gds", cases.tie(0, 0) + boxes)
        assert kit_rules.measure(path)["latchup"] == (pytest.approx(15.0, abs=0.01), 0)


def test_latchup_ignores_nwell(tmp_path):
    # n+ in a well is a well tap, and p+ in a well ties nothing to the substrate
    boxes = cases.tie(0, 0) + cases.n_active(10, 0, 11, 1) + cases.n_active(40, 0, 41, 1)
    boxes += cases.tie(12, 0) + [("NWell", 11.5, -2, 45, 3)]
    assert kit_rules.measure(cases.write(tmp_path / "well.gds", boxes))["latchup"] == (pytest.approx(10.0, abs=0.01), 0)


def test_latchup_without_tie(tmp_path):
    path = cases.write(tmp_path / "untied.gds", cases.n_active(0, 0, 1, 1))
    assert kit_rules.measure(path)["latchup"] == (math.inf, 1)
    assert run(path).returncode == 1


@pytest.mark.parametrize("layer, width, space, rule_space, violations", [
    ("Metal1", 0.4, 0.21, 0.22, 1), ("Metal1", 0.4, 0.23, 0.22, 0),
    ("Metal2", 0.5, 0.23, 0.24, 1), ("Metal2", 0.5, 0.25, 0.24, 0),
    ("Metal3", 0.5, 0.23, 0.24, 1),
])
def test_wide_line_space(tmp_path, layer, width, space, rule_space, violations):
    path = cases.write(tmp_path / "pair.gds", cases.wide_pair(layer, width, 5.0, space))
    name, _, run_length, found_rule, closest, count = rule(kit_rules.measure(path), layer, 0.3 if layer == "Metal1" else 0.39)
    assert (found_rule, run_length) == (rule_space, 1.0)
    assert closest == pytest.approx(space, abs=1e-6)
    assert count == violations
    assert run(path).returncode == (1 if violations else 0)


def test_narrow_or_short_lines_are_exempt(tmp_path):
    short = cases.write(tmp_path / "short.gds", cases.wide_pair("Metal2", 0.5, 5.0, 0.23, neighbour_length=0.9))
    assert rule(kit_rules.measure(short), "Metal2", 0.39)[4:] == (None, 0)
    narrow = cases.write(tmp_path / "narrow.gds", cases.wide_pair("Metal2", 0.39, 5.0, 0.23))
    assert rule(kit_rules.measure(narrow), "Metal2", 0.39)[4:] == (None, 0)


def test_closest_space_in_both_orders(tmp_path):
    wide = [("Metal2", 0.0, 0.0, 0.5, 5.0)]
    left, right = [("Metal2", -0.5, 0.0, -0.3, 5.0)], [("Metal2", 0.8, 0.0, 1.0, 5.0)]
    for order, boxes in enumerate([wide + left + right, right + left + wide]):
        path = cases.write(tmp_path / f"order{order}.gds", boxes)
        assert rule(kit_rules.measure(path), "Metal2", 0.39)[4:] == (pytest.approx(0.3, abs=1e-6), 0)


@pytest.mark.parametrize("space, violations", [(0.5, 1), (0.7, 0)])
def test_very_wide_line(tmp_path, space, violations):
    path = cases.write(tmp_path / "plate.gds", cases.wide_pair("Metal3", 12.0, 20.0, space, neighbour_width=1.0))
    results = kit_rules.measure(path)
    assert rule(results, "Metal3", 10.0)[4:] == (pytest.approx(space, abs=1e-6), violations)
    assert rule(results, "Metal3", 0.39)[5] == 0


@pytest.mark.parametrize("space, violations", [(4.9, 1), (5.1, 0)])
def test_top_metal(tmp_path, space, violations):
    path = cases.write(tmp_path / "top.gds", cases.wide_pair("TopMetal2", 6.0, 60.0, space, neighbour_width=2.0))
    assert rule(kit_rules.measure(path), "TopMetal2", 5.0)[4:] == (pytest.approx(space, abs=1e-6), violations)


def test_unreadable_inputs_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    empty = cases.write(tmp_path / "empty.gds", [])
    for path in (tmp_path / "missing.gds", garbled, empty):
        result = run(path)
        assert result.returncode == 2, result.stdout
        assert "kit rules:" in result.stderr
