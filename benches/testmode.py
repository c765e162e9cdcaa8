#!/usr/bin/env python3
import bisect
import pathlib
import string
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mazethresh import icarus, spice  # noqa: E402

HARNESS = ROOT / "benches" / "testmode" / "harness.sp"
LOGIC = ROOT / "benches" / "testmode" / "logic.sp"
TOP = ROOT / "circuits" / "mazethresh_top.spice"
VVP = ROOT / "build" / "rtl" / "test_sar_testmode.vvp"
RTL_SOURCES = [ROOT / "rtl" / "test_sar.sv", ROOT / "rtl" / "test_sar_cosim.sv"]

# forced levels in the order converted, as (code, fraction of the way to the next code).
# ABOVE_TOP lies beyond the specification's full-scale error, so its search must end clipped at
# 255, and the level after it, just below the 127/128 transition, starts from the rest that
# follows that search.
ABOVE_TOP = (255, None)
ABOVE_TOP_LSB = 4.0
LEVELS = [(12, 0.02), (160, 0.98), (243, 0.98), ABOVE_TOP, (127, 0.98)]
KICK_LEVELS = {"kick_low_mv": 0, "kick_mid_mv": 4, "kick_high_mv": 2}

# test_sar's outputs after reset release and the mode synchronisers, before the first start
LOGIC_CHECK = 95.0
LOGIC_NODES = ["s_observe", "s_convert"] + [f"s_trial{bit}" for bit in range(7, -1, -1)]
REST_CODE = 128

# test_sar timing in ns; source clock edges rise at 5 ns + k 10 ns
PERIOD = 10.0
BIT = 6 * PERIOD
CAL_DECISIONS = 8
CONVERSION = 8 * BIT
ACCEPT = 25.0  # start rising at a falling edge is taken on the third rising edge
RESET_RELEASE = 20.0

# observe pass
FIRST_HOLD = 200.0
HOLD = 120.0
STEP_HOLD = 50.0
SETTLE_WINDOW = 5.0
SETTLE_LSB = 0.03

# reltol 1e-3 read the observe levels within 10 nV of reltol 1e-4 at tt, in half the time
RELTOL = "1e-3"

# ngspice cuts trtol from 7 to 1 once XSPICE devices are present, and every clock edge then takes
# about 40 steps. ngspice reads xtrtol again at each resume, so a pass can relax the truncation
# test between stops.
LOOSE = "set xtrtol=100"
TIGHT = "unset xtrtol"

# The observe pass reads settled levels only, and the relaxed test with a looser chgtol moved no
# level by more than 10 nV at tt and 1 uV at slow.
OBSERVE_SETTINGS = [LOOSE, f"option reltol={RELTOL} chgtol=1e-13"]
OBSERVE_MAX_STEP = 2.0

# The convert pass keeps trtol at 1 through each edge that ends a bit, and from the edge that
# captures the trial until the comparator has decided, since a relaxed test throughout moved
# results by up to 13 codes. In between only the clock tree and the flip-flops move.
CONVERT_SETTINGS = [LOOSE, f"option reltol={RELTOL}"]
CONVERT_MAX_STEP = 1.0
TIGHT_BEFORE = 2.0
LOOSE_AFTER = 3.0
TIGHT_CAPTURE = 8.0
DECIDED_CHECKS = [24.0, 29.0, 37.0, 47.0]

# calibrate pass
SPAN_LSB = 16.0
READ_AFTER = 2.0


class BenchError(Exception):
    pass


def need(name):
    return spice.need(name, BenchError)


def pwl(points):
    # points: (time ns, level) pairs; steps take 0.1 ns
    text = []
    last = None
    for time, level in points:
        if last is not None and level != last:
            text.append(f"{time:.3f}n {last:g} {time + 0.1:.3f}n {level:g}")
        elif last is None:
            text.append(f"0 {level:g}")
        last = level
    return " ".join(text)


