#!/usr/bin/env python3
import bisect
import pathlib
import string
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mazethresh import spice  # noqa: E402

HARNESS = ROOT / "benches" / "testmode" / "harness.sp"
TOP = ROOT / "circuits" / "mazethresh_top.spice"
VVP = ROOT / "build" / "rtl" / "test_sar_testmode.vvp"
RTL_SOURCES = [ROOT / "rtl" / "test_sar.sv", ROOT / "rtl" / "test_sar_cosim.sv"]

# forced levels as (code, fraction of the way to the next code)
LEVELS = [(12, 0.02), (127, 0.5), (160, 0.98), (243, 0.98)]
KICK_LEVELS = {"kick_low_mv": 0, "kick_mid_mv": 1, "kick_high_mv": 3}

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


def write_deck(workdir, name, fields):
    text = string.Template(HARNESS.read_text()).substitute(fields)
    path = workdir / f"{name}.sp"
    path.write_text(text)
    return path


def run_ngspice(workdir, deck):
    return spice.run(deck, 3600, BenchError)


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
        "half": f"{vdd / 2:g}",
        "vvp": str(VVP),
        "rst_pwl": pwl([(0.0, 0.0), (RESET_RELEASE, vdd)]),
        "reltol": RELTOL,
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
    codes = sorted({128} | {code for code, _ in LEVELS} | {code + 1 for code, _ in LEVELS})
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
        "mode1_pwl": pwl([(0.0, 0.0)]),
        "mode0_pwl": pwl([(0.0, vdd)]),
        "start_pwl": pwl([(0.0, 0.0)]),
        "cal_pwl": pwl([(0.0, 0.0)]),
        "code_sources": code_sources(schedule, vdd),
        "tester": "* released: the voltmeter reads the pad, 1 pF of tester\nct pad 0 1p",
        "saves": "v(pad) v(out)",
        "control": "\n".join([
            f"tran 0.5n {end:.1f}n",
            "wrdata observe.dat v(pad) v(out)",
        ]),
    })
    deck = write_deck(workdir, "observe", fields)
    run_ngspice(workdir, deck)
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
    for code, _ in LEVELS:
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
    targets = [levels[code] + fraction * (levels[code + 1] - levels[code]) for code, fraction in LEVELS]

    control = [
        f"let half = {half:.6g}",
        f"let low = {dac128 - SPAN_LSB * lsb:.9g}",
        f"let high = {dac128 + SPAN_LSB * lsb:.9g}",
        "let middle = (low + high) / 2",
        "alter vtester dc = $&middle",
    ]

    # bisection on the calibration decisions, pad moved in each reset phase
    for index, when in enumerate(decision_reads):
        control.append(f"stop when time = {when:.3f}n")
        control.append(f"tran 0.5n {end:.1f}n" if index == 0 else "resume")
        control += [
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
            "delete all",
        ]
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
            f"stop when time = {when:.3f}n",
            "resume",
            "let n = length(time) - 1",
            "let now = time[n]",
            "let code = 128*v(result7)[n] + 64*v(result6)[n] + 32*v(result5)[n] + 16*v(result4)[n]"
            " + 8*v(result3)[n] + 4*v(result2)[n] + 2*v(result1)[n] + v(result0)[n]",
            "let finished = v(done)[n]",
            "let running = v(busy)[n]",
            "let flagged = v(clipped)[n]",
            f"echo tm result {index} $&forced $&code $&finished $&running $&flagged $&now",
            "delete all",
        ]
    control += [
        "resume",
        "wrdata convert.dat v(out) v(xdut.inm) v(clk_cmp) v(xdut.xcmp.op) v(xdut.xcmp.om)",
    ]

    fields = common_fields(env, "convert")
    fields.update({
        "mode1_pwl": pwl([(0.0, vdd)]),
        "mode0_pwl": pwl([(0.0, 0.0)]),
        "start_pwl": pwl(start_points),
        "cal_pwl": pwl([(0.0, vdd), (cal_accept + 10.0, 0.0)]),
        "code_sources": code_sources([(0.0, 0)], vdd),
        "tester": "* forcing: 50 Ohm into 1 pF\nvtester tester 0 dc 0\nrtester tester pad 50\nct pad 0 1p",
        "saves": "v(pad) v(out) v(xdut.inm) v(clk_cmp) v(decision) v(xdut.xcmp.op) v(xdut.xcmp.om)"
                 " v(result7) v(result6) v(result5) v(result4) v(result3) v(result2) v(result1) v(result0)"
                 " v(busy) v(done) v(clipped) v(ones5) v(ones4) v(ones3) v(ones2) v(ones1) v(ones0)",
        "control": "\n".join(control),
    })
    deck = write_deck(workdir, "convert", fields)
    text = run_ngspice(workdir, deck)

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
    codes = []
    for (index, forced, code, finished, running, flagged, now), (direct, _), when in zip(results, LEVELS, result_reads):
        if abs(now * 1e9 - when) > 0.5:
            raise BenchError(f"result {int(index)} read at {now * 1e9:.2f} ns, not {when:.2f} ns")
        if finished < 0.5 or running > 0.5:
            raise BenchError(f"conversion {int(index)} did not finish")
        codes.append(code)
        print(f"level {direct}+: pad {forced:.6f} V, result {round(code)}, clipped {round(flagged)}",
              file=sys.stderr)

    # kickback on inp - inm before the latch decides
    times, (out, inm, clk_cmp, op, om) = load_waveform(workdir / "convert.dat", 5)
    kicks = {}
    for name, index in KICK_LEVELS.items():
        rise = (accepts[index] + 7 * BIT + 2 * PERIOD) * 1e-9
        kicks[name] = kick(times, out, inm, clk_cmp, op, om, rise, half, vdd)
    return peak_code_error(codes, [direct for direct, _ in LEVELS]), offset, kicks


def peak_code_error(codes, directs):
    # worst |result - direct transition| in codes; results are read as analog sums of bits
    if len(codes) != len(directs) or not codes:
        raise BenchError(f"{len(codes)} results for {len(directs)} levels")
    for code in codes:
        if abs(code - round(code)) > 0.1 or not 0 <= round(code) <= 255:
            raise BenchError(f"result {code:.3f} is not a code")
    return max(abs(round(code) - direct) for code, direct in zip(codes, directs))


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
