import os
import pathlib
import subprocess
import sys

import pytest

from flow.figures import FigureError, flow_variables, router_violations, setup_clean, worst_slack

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_last_router_count_after_a_falling_run():
    assert router_violations(case("route_falling.log")) == 0


def test_last_router_count_after_a_rising_run():
    assert router_violations(case("route_rising.log")) == 6


def test_router_count_after_the_last_completion_is_refused():
    with pytest.raises(FigureError):
        router_violations(case("route_unfinished.log"))


def test_garbled_router_count():
    with pytest.raises(FigureError):
        router_violations(case("route_garbled.log"))


def test_routing_log_without_count():
    with pytest.raises(FigureError):
        router_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_slack_known_answers():
    assert worst_slack(case("hold_slack.rpt"), "min") == pytest.approx(0.0673, abs=1e-6)
    assert worst_slack(case("hold_slack_negative.rpt"), "min") == pytest.approx(-0.125, abs=1e-6)
    assert worst_slack(case("setup_slack.rpt"), "max") == pytest.approx(6.0975, abs=1e-6)


def test_slack_of_the_other_kind_is_refused():
    with pytest.raises(FigureError):
        worst_slack(case("setup_slack.rpt"), "min")
    with pytest.raises(FigureError):
        worst_slack(case("hold_slack.rpt"), "max")


@pytest.mark.parametrize("name", ["slack_unconstrained.rpt", "slack_garbled.rpt", "slack_twice.rpt"])
def test_unreadable_slack(name):
    with pytest.raises(FigureError):
        worst_slack(case(name), "max")


def test_empty_slack_report():
    with pytest.raises(FigureError):
        worst_slack("", "max")


def test_unchecked_paths_are_refused():
    setup_clean("")
    with pytest.raises(FigureError):
        setup_clean(case("check_setup_unconstrained.rpt"))


def test_flow_variables():
    text = case("variables.log")
    found = flow_variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"])
    assert found["RESULTS_DIR"] == ["/work/flow/results/ihp-sg13g2/test_sar/base"]
    assert found["SLOW_LIB_FILES"] == ["/pdk/slow_a.lib", "/pdk/slow_b.lib"]
    with pytest.raises(FigureError):
        flow_variables(text, ["RESULTS_DIR", "FAST_LIB_FILES"])
    with pytest.raises(FigureError):
        flow_variables(text, ["RCX_RULES"])


def run_flow(environment, tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "flow/run.py"], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=120)


def test_missing_flow_fails_without_figures(tmp_path):
    result = run_flow({"FLOW_HOME": str(tmp_path / "nokit")}, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr


def test_missing_tool_fails_without_figures(tmp_path):
    (tmp_path / "Makefile").write_text("")
    result = run_flow({"FLOW_HOME": str(tmp_path), "PATH": str(tmp_path)}, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not on the path" in result.stderr
