import pathlib
import shlex
import tomllib

import numpy as np
import pytest

import synthetic
from mazethresh.settling import clock_edges, parse_steps, record
from scripts import gen_benches

ROOT = pathlib.Path(__file__).resolve().parent.parent
DIRECTIONS = synthetic.DIRECTIONS

LOCKED = ["settle_up_ns", "settle_down_ns", "settle_peak_ns", "glitch_peak_pvs"]
PER_STEP = [("settle", "ns"), ("settle_fine", "ns"), ("tail", "lsb"), ("glitch", "pvs")]
PEAKS = ["settle_carry_peak_ns", "glitch_carry_peak_pvs", "settle_fine_carry_peak_ns", "tail_carry_peak_lsb"]
FIGURES = (LOCKED + [f"{prefix}_{before}_{after}_{unit}" for prefix, unit in PER_STEP for before, after in DIRECTIONS]
           + PEAKS)
STEPS = synthetic.step_list(synthetic.carry_steps(synthetic.FIRST_SLOW))
GLITCH_SETTLE, GLITCH_AREA = synthetic.glitch_answer()
GLITCH_FINE, _ = synthetic.glitch_answer(synthetic.LSB / 4)


def answer(tau):
    return synthetic.exponential_answer(tau)


def area(tau):
    return synthetic.exponential_area(tau)


def step_answers(tau):
    """settle, settle_fine, tail and glitch of one 1 LSB step made by synthetic.carry_steps"""
    if tau is synthetic.GLITCH:
        return {"settle": GLITCH_SETTLE, "settle_fine": GLITCH_FINE, "tail": 0.0, "glitch": GLITCH_AREA}
    if isinstance(tau, tuple):
        settle, tail, glitch = synthetic.overshoot_answer(tau)
        return {"settle": settle, "settle_fine": synthetic.overshoot_answer(tau, 0.25)[0], "tail": tail,
                "glitch": glitch}
    return {"settle": answer(tau), "settle_fine": synthetic.SWITCH_DELAY / synthetic.NS + tau * np.log(4),
            "tail": synthetic.exponential_tail(tau), "glitch": area(tau)}


def expected(taus):
    """every figure of a record made from taus by synthetic.carry_steps"""
    answers = {direction: step_answers(tau) for direction, tau in taus.items()}
    figures = {}
    for (before, after), found in answers.items():
        for prefix, unit in PER_STEP:
            figures[f"{prefix}_{before}_{after}_{unit}"] = found[prefix]
    up, down = answers[(127, 128)], answers[(128, 127)]
    figures.update(settle_up_ns=up["settle"], settle_down_ns=down["settle"],
                   settle_peak_ns=max(up["settle"], down["settle"]), glitch_peak_pvs=max(up["glitch"], down["glitch"]),
                   settle_carry_peak_ns=max(found["settle"] for found in answers.values()),
                   glitch_carry_peak_pvs=max(found["glitch"] for found in answers.values()),
                   settle_fine_carry_peak_ns=max(found["settle_fine"] for found in answers.values()),
                   tail_carry_peak_lsb=max(abs(found["tail"]) for found in answers.values()))
    return figures


def check(result, figures):
    assert result.status == 0, result.stderr
    assert len(FIGURES) == 64
    assert list(result.figures) == FIGURES
    for name, value in figures.items():
        if name.endswith("_ns") or name.endswith("_lsb"):
            assert result.figures[name] == pytest.approx(value, abs=1e-3), name
        else:
            assert result.figures[name] == pytest.approx(value, rel=1e-3), name


def measure_taus(tmp_path, measure, taus, name="record.dat"):
    steps = synthetic.carry_steps(taus)
    path = tmp_path / name
    synthetic.write_record(path, *synthetic.exponential_steps(steps))
    return measure("settling", path, "--steps", synthetic.step_list(steps), "--vdd", 1.2)


# known answers