def code_sources(schedule, vdd):
    # schedule: (start ns, code) in time order
    lines = []
    for bit in range(8):
        points = [(time, vdd if (code >> bit) & 1 else 0.0) for time, code in schedule]
        lines.append(f"vcode{bit} code{bit}_src 0 pwl({pwl(points)})")
        lines.append(f"xcode{bit} code{bit} code{bit}_src vdd 0 sg13g2_buf_1")
    return "\n".join(lines)


def check_logic_build():
    if not VVP.is_file():
        raise BenchError(f"{VVP} is missing; run make rtl")
    built = VVP.stat().st_mtime
    for source in RTL_SOURCES:
        if source.stat().st_mtime > built:
            raise BenchError(f"{VVP} is older than {source.name}; run make rtl")


def stage_logic(workdir, binary=VVP):
    return icarus.cosim_copy(binary, workdir, BenchError)


def logic_block(vvp, vdd):
    return string.Template(LOGIC.read_text()).substitute({"vvp": vvp, "half": f"{vdd / 2:g}", "vdd": f"{vdd:g}"})


def write_deck(workdir, name, fields):
    text = string.Template(HARNESS.read_text()).substitute(fields)
    path = workdir / f"{name}.sp"
    path.write_text(text)
    return path


def logic_check(analysis, mode_node, vdd):
    # a d_cosim model that did not load leaves every logic output low, so the deck quits at once
    # when the pass's mode output is low instead of simulating on without logic
    names = [f"{node}_seen" for node in LOGIC_NODES]
    return [
        f"stop when time = {LOGIC_CHECK:.3f}n",
        analysis,
        "let n = length(time) - 1",
        "let now = time[n]",
        *[f"let {name} = v({node})[n]" for name, node in zip(names, LOGIC_NODES)],
        "echo tm logic $&now " + " ".join(f"$&{name}" for name in names),
        f"if v({mode_node})[n] < {vdd / 2:g}",
        "  quit 1",
        "end",
        "delete all",
    ]


def load_error(text, errors):
    # the line with which d_cosim reports a build that it could not open, or None
    lines = [line.strip() for line in errors.splitlines() if "Unable to open input file" in line]
    lines += [line.strip() for line in text.splitlines() if "mismatched XSPICE/co-simulator" in line]
    return lines[0] if lines else None


def cosim_failure(text, errors):
    # d_cosim often hangs at the first time step after a failed load, so the run stops at once
    line = load_error(text, errors)
    return f"test_sar's co-simulation did not load ({line})" if line else None


def check_logic(text, errors, mode_node, vdd):
    # the logic record of a deck: the pass's mode output high, the other low, the trial at its rest
    line = load_error(text, errors)
    cause = f" ({line})" if line else ""
    rows = records(text, "logic", 1 + len(LOGIC_NODES))
    if len(rows) != 1:
        raise BenchError(f"{len(rows)} readings of test_sar's outputs after reset, 1 expected{cause}")
    now, *levels = rows[0]
    if abs(now * 1e9 - LOGIC_CHECK) > 0.5:
        raise BenchError(f"test_sar's outputs read at {now * 1e9:.2f} ns, not {LOGIC_CHECK:.2f} ns")
    bits = dict(zip(LOGIC_NODES, (int(level > vdd / 2) for level in levels)))
    other = "s_convert" if mode_node == "s_observe" else "s_observe"
    if not bits[mode_node] or bits[other]:
        raise BenchError(f"test_sar's co-simulation did not load: {mode_node} reads {bits[mode_node]} and "
                         f"{other} {bits[other]} after reset{cause}")
    trial = sum(bits[f"s_trial{bit}"] << bit for bit in range(8))
    if trial != REST_CODE:
        raise BenchError(f"test_sar's trial reads {trial} after reset, not {REST_CODE}")


def run_ngspice(deck, mode_node, vdd):
    # a deck that fails before the logic is read keeps its own error
    failure = None
    try:
        spice.run(deck, 3600, BenchError, watch=cosim_failure)
    except BenchError as error:
        failure = error
    text = spice.read(deck.with_suffix(".log"))
    if failure and not records(text, "logic", 1 + len(LOGIC_NODES)):
        raise failure
    check_logic(text, spice.read(deck.with_suffix(".err")), mode_node, vdd)
    if failure:
        raise failure
    return text


