import importlib.util
import pathlib
import time

import pytest

from mazethresh import icarus

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("testmode", ROOT / "benches" / "testmode.py")
testmode = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(testmode)

VDD = 1.2


def test_records_known():
    text = "noise\ntm result 0 0.55 127 1 0 0 3.2e-07\ntm decision 1 0.5 1.2 2e-07\n"
    assert testmode.records(text, "result", 7) == [[0, 0.55, 127, 1, 0, 0, 3.2e-07]]
    assert testmode.records(text, "decision", 4) == [[1, 0.5, 1.2, 2e-07]]


@pytest.mark.parametrize("line", ["tm result 0 0.55 127 1 0 0", "tm result 0 0.55 x 1 0 0 3e-7"])
def test_records_garbled(line):
    with pytest.raises(testmode.BenchError):
        testmode.records(line, "result", 7)


def test_peak_code_error_both_orders():
    # the larger miss first, then last, and a sign swap of the smaller one
    assert testmode.peak_code_error([(10.0, 0.0), (128.0, 0.0)], [12, 127]) == 2
    assert testmode.peak_code_error([(128.0, 0.0), (10.0, 0.0)], [127, 12]) == 2
    assert testmode.peak_code_error([(126.0, 0.0), (13.0, 0.0)], [127, 12]) == 1


def test_peak_code_error_clipped_level():
    # a level above code 255 passes clipped at 255 only
    assert testmode.peak_code_error([(255.0, 1.0), (127.0, 0.0)], [255, 127]) == 0
    assert testmode.peak_code_error([(252.0, 0.0), (127.0, 0.0)], [255, 127]) == 3
    assert testmode.peak_code_error([(0.0, 1.0), (127.0, 0.0)], [255, 127]) == 255


@pytest.mark.parametrize("read, wanted", [
    ([(12.0, 0.0)], [12, 127]),
    ([(12.5, 0.0), (127.0, 0.0)], [12, 127]),
    ([], []),
    ([(255.0, 0.0)], [255]),
    ([(254.0, 1.0)], [255]),
    ([(0.0, 0.0)], [0]),
    ([(127.0, 0.5)], [127]),
])
def test_peak_code_error_bad_input(read, wanted):
    with pytest.raises(testmode.BenchError):
        testmode.peak_code_error(read, wanted)


def test_levels_known():
    # every forced level, and the one above the top beyond the specification's 2 LSB of full-scale error
    levels = {code: VDD / 3 + code * VDD / 1020 for code in range(256)}
    targets = [testmode.level_voltage(levels, level, VDD) for level in testmode.LEVELS]
    assert targets[0] == pytest.approx(levels[12] + 0.02 * VDD / 1020)
    assert targets[3] == pytest.approx(VDD * 7 / 12 + 4 * VDD / 1020)
    assert targets[3] > levels[255] + 3 * VDD / 1020
    assert [testmode.expected(level) for level in testmode.LEVELS] == [12, 160, 243, 255, 127]
    # the level just below the 127/128 transition comes right after the search that ends at 255
    assert testmode.LEVELS[-2:] == [testmode.ABOVE_TOP, (127, 0.98)]
    assert testmode.ABOVE_TOP not in testmode.transitions() and len(testmode.transitions()) == 4
    assert sorted(testmode.KICK_LEVELS.values()) == [0, 2, 4]


def test_read_at_interpolates():
    times = [0.0, 1e-9, 2e-9]
    values = [0.0, 1.0, 3.0]
    assert testmode.read_at(times, values, 1.5e-9) == pytest.approx(2.0)
    with pytest.raises(testmode.BenchError):
        testmode.read_at(times, values, 3e-9)