def test_known_exponential_answers():
    # 0.2 ns switch delay, then 0.5 LSB is reached after tau ln 2 for a 1 LSB step
    assert answer(0.6) == pytest.approx(0.2 + 0.6 * 0.693147, abs=1e-6)
    assert area(0.6) == pytest.approx(1.2 / 1020 * 0.8e-9 * 1e12, rel=1e-9)
    assert GLITCH_AREA == pytest.approx(5.238, abs=1e-3)
    # the triangle falls through 0.5 LSB (0.59 mV) of its 50 mV height 0.504 ns after the edge
    assert GLITCH_SETTLE == pytest.approx(0.5038, abs=1e-4)
    # 1.3 ns after the switch a 0.9 ns exponential is 0.236 LSB short of its level
    assert synthetic.exponential_tail(0.9) == pytest.approx(-0.2359, abs=1e-4)
    # 2 LSB of overshoot decaying with 1.3 ns: 2/e left at 1.5 ns, 0.5 LSB at 0.2 + 1.3 ln 4 ns
    settle, tail, glitch = synthetic.overshoot_answer(synthetic.overshoot(2.0, 1.3))
    assert tail == pytest.approx(0.7358, abs=1e-4)
    assert settle == pytest.approx(2.0022, abs=1e-4)
    assert glitch == pytest.approx(1.2 / 1020 * (0.2e-9 + 2.6e-9) * 1e12, rel=5e-3)


@pytest.mark.parametrize("name, taus, slowest, glitch", [
    ("first_slow.dat", synthetic.FIRST_SLOW, (31, 32), (224, 223)),
    ("last_slow.dat", synthetic.LAST_SLOW, (224, 223), (31, 32)),
])
def test_every_carry(cases, measure, name, taus, slowest, glitch):
    steps = synthetic.step_list(synthetic.carry_steps(taus))
    result = measure("settling", cases / name, "--steps", steps, "--vdd", 1.2)
    check(result, expected(taus))
    before, after = slowest
    assert result.figures["settle_carry_peak_ns"] == pytest.approx(answer(0.9), abs=1e-3)
    assert result.figures[f"settle_{before}_{after}_ns"] == pytest.approx(answer(0.9), abs=1e-3)
    assert result.figures["settle_fine_carry_peak_ns"] == pytest.approx(0.2 + 0.9 * np.log(4), abs=1e-3)
    assert result.figures[f"tail_{before}_{after}_lsb"] == pytest.approx(-0.2359, abs=1e-3)
    assert result.figures["tail_carry_peak_lsb"] == pytest.approx(0.2359, abs=1e-3)
    before, after = glitch
    assert result.figures["glitch_carry_peak_pvs"] == pytest.approx(GLITCH_AREA, rel=1e-3)
    assert result.figures[f"glitch_{before}_{after}_pvs"] == pytest.approx(GLITCH_AREA, rel=1e-3)
    assert result.figures[f"tail_{before}_{after}_lsb"] == pytest.approx(0, abs=1e-6)
    # the locked figures keep to 127/128
    major = {(127, 128): taus[(127, 128)], (128, 127): taus[(128, 127)]}
    assert result.figures["settle_up_ns"] == pytest.approx(answer(major[(127, 128)]), abs=1e-3)
    assert result.figures["settle_down_ns"] == pytest.approx(answer(major[(128, 127)]), abs=1e-3)
    assert result.figures["glitch_peak_pvs"] == pytest.approx(area(max(major.values())), rel=1e-3)


def test_major_carry_glitch(cases, measure):
    steps = synthetic.step_list(synthetic.carry_steps(synthetic.MAJOR_GLITCH))
    result = measure("settling", cases / "major_glitch.dat", "--steps", steps, "--vdd", 1.2)
    check(result, expected(synthetic.MAJOR_GLITCH))
    assert result.figures["glitch_peak_pvs"] == pytest.approx(GLITCH_AREA, rel=1e-3)
    assert result.figures["settle_up_ns"] == pytest.approx(GLITCH_SETTLE, abs=1e-3)
    assert result.figures["settle_carry_peak_ns"] == pytest.approx(answer(0.9), abs=1e-3)