def records(text, tag, fields):
    # lines written by the deck's echo: "tm TAG value ..."
    rows = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "tm" or words[1] != tag:
            continue
        if len(words) != 2 + fields:
            raise BenchError(f"garbled record: {line.strip()}")
        try:
            rows.append([float(word) for word in words[2:]])
        except ValueError:
            raise BenchError(f"garbled record: {line.strip()}") from None
    return rows


def common_fields(env, name):
    vdd = env["vdd"]
    return {
        "pass": name,
        "header": env["header"],
        "netlist": env["netlist"],
        "top": str(TOP),
        "stdcells": str(spice.stdcells(BenchError)),
        "vdd": f"{vdd:g}",
        "logic": logic_block(env["vvp"], vdd),
        "rst_pwl": pwl([(0.0, 0.0), (RESET_RELEASE, vdd)]),
    }


def read_at(times, values, when):
    # linear interpolation on the saved waveform
    index = bisect.bisect_left(times, when)
    if index <= 0 or index >= len(times):
        raise BenchError(f"no waveform at {when * 1e9:.1f} ns")
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return v0 + (v1 - v0) * (when - t0) / (t1 - t0)


def load_waveform(path, columns):
    # wrdata writes a time column before each vector
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    times, data = [], [[] for _ in range(columns)]
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * columns:
            raise BenchError(f"garbled waveform line in {path.name}: {line.strip()}")
        numbers = [float(word) for word in words]
        times.append(numbers[0])
        for column in range(columns):
            data[column].append(numbers[2 * column + 1])
    if len(times) < 10:
        raise BenchError(f"{path.name} holds {len(times)} points")
    return times, data


def observe_pass(env, workdir):
    vdd = env["vdd"]
    lsb = vdd / 1020
    codes = sorted({128} | {code for code, _ in transitions()} | {code + 1 for code, _ in transitions()})
    schedule, readings = [], []
    time = 0.0
    for index, code in enumerate(codes):
        if index == 0:
            hold = FIRST_HOLD
        elif code - codes[index - 1] == 1:
            hold = STEP_HOLD
        else:
            hold = HOLD
        schedule.append((time, code))
        time += hold
        readings.append((code, time - 1.0))
    end = time

    fields = common_fields(env, "observe")
    fields.update({
        "settings": "\n".join(OBSERVE_SETTINGS),
        "mode1_pwl": pwl([(0.0, 0.0)]),
        "mode0_pwl": pwl([(0.0, vdd)]),
        "start_pwl": pwl([(0.0, 0.0)]),
        "cal_pwl": pwl([(0.0, 0.0)]),
        "code_sources": code_sources(schedule, vdd),
        "tester": "* released: the voltmeter reads the pad, 1 pF of tester\nct pad 0 1p",
        "saves": " ".join(["v(pad) v(out)", *(f"v({node})" for node in LOGIC_NODES)]),
        "control": "\n".join([
            *logic_check(f"tran 0.5n {end:.1f}n 0 {OBSERVE_MAX_STEP:g}n", "s_observe", vdd),
            "resume",
            "wrdata observe.dat v(pad) v(out)",
        ]),
    })
    deck = write_deck(workdir, "observe", fields)
    run_ngspice(deck, "s_observe", vdd)
    times, (pad, out) = load_waveform(workdir / "observe.dat", 2)

    levels = {}
    for code, when in readings:
        now = read_at(times, pad, when * 1e-9)
        before = read_at(times, pad, (when - SETTLE_WINDOW) * 1e-9)
        if abs(now - before) > SETTLE_LSB * lsb:
            raise BenchError(f"pad still moves {abs(now - before) / lsb:.3f} LSB at code {code}")
        if not vdd / 3 - 20 * lsb < now < vdd * 7 / 12 + 20 * lsb:
            raise BenchError(f"pad reads {now:.4f} V at code {code}, outside the window")
        levels[code] = now
    for code, _ in transitions():
        if levels[code + 1] <= levels[code]:
            raise BenchError(f"DAC({code + 1}) is not above DAC({code})")
    return levels