def test_load_waveform(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("".join(f"{k}e-9 {0.1 * k} {k}e-9 {0.2 * k}\n" for k in range(12)))
    times, (first, second) = testmode.load_waveform(good, 2)
    assert times[3] == pytest.approx(3e-9)
    assert (first[3], second[3]) == (pytest.approx(0.3), pytest.approx(0.6))

    short = tmp_path / "short.dat"
    short.write_text("".join(f"{k}e-9 {0.1 * k}\n" for k in range(12)))
    with pytest.raises(testmode.BenchError):
        testmode.load_waveform(short, 2)
    with pytest.raises(testmode.BenchError):
        testmode.load_waveform(tmp_path / "missing.dat", 2)


def waveform(step):
    # clk_cmp rises at 10 ns; inp - inm moves by step mV and back; op and om part at 12 ns
    times = [k * 0.5e-9 for k in range(40)]
    clk_cmp = [1.2 if t >= 10e-9 else 0.0 for t in times]
    inm = [0.5] * len(times)
    out = [0.5 + (step * 1e-3 if 10.5e-9 <= t <= 11e-9 else 0.0) for t in times]
    op = [1.2 if t >= 12e-9 else 0.0 for t in times]
    om = [0.0] * len(times)
    return times, out, inm, clk_cmp, op, om


@pytest.mark.parametrize("step", [3.0, -3.0])
def test_kick_known(step):
    times, out, inm, clk_cmp, op, om = waveform(step)
    assert testmode.kick(times, out, inm, clk_cmp, op, om, 10e-9, 0.6, 1.2) == pytest.approx(3.0)


def test_kick_without_decision():
    times, out, inm, clk_cmp, op, om = waveform(3.0)
    with pytest.raises(testmode.BenchError):
        testmode.kick(times, out, inm, clk_cmp, op, [1.2 if t >= 12e-9 else 0.0 for t in times], 10e-9, 0.6, 1.2)


# test_sar's outputs after reset

def logic_line(observe=0.0, convert=1.2, trial=128, now=95e-9):
    bits = [1.2 if trial >> bit & 1 else 0.0 for bit in range(7, -1, -1)]
    return "tm logic " + " ".join(f"{value:g}" for value in [now, observe, convert, *bits]) + "\n"


def test_check_logic_known():
    testmode.check_logic(logic_line(), "", "s_convert", VDD)
    testmode.check_logic(logic_line(observe=1.2, convert=0.0), "", "s_observe", VDD)


@pytest.mark.parametrize("text, mode, message", [
    (logic_line(convert=0.0), "s_convert", "did not load"),
    (logic_line(), "s_observe", "did not load"),
    (logic_line(observe=1.2), "s_convert", "did not load"),
    (logic_line(trial=0), "s_convert", "reads 0 after reset"),
    (logic_line(trial=255), "s_convert", "reads 255 after reset"),
    (logic_line(now=200e-9), "s_convert", "read at 200.00 ns"),
    ("", "s_convert", "0 readings"),
    (logic_line() * 2, "s_convert", "2 readings"),
    (logic_line().replace(" 1.2 ", " x ", 1), "s_convert", "garbled"),
])
def test_check_logic_fails(text, mode, message):
    with pytest.raises(testmode.BenchError, match=message):
        testmode.check_logic(text, "", mode, VDD)


def test_check_logic_names_the_cause():
    errors = "note\n/tmp/work.k9ew/test_sar.vvp: Unable to open input file.\n"
    with pytest.raises(testmode.BenchError, match="Unable to open input file"):
        testmode.check_logic(logic_line(convert=0.0), errors, "s_convert", VDD)


# test_sar loaded through d_cosim, logic alone, from folders whose paths hold capitals

LOAD_DECK = """test_sar through d_cosim, logic alone
vclk clk 0 pulse(0 1.2 4.95n 100p 100p 4.9n 10n)
vrst rst_src 0 pwl(0 0 20n 0 20.1n 1.2)
vmode1 mode1_src 0 1.2
vmode0 mode0_src 0 0
vstart start_src 0 0
vcal cal_src 0 0
vdecision decision_buf 0 0
{logic}
.control
set num_threads=1
save {saves}
{control}
.endc
.end
"""


def load_deck(folder, vvp):
    control = testmode.logic_check("tran 0.5n 150n", "s_convert", VDD) + ["resume", "echo tm finished"]
    deck = folder / "load.sp"
    deck.write_text(LOAD_DECK.format(logic=testmode.logic_block(vvp, VDD),
                                     saves=" ".join(f"v({node})" for node in testmode.LOGIC_NODES),
                                     control="\n".join(control)))
    return deck


@pytest.fixture
def capitals(tmp_path):
    # a build and a run folder under a folder named as mktemp -d often names one
    root = tmp_path / "Work.K9eW"
    run = root / "Run"
    run.mkdir(parents=True)
    binary = icarus.build(testmode.RTL_SOURCES, "test_sar_cosim", root / "Test_Sar.vvp", 120, testmode.BenchError)
    return binary, run


def test_cosim_loads_from_a_folder_with_capitals(capitals):
    binary, run = capitals
    name = testmode.stage_logic(run, binary)
    assert name == "test_sar.vvp" and (run / name).is_file()
    text = testmode.run_ngspice(load_deck(run, name), "s_convert", VDD)
    assert "tm finished" in text


@pytest.mark.parametrize("absolute", [True, False])
def test_cosim_that_does_not_load_fails_at_once(capitals, absolute):
    # the build's own path, which ngspice looks for in lower case, or a name that is not there.
    # d_cosim hangs in about half of such runs, and the watch must stop those too.
    binary, run = capitals
    vvp = str(binary) if absolute else "missing.vvp"
    deck = load_deck(run, vvp)
    started = time.monotonic()
    for _ in range(4):
        with pytest.raises(testmode.BenchError, match="did not load.*Unable to open input file"):
            testmode.run_ngspice(deck, "s_convert", VDD)
        assert "tm finished" not in deck.with_suffix(".log").read_text()
    assert time.monotonic() - started < 30


def test_logic_held_in_reset_fails_at_once(capitals):
    # test_sar loads but never leaves reset, so its mode output stays low at the check
    binary, run = capitals
    deck = load_deck(run, testmode.stage_logic(run, binary))
    deck.write_text(deck.read_text().replace("pwl(0 0 20n 0 20.1n 1.2)", "pwl(0 0)"))
    with pytest.raises(testmode.BenchError, match="did not load: s_convert reads 0 and s_observe 0"):
        testmode.run_ngspice(deck, "s_convert", VDD)
    assert "tm finished" not in deck.with_suffix(".log").read_text()


def test_cosim_failure_known():
    assert testmode.cosim_failure("Circuit: x\n", "") is None
    warning = "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 7/0."
    assert "7/0" in testmode.cosim_failure(f"start\n{warning}\n", "")
    assert "Unable to open" in testmode.cosim_failure(warning, "a.vvp: Unable to open input file.")


def test_stage_logic_needs_the_build(tmp_path):
    with pytest.raises(testmode.BenchError, match="missing"):
        testmode.stage_logic(tmp_path, tmp_path / "none.vvp")


# step control of the convert pass

def test_step_control_known():
    steps = testmode.step_control([125.0, 185.0], [185.0])
    assert [when for when, _ in steps] == [123.0, 128.0, 133.0, 149.0, 154.0, 162.0, 172.0, 183.0,
                                           209.0, 214.0, 222.0, 232.0, 243.0]
    kinds = {when: lines for when, lines in steps}
    assert kinds[123.0] == kinds[133.0] == kinds[183.0] == kinds[243.0] == [testmode.TIGHT]
    assert kinds[128.0] == [testmode.LOOSE]
    for when in (149.0, 154.0, 162.0, 172.0, 209.0):
        text = "\n".join(kinds[when])
        assert "xcmp.op" in text and "parted > half" in text and testmode.LOOSE in text


def test_step_control_tight_through_every_trial_change():
    # every edge that changes or captures a trial, and each clk_cmp rise, falls in a tight span
    bits = [125.0 + testmode.BIT * index for index in range(4)]
    steps = testmode.step_control(bits, [bits[2]])

    def tight_at(moment):
        # checks loosen only once the comparator has decided, so they are left out here
        fixed = [lines for when, lines in steps if when <= moment and lines in ([testmode.TIGHT], [testmode.LOOSE])]
        return fixed[-1] == [testmode.TIGHT]

    for start in bits:
        for edge in (start, start + testmode.PERIOD, start + 2 * testmode.PERIOD):
            assert tight_at(edge + 0.5), edge
    assert not tight_at(bits[1] + 5.5) and tight_at(bits[2] + 5.5)


def test_steps_before_takes_due_steps_in_order():
    steps = [(10.0, ["a"]), (20.0, ["b"]), (30.0, ["c"])]
    lines = testmode.steps_before(steps, 25.0)
    assert lines == ["stop when time = 10.000n", "resume", "a", "delete all",
                     "stop when time = 20.000n", "resume", "b", "delete all"]
    assert steps == [(30.0, ["c"])]
    assert testmode.steps_before(steps, 5.0) == [] and len(steps) == 1