# the major carry rises with 2 LSB of overshoot and falls short by 0.236 LSB at 1.5 ns, so its two tails
# have opposite signs, and the other tail is taken either below or above it
@pytest.mark.parametrize("other, peak", [((1.0, 1.3), 0.7358), ((4.0, 1.3), 1.4715)])
def test_overshoot_tails_both_signs(tmp_path, measure, other, peak):
    taus = dict(synthetic.FIRST_SLOW)
    taus[(127, 128)] = synthetic.overshoot(2.0, 1.3)
    taus[(128, 127)] = 0.9
    taus[(191, 192)] = synthetic.overshoot(*other)
    result = measure_taus(tmp_path, measure, taus)
    check(result, expected(taus))
    assert result.figures["tail_127_128_lsb"] == pytest.approx(0.7358, abs=1e-3)
    assert result.figures["tail_128_127_lsb"] == pytest.approx(-0.2359, abs=1e-3)
    assert result.figures["tail_191_192_lsb"] == pytest.approx(other[0] * np.exp(-1.0), abs=1e-3)
    assert result.figures["tail_carry_peak_lsb"] == pytest.approx(peak, abs=1e-3)
    # 2 LSB decaying with 1.3 ns leaves 0.5 LSB at 0.2 + 1.3 ln 4 and 0.25 LSB at 0.2 + 1.3 ln 8
    assert result.figures["settle_127_128_ns"] == pytest.approx(2.0022, abs=1e-3)
    assert result.figures["settle_fine_127_128_ns"] == pytest.approx(2.9033, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.7, 0.25), (0.25, 0.7)])
def test_repeated_step_keeps_the_slower(tmp_path, measure, first, second):
    # 127 to 128 and back twice; the first 127:128 at 180 ns, the second at 220 ns
    taus = dict(synthetic.FIRST_SLOW)
    steps = synthetic.carry_steps(taus)
    index = next(number for number, step in enumerate(steps) if step[:2] == (128, 127))
    repeat = [(127, 128, 220, second), (128, 127, 240, 0.35)]
    steps = ([step[:3] + ((first if step[:2] == (127, 128) else step[3]),) for step in steps[:index + 1]]
             + repeat + [(before, after, nominal + 40, tau) for before, after, nominal, tau in steps[index + 1:]])
    path = tmp_path / "repeated.dat"
    synthetic.write_record(path, *synthetic.exponential_steps(steps))
    result = measure("settling", path, "--steps", synthetic.step_list(steps), "--vdd", 1.2)
    assert result.status == 0, result.stderr
    assert result.figures["settle_up_ns"] == pytest.approx(answer(0.7), abs=1e-3)
    assert result.figures["settle_127_128_ns"] == pytest.approx(answer(0.7), abs=1e-3)
    assert result.figures["glitch_127_128_pvs"] == pytest.approx(area(0.7), rel=1e-3)
    assert result.figures["settle_down_ns"] == pytest.approx(answer(0.35), abs=1e-3)


def test_rising_edges_only(cases):
    time, _, clock = record(cases / "first_slow.dat")
    steps = parse_steps(STEPS)
    edges = clock_edges(time, clock, steps, 1.2)
    assert np.allclose(np.array(edges) * 1e9, [nominal * 1e9 + 0.15 for _, _, nominal in steps], atol=1e-6)


def test_supply_from_environment(cases, measure):
    result = measure("settling", "first_slow.dat", "--steps", STEPS,
                     environment={"SIGNOFF_DIR": str(cases), "SIGNOFF_VDD": "1.2"})
    assert result.status == 0, result.stderr
    assert result.figures["settle_up_ns"] == pytest.approx(answer(0.55), abs=1e-3)


# the bench's deck and step list

def bench_steps():
    config = tomllib.loads((ROOT / "signoff" / "mazethresh.toml").read_text())
    bench = next(bench for bench in config["bench"] if bench["name"] == "settling")
    words = shlex.split(bench["post"])
    return words[words.index("--steps") + 1]


def test_configuration_steps_follow_the_deck():
    steps = gen_benches.settling_steps()
    assert bench_steps() == gen_benches.step_list(steps)
    assert (ROOT / "benches" / "settling.sp").read_text() == gen_benches.settling_deck(steps)


def test_deck_visits_every_carry_both_ways():
    steps = parse_steps(bench_steps())
    assert {(before, after) for before, after, _ in steps} >= set(DIRECTIONS)
    assert steps[0][0] == 31 and len(steps) == 20
    holds = {(before, after): later[2] - nominal
             for (before, after, nominal), later in zip(steps, steps[1:])}
    assert all(hold == pytest.approx(20e-9) for hold in holds.values())