def convert_pass(env, workdir, levels):
    vdd = env["vdd"]
    lsb = vdd / 1020
    half = vdd / 2
    dac128 = levels[128]

    # schedule
    cal_accept = 100.0 + ACCEPT
    decision_reads = [cal_accept + BIT * (index + 1) + READ_AFTER for index in range(CAL_DECISIONS)]
    accepts = [cal_accept + BIT * CAL_DECISIONS + PERIOD]
    for _ in LEVELS[1:]:
        accepts.append(accepts[-1] + CONVERSION + PERIOD)
    result_reads = [accept + CONVERSION + READ_AFTER for accept in accepts]
    end = result_reads[-1] + 5.0

    start_points = [(0.0, 0.0), (100.0, vdd), (130.0, 0.0)]
    for accept in accepts:
        start_points += [(accept - ACCEPT, vdd), (accept - ACCEPT + 30.0, 0.0)]
    targets = [level_voltage(levels, level, vdd) for level in LEVELS]

    bits = [cal_accept + BIT * index for index in range(CAL_DECISIONS)]
    bits += [accept + BIT * index for accept in accepts for index in range(8)]
    steps = step_control(bits, accepts)

    control = [
        f"let half = {half:.6g}",
        f"let low = {dac128 - SPAN_LSB * lsb:.9g}",
        f"let high = {dac128 + SPAN_LSB * lsb:.9g}",
        "let middle = (low + high) / 2",
        "alter vtester dc = $&middle",
        *logic_check(f"tran 0.5n {end:.1f}n 0 {CONVERT_MAX_STEP:g}n", "s_convert", vdd),
    ]

    # bisection on the calibration decisions, pad moved in each reset phase
    for index, when in enumerate(decision_reads):
        control += steps_before(steps, when)
        control += stop_at(when, [
            "let n = length(time) - 1",
            "let now = time[n]",
            "let seen = v(decision)[n]",
            f"echo tm decision {index} $&middle $&seen $&now",
            "if seen > half",
            "  let low = middle",
            "else",
            "  let high = middle",
            "end",
            "let middle = (low + high) / 2",
            "alter vtester dc = $&middle",
        ])
    control += [
        "let flip = (low + high) / 2",
        f"let offset = {dac128:.9g} - flip",
        "let ones = 32*v(ones5)[n] + 16*v(ones4)[n] + 8*v(ones3)[n] + 4*v(ones2)[n] + 2*v(ones1)[n] + v(ones0)[n]",
        "let finished = v(done)[n]",
        "echo tm calibration $&flip $&offset $&ones $&finished",
    ]

    # conversions, each pad corrected by the offset
    for index, (target, when) in enumerate(zip(targets, result_reads)):
        control += [
            f"let forced = {target:.9g} - offset",
            "alter vtester dc = $&forced",
        ]
        control += steps_before(steps, when)
        control += stop_at(when, [
            "let n = length(time) - 1",
            "let now = time[n]",
            "let code = 128*v(result7)[n] + 64*v(result6)[n] + 32*v(result5)[n] + 16*v(result4)[n]"
            " + 8*v(result3)[n] + 4*v(result2)[n] + 2*v(result1)[n] + v(result0)[n]",
            "let finished = v(done)[n]",
            "let running = v(busy)[n]",
            "let flagged = v(clipped)[n]",
            f"echo tm result {index} $&forced $&code $&finished $&running $&flagged $&now",
        ])
    control += [
        "resume",
        "wrdata convert.dat v(out) v(xdut.inm) v(clk_cmp) v(xdut.xcmp.op) v(xdut.xcmp.om)",
    ]

    fields = common_fields(env, "convert")
    fields.update({
        "settings": "\n".join(CONVERT_SETTINGS),
        "mode1_pwl": pwl([(0.0, vdd)]),
        "mode0_pwl": pwl([(0.0, 0.0)]),
        "start_pwl": pwl(start_points),
        "cal_pwl": pwl([(0.0, vdd), (cal_accept + 10.0, 0.0)]),
        "code_sources": code_sources([(0.0, 0)], vdd),
        "tester": "* forcing: 50 Ohm into 1 pF\nvtester tester 0 dc 0\nrtester tester pad 50\nct pad 0 1p",
        "saves": "v(pad) v(out) v(xdut.inm) v(clk_cmp) v(decision) v(xdut.xcmp.op) v(xdut.xcmp.om)"
                 " v(result7) v(result6) v(result5) v(result4) v(result3) v(result2) v(result1) v(result0)"
                 " v(busy) v(done) v(clipped) v(ones5) v(ones4) v(ones3) v(ones2) v(ones1) v(ones0) "
                 + " ".join(f"v({node})" for node in LOGIC_NODES),
        "control": "\n".join(control),
    })
    deck = write_deck(workdir, "convert", fields)
    text = run_ngspice(deck, "s_convert", vdd)

    # calibration
    decisions = records(text, "decision", 4)
    if len(decisions) != CAL_DECISIONS:
        raise BenchError(f"{len(decisions)} calibration decisions read, {CAL_DECISIONS} expected")
    for (index, _, _, now), when in zip(decisions, decision_reads):
        if abs(now * 1e9 - when) > 0.5:
            raise BenchError(f"decision {int(index)} read at {now * 1e9:.2f} ns, not {when:.2f} ns")
    calibration = records(text, "calibration", 4)
    if len(calibration) != 1:
        raise BenchError("calibration record missing")
    flip, offset, ones, finished = calibration[0]
    seen_ones = sum(1 for row in decisions if row[2] > half)
    if finished < 0.5:
        raise BenchError("test_sar did not finish the calibration")
    if round(ones) != seen_ones:
        raise BenchError(f"test_sar counted {ones:.0f} ones, the bench saw {seen_ones}")
    if seen_ones in (0, CAL_DECISIONS):
        raise BenchError("the flip point lies outside the bisection span")

    # conversions
    results = records(text, "result", 7)
    if len(results) != len(LEVELS):
        raise BenchError(f"{len(results)} conversions read, {len(LEVELS)} expected")
    read = []
    for (index, forced, code, finished, running, flagged, now), level, when in zip(results, LEVELS, result_reads):
        if abs(now * 1e9 - when) > 0.5:
            raise BenchError(f"result {int(index)} read at {now * 1e9:.2f} ns, not {when:.2f} ns")
        if finished < 0.5 or running > 0.5:
            raise BenchError(f"conversion {int(index)} did not finish")
        read.append((code, flagged))
        print(f"{describe(level)}: pad {forced:.6f} V, result {round(code)}, clipped {round(flagged)}",
              file=sys.stderr)

    # kickback on inp - inm before the latch decides
    times, (out, inm, clk_cmp, op, om) = load_waveform(workdir / "convert.dat", 5)
    kicks = {}
    for name, index in KICK_LEVELS.items():
        rise = (accepts[index] + 7 * BIT + 2 * PERIOD) * 1e-9
        kicks[name] = kick(times, out, inm, clk_cmp, op, om, rise, half, vdd)
    return peak_code_error(read, [expected(level) for level in LEVELS]), offset, kicks