def test_deck_bits_follow_the_codes():
    # each code bit's source, read at every capturing edge, spells the step's new code
    deck = (ROOT / "benches" / "settling.sp").read_text()
    steps = gen_benches.settling_steps()
    for bit in range(8):
        line = next(line for line in deck.splitlines() if line.startswith(f"vcode{bit} "))
        values = line[line.index("pwl(") + 4:line.rindex(")")].split()
        times = [float(value.rstrip("n")) for value in values[0::2]]
        levels = [0 if value == "0" else 1 for value in values[1::2]]
        assert levels[0] == (31 >> bit) & 1
        for before, after, edge, _ in steps:
            assert np.interp(edge - 1, times, levels) == (after >> bit) & 1, (bit, after)
            assert np.interp(edge - 6, times, levels) == (before >> bit) & 1, (bit, before)


# records that must fail

def rewrite(cases, tmp_path, change, source="first_slow.dat"):
    table = np.loadtxt(cases / source)
    table = change(table)
    path = tmp_path / "changed.dat"
    synthetic.write_rows(path, table)
    return path


def test_still_moving_at_window_end_fails(cases, tmp_path, measure):
    def drift(table):
        late = table[:, 0] > 395e-9
        table[late, 1] += 4 * synthetic.LSB * (table[late, 0] - 395e-9) / 1e-9
        return table
    assert measure("settling", rewrite(cases, tmp_path, drift), "--steps", STEPS, "--vdd", 1.2).failed()


@pytest.mark.parametrize("before, after, tau", [(64, 63, 3.0), (191, 223, 3.0), (223, 224, 8.0)])
def test_slow_tail_fails(tmp_path, measure, before, after, tau):
    # each tail strays 0.01 LSB to 0.04 LSB from its final level over the last 2 ns of its hold
    taus = dict(synthetic.FIRST_SLOW)
    taus[(before, after)] = tau
    steps = synthetic.carry_steps(taus)
    path = tmp_path / "tail.dat"
    synthetic.write_record(path, *synthetic.exponential_steps(steps))
    assert measure("settling", path, "--steps", synthetic.step_list(steps), "--vdd", 1.2).failed()


def test_tail_within_steady_limit_passes(tmp_path, measure):
    # a 1.2 ns tail on a 10 ns hold strays 0.001 LSB over its last 2 ns
    taus = dict(synthetic.FIRST_SLOW)
    taus[(64, 63)] = 1.2
    steps = synthetic.carry_steps(taus)
    path = tmp_path / "tail.dat"
    synthetic.write_record(path, *synthetic.exponential_steps(steps))
    result = measure("settling", path, "--steps", synthetic.step_list(steps), "--vdd", 1.2)
    assert result.status == 0, result.stderr
    assert result.figures["settle_64_63_ns"] == pytest.approx(answer(1.2), abs=1e-3)


def test_moving_before_first_step_fails(cases, tmp_path, measure):
    def lead(table):
        early = (table[:, 0] > 18e-9) & (table[:, 0] < 20.2e-9)
        table[early, 1] += 0.05 * synthetic.LSB * np.sin(table[early, 0] / 0.3e-9)
        return table
    result = measure("settling", rewrite(cases, tmp_path, lead), "--steps", STEPS, "--vdd", 1.2)
    assert result.failed()
    assert "before the first step" in result.stderr


@pytest.mark.parametrize("hold", [10, 30])
def test_major_carry_not_held_20_ns_fails(tmp_path, measure, hold):
    steps = synthetic.carry_steps(synthetic.FIRST_SLOW)
    index = next(number for number, step in enumerate(steps) if step[:2] == (127, 128))
    steps = steps[:index + 1] + [(before, after, nominal + hold - 20, tau) for before, after, nominal, tau
                                 in steps[index + 1:]]
    path = tmp_path / "held.dat"
    synthetic.write_record(path, *synthetic.exponential_steps(steps))
    result = measure("settling", path, "--steps", synthetic.step_list(steps), "--vdd", 1.2)
    assert result.failed()
    assert "127:128" in result.stderr and "held" in result.stderr


def test_missing_clock_edge_fails(cases, tmp_path, measure):
    def stop_clock(table):
        table[table[:, 0] > 245e-9, 3] = 0
        return table
    assert measure("settling", rewrite(cases, tmp_path, stop_clock), "--steps", STEPS, "--vdd", 1.2).failed()


def test_steps_beyond_record_fail(cases, measure):
    assert measure("settling", cases / "first_slow.dat", "--steps", STEPS + ",223:222@400", "--vdd", 1.2).failed()


def test_time_columns_differ_fails(cases, tmp_path, measure):
    def shift(table):
        table[:, 2] += 1e-12
        return table
    assert measure("settling", rewrite(cases, tmp_path, shift), "--steps", STEPS, "--vdd", 1.2).failed()


def test_time_reversed_fails(cases, tmp_path, measure):
    def swap(table):
        table[[100, 101]] = table[[101, 100]]
        return table
    assert measure("settling", rewrite(cases, tmp_path, swap), "--steps", STEPS, "--vdd", 1.2).failed()


def test_output_moving_against_the_steps_fails(cases, tmp_path, measure):
    def mirror(table):
        table[:, 1] = 2 * table[0, 1] - table[:, 1]
        return table
    result = measure("settling", rewrite(cases, tmp_path, mirror), "--steps", STEPS, "--vdd", 1.2)
    assert result.failed()
    assert "moves the output" in result.stderr


@pytest.mark.parametrize("steps", [
    STEPS.replace("31:63@50,", "31:62@50,").replace("63:64@70", "62:64@70"),
    STEPS.rsplit(",", 1)[0],
    STEPS.replace("31:63@50,63:64@70,64:63@90,", "31:63@50,"),
    STEPS.replace("32:31@40,31:63@50", "32:31@40,32:63@50"),
    STEPS.replace("@380", ""),
    STEPS.replace("31:32@20", "31-32@20"),
    STEPS.replace("@40,", "@60,", 1),
    STEPS.replace("31:32@20,32:31@40", "31:31@20,31:31@40"),
    STEPS.replace("223:224@360,224:223@380", "223:300@360,300:223@380"),
    "",
])
def test_bad_step_list_fails(cases, measure, steps):
    assert measure("settling", cases / "first_slow.dat", "--steps", steps, "--vdd", 1.2).failed()


def test_step_list_required(cases, measure):
    assert measure("settling", cases / "first_slow.dat", "--vdd", 1.2).failed()


@pytest.mark.parametrize("kind", ["token", "three_columns", "five_columns", "nan"])
def test_garbled_record_fails(cases, tmp_path, measure, kind):
    lines = (cases / "first_slow.dat").read_text().splitlines()
    fields = lines[500].split()
    if kind == "token":
        fields[1] = "0.5x"
    elif kind == "three_columns":
        fields = fields[:3]
    elif kind == "five_columns":
        fields.append("0")
    elif kind == "nan":
        fields[3] = "nan"
    lines[500] = " ".join(fields)
    path = tmp_path / "garbled.dat"
    path.write_text("\n".join(lines) + "\n")
    assert measure("settling", path, "--steps", STEPS, "--vdd", 1.2).failed()


def test_empty_and_missing_records_fail(tmp_path, measure):
    (tmp_path / "empty.dat").write_text("")
    assert measure("settling", tmp_path / "empty.dat", "--steps", STEPS, "--vdd", 1.2).failed()
    assert measure("settling", tmp_path / "absent.dat", "--steps", STEPS, "--vdd", 1.2).failed()


def test_missing_supply_fails(cases, measure):
    assert measure("settling", cases / "first_slow.dat", "--steps", STEPS).failed()


# the supply-feed record