def stop_at(when, lines):
    return [f"stop when time = {when:.3f}n", "resume", *lines, "delete all"]


def step_control(bits, captured):
    # (time ns, lines) in time order: tight through the edge that starts each bit, relaxed until
    # the edge that captures the trial, and relaxed again at the first check after clk_cmp rises
    # that finds op and om parted by half the supply. A search's first trial is captured on the
    # edge that starts it, and its bit stays tight until the comparator has decided.
    decided = [
        "let n = length(time) - 1",
        "let parted = abs(v(xdut.xcmp.op)[n] - v(xdut.xcmp.om)[n])",
        "if parted > half",
        f"  {LOOSE}",
        "end",
    ]
    steps = []
    for start in bits:
        steps.append((start - TIGHT_BEFORE, [TIGHT]))
        if start not in captured:
            steps.append((start + LOOSE_AFTER, [LOOSE]))
            steps.append((start + TIGHT_CAPTURE, [TIGHT]))
        steps += [(start + after, decided) for after in DECIDED_CHECKS]
        steps.append((start + BIT - TIGHT_BEFORE, [TIGHT]))
    merged = {}
    for when, lines in steps:
        merged.setdefault(round(when, 3), lines)
    return sorted(merged.items())


def steps_before(steps, when):
    # the control lines of the steps due before a read at when, taken off the list
    lines = []
    while steps and steps[0][0] < when:
        moment, actions = steps.pop(0)
        lines += stop_at(moment, actions)
    return lines