def test_feed_deck_adds_a_full_window_step_on_the_feed():
    steps = gen_benches.feed_steps(gen_benches.settling_steps())
    assert [step[:2] for step in steps[-3:]] == [(223, 0), (0, 255), (255, 0)]
    assert [step[3] for step in steps[-3:]] == [20.0, 40.0, 40.0]
    deck = gen_benches.settling_deck(steps, 2.0)
    assert "rfeed_vdd vdd vdd_ip 2\n" in deck and "rfeed_vss vss_ip vss 2\n" in deck
    assert "+ pad out decision vdd_ip vss_ip mazethresh_top" in deck
    assert "xcode0 code0 icode0 vdd vss sg13g2_buf_1" in deck
    # the charge of each full-window step is taken over its first two periods against the next two
    assert "let feed_current = (v(vdd) - v(vdd_ip)) / 2" in deck
    assert "q_rise_step integ feed_current from=445n to=465n" in deck
    assert "q_rise_quiet integ feed_current from=465n to=485n" in deck
    assert "q_fall_step integ feed_current from=485n to=505n" in deck
    assert "tran 10p 525n 0 100p" in deck
    # the signed-off deck keeps the ideal rails
    assert "rfeed" not in gen_benches.settling_deck(gen_benches.settling_steps())


def test_record_configurations():
    from scripts import record_configs
    text = (ROOT / "signoff" / "mazethresh.toml").read_text()
    resistive = record_configs.resistive(text)
    assert 'name = "mazethresh_rc"' in resistive and 'parasitics = "rc"\n' in resistive
    assert "dac_ladder_merged" not in resistive
    fed = record_configs.feed(text, "build/feed.sp", "31:32@25")
    assert 'deck = "build/feed.sp"' in fed and "--steps 31:32@25 --lead 0.5 --steady-lsb 0.1\"" in fed
    assert fed.count("settle.dat --steps") == 1 and "benches/settling.sp" not in fed
    with pytest.raises(record_configs.ConfigError):
        record_configs.resistive(text.replace('parasitics = "c"', 'parasitics = "rc"'))
    with pytest.raises(record_configs.ConfigError):
        record_configs.feed(text + '\nname = "mazethresh"\n', "build/feed.sp", "31:32@25")


# a supply feed's clock kicks, 2 LSB at every edge

def kicked_record(tmp_path):
    steps = synthetic.carry_steps(synthetic.FIRST_SLOW)
    end = (steps[-1][2] + 20) * synthetic.NS
    time, output, clocks = synthetic.exponential_steps(steps, extra=synthetic.kick_corners(end))
    path = tmp_path / "kicked.dat"
    synthetic.write_record(path, time, synthetic.kicked(time, output, 2.0), clocks)
    return path, synthetic.step_list(steps)


def test_kicks_fail_the_steady_check(tmp_path, measure):
    path, steps = kicked_record(tmp_path)
    result = measure("settling", path, "--steps", steps, "--vdd", 1.2)
    assert result.failed()
    assert "before the first step" in result.stderr


def test_kicks_with_a_lead_and_a_looser_steady_check(tmp_path, measure):
    path, steps = kicked_record(tmp_path)
    result = measure("settling", path, "--steps", steps, "--vdd", 1.2, "--lead", 0.5, "--steady-lsb", 0.05)
    assert result.status == 0, result.stderr
    # the last kick of a 20 ns hold falls through 0.5 LSB 0.3 ns after its peak, 15.4 ns after the edge,
    # and that of a 10 ns hold 5.4 ns after it
    assert result.figures["settle_31_32_ns"] == pytest.approx(15.4, abs=1e-3)
    assert result.figures["settle_32_31_ns"] == pytest.approx(5.4, abs=1e-3)
    assert result.figures["settle_carry_peak_ns"] == pytest.approx(15.4, abs=1e-3)
    # the kicks lift the output, beyond the level of a rising step and short of a falling one
    assert result.figures["tail_127_128_lsb"] == pytest.approx(2.0, abs=1e-3)
    assert result.figures["tail_128_127_lsb"] == pytest.approx(-2.0, abs=1e-3)


@pytest.mark.parametrize("option", [["--lead", "-1"], ["--lead", "6"], ["--steady-lsb", "0"], ["--steady-lsb", "2"],
                                    ["--lead", "x"]])
def test_bad_record_options_fail(cases, measure, option):
    assert measure("settling", cases / "first_slow.dat", "--steps", STEPS, "--vdd", 1.2, *option).failed()