def transitions():
    return [level for level in LEVELS if level != ABOVE_TOP]


def level_voltage(levels, level, vdd):
    if level == ABOVE_TOP:
        return vdd * 7 / 12 + ABOVE_TOP_LSB * vdd / 1020
    code, fraction = level
    return levels[code] + fraction * (levels[code + 1] - levels[code])


def expected(level):
    return 255 if level == ABOVE_TOP else level[0]


def describe(level):
    return f"{ABOVE_TOP_LSB:g} LSB above code 255" if level == ABOVE_TOP else f"level {level[0]} + {level[1]:g}"


def peak_code_error(read, wanted):
    # worst |result - wanted code| over (result, clipped) pairs read as analog sums of bits. A level
    # beyond an end is judged by its flag: clipped must go with a result of 0 or 255 and with
    # nothing else, so the error at such a level is zero exactly when its search ended clipped there.
    if len(read) != len(wanted) or not read:
        raise BenchError(f"{len(read)} results for {len(wanted)} levels")
    errors = []
    for (code, flag), want in zip(read, wanted):
        if abs(code - round(code)) > 0.1 or not 0 <= round(code) <= 255:
            raise BenchError(f"result {code:.3f} is not a code")
        if abs(flag - round(flag)) > 0.1 or round(flag) not in (0, 1):
            raise BenchError(f"clipped reads {flag:.3f}")
        if round(flag) != int(round(code) in (0, 255)):
            raise BenchError(f"result {round(code)} with clipped {round(flag)}")
        errors.append(abs(round(code) - want))
    return max(errors)


def kick(times, out, inm, clk_cmp, op, om, rise, half, vdd):
    # largest move of inp - inm from the clk_cmp edge until op and om part by vdd/2
    first = bisect.bisect_left(times, rise - 1e-9)
    start = None
    for index in range(first, len(times)):
        if start is None and clk_cmp[index] > half:
            start = index
        if start is not None and abs(op[index] - om[index]) > half:
            stop = index
            break
    else:
        raise BenchError(f"no comparator edge or decision after {rise * 1e9:.1f} ns")
    if times[start] > rise + 2e-9:
        raise BenchError(f"clk_cmp rose at {times[start] * 1e9:.2f} ns, expected near {rise * 1e9:.2f} ns")
    base = out[start - 1] - inm[start - 1]
    return max(abs(out[index] - inm[index] - base) for index in range(start, stop + 1)) * 1e3


def main():
    try:
        env = {
            "workdir": pathlib.Path(need("SIGNOFF_DIR")),
            "header": need("SIGNOFF_HEADER"),
            "netlist": need("SIGNOFF_NETLIST"),
            "vdd": float(need("SIGNOFF_VDD")),
        }
        for key in ("header", "netlist"):
            if not pathlib.Path(env[key]).is_file():
                raise BenchError(f"{env[key]} is missing")
        check_logic_build()
        workdir = env["workdir"]
        workdir.mkdir(parents=True, exist_ok=True)
        env["vvp"] = stage_logic(workdir)

        levels = observe_pass(env, workdir)
        peak, offset, kicks = convert_pass(env, workdir, levels)
    except BenchError as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 1

    print(f"code_error_peak_lsb = {peak}")
    print(f"offset_mv = {offset * 1e3:.4f}")
    for name, value in kicks.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
