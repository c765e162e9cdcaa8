import math

import numpy as np
import pytest

import pair_synthetic
import synthetic
from mazethresh.linearity import endpoint_errors
from mazethresh.pair import Entry, code_map, measure_steps, schedule, static_record
from mazethresh.records import MeasurementError

LSB = 1.2 / 1020
STATIC = ["pair_dnl_peak_lsb", "pair_inl_peak_lsb", "pair_monotonic", "pair_zero_peak_lsb", "pair_common_mode_lsb",
          "pair_fullscale_error_lsb", "pair_bottom_error_lsb"]
SUMMARY = ["pair_settle_peak_ns", "pair_glitch_peak_pvs", "pair_opposite_settle_ns", "pair_opposite_glitch_pvs",
           "pair_crosstalk_lsb", "pair_crosstalk_signed_lsb", "pair_crosstalk_instant_lsb", "pair_crosstalk_peak_lsb",
           "pair_idle_lsb"]


# code map

@pytest.mark.parametrize("t, codes", [(-255, (0, 255)), (-254, (0, 254)), (-1, (127, 128)), (0, (127, 127)),
                                      (1, (128, 127)), (254, (254, 0)), (255, (255, 0)), (3.0, (129, 126))])
def test_code_map_known_thresholds(t, codes):
    assert code_map(t) == codes


def test_code_map_moves_one_channel_one_code():
    for t in range(-254, 256):
        (p, n), (last_p, last_n) = code_map(t), code_map(t - 1)
        assert p - n == t
        assert sorted([abs(p - last_p), abs(n - last_n)]) == [0, 1], t
        assert p >= last_p and n <= last_n, t


@pytest.mark.parametrize("t", [-256, 256, 1000, 2.5, -0.5, 254.999, float("nan"), float("inf")])
def test_code_map_rejects(t):
    with pytest.raises(MeasurementError):
        code_map(t)


# static sweep

def static_file(path, outp, outn, order=None):
    pair_synthetic.write_static(path, pair_synthetic.static_table(outp, outn), order)
    return path


def channel(errors=None, vdd=1.2):
    return pair_synthetic.channel(errors, vdd)


def check_static(result, figures):
    assert result.status == 0, result.stderr
    assert list(result.figures) == STATIC
    for name, value in figures.items():
        assert result.figures[name] == pytest.approx(value, abs=1e-5), name


def test_static_ideal_pair(tmp_path, measure):
    result = measure("pair", "static", static_file(tmp_path / "ideal.dat", channel(), channel()), "--vdd", 1.2)
    # odd thresholds sit on a common mode half an LSB above the even ones, 256 odd against 255 even
    check_static(result, {"pair_dnl_peak_lsb": 0, "pair_inl_peak_lsb": 0, "pair_monotonic": 1,
                          "pair_zero_peak_lsb": 0, "pair_common_mode_lsb": 0.250489,
                          "pair_fullscale_error_lsb": 0, "pair_bottom_error_lsb": 0})


def test_static_bands_on_both_channels(tmp_path, measure):
    path = static_file(tmp_path / "bands.dat", channel(pair_synthetic.band(101, 200, 0.3)),
                       channel(pair_synthetic.band(51, 150, 0.4)))
    result = measure("pair", "static", path, "--vdd", 1.2)
    # the common mode rises 0.35 LSB for t from -46 to 146, which lifts its mean by 70/511 LSB
    check_static(result, {"pair_dnl_peak_lsb": 0.4, "pair_inl_peak_lsb": 0.4, "pair_monotonic": 1,
                          "pair_zero_peak_lsb": 0.1, "pair_common_mode_lsb": 0.462524,
                          "pair_fullscale_error_lsb": 0, "pair_bottom_error_lsb": 0})

    # p is raised for t from -53 to 146, n for t from -46 to 153
    outp, outn, _, _ = static_record(path)
    dnl, inl = endpoint_errors(outp - outn)
    for low, high, value in [(-255, -54, 0), (-53, -47, 0.3), (-46, 146, -0.1), (147, 153, -0.4), (154, 255, 0)]:
        assert inl[low + 255:high + 256] == pytest.approx(value, abs=1e-5), (low, high)
    steps = {t: dnl[t + 254] for t in (-53, -46, 147, 154)}
    assert steps == pytest.approx({-53: 0.3, -46: -0.4, 147: -0.3, 154: 0.4}, abs=1e-5)


@pytest.mark.parametrize("side, t, sign", [("p", 15, 1), ("n", -15, -1)])
def test_static_steps_on_one_channel(tmp_path, measure, side, t, sign):
    # 0.6 and 0.4 LSB steps up to 1 LSB at code 135, each code after it paying back 0.02 LSB
    errors = synthetic.planted_steps()
    outp, outn = (channel(errors), channel()) if side == "p" else (channel(), channel(errors))
    path = static_file(tmp_path / "steps.dat", outp, outn)
    check_static(measure("pair", "static", path, "--vdd", 1.2),
                 {"pair_dnl_peak_lsb": 0.6, "pair_inl_peak_lsb": 1.0, "pair_zero_peak_lsb": 1.0,
                  "pair_fullscale_error_lsb": 0, "pair_bottom_error_lsb": 0})
    _, inl = endpoint_errors(np.subtract(*static_record(path)[:2]))
    assert inl[t + 255] == pytest.approx(sign * 1.0, abs=1e-5)


# the full-scale end holds p's gain and the bottom end n's, and the alternating common mode leaves
# 1.5/510 LSB of INL on every even threshold
@pytest.mark.parametrize("p, n, vdd, fullscale, bottom", [
    ((0.35, -0.5), (-0.25, 1.0), 1.2, 0.1, -0.4),
    ((-0.5, 1.2), (0.4, -0.3), 1.08, 0.3, -0.6),
])
def test_static_offsets_and_gains(tmp_path, measure, p, n, vdd, fullscale, bottom):
    path = static_file(tmp_path / "gains.dat", channel(pair_synthetic.linear(*p), vdd),
                       channel(pair_synthetic.linear(*n), vdd))
    result = measure("pair", "static", path, "--vdd", vdd)
    check_static(result, {"pair_zero_peak_lsb": 0.9, "pair_fullscale_error_lsb": fullscale,
                          "pair_bottom_error_lsb": bottom, "pair_monotonic": 1})
    assert result.figures["pair_inl_peak_lsb"] == pytest.approx(0.00294, abs=2e-5)
    assert result.figures["pair_dnl_peak_lsb"] == pytest.approx(0.00294, abs=2e-5)


def test_static_swapped_channels_fail(tmp_path, measure):
    table = pair_synthetic.static_table(channel(), channel())
    path = tmp_path / "swapped.dat"
    pair_synthetic.write_static(path, table[:, [0, 2, 1]])
    result = measure("pair", "static", path, "--vdd", 1.2)
    assert result.failed()
    assert "endpoint" in result.stderr


@pytest.mark.parametrize("height, monotonic", [(1.3, 0), (0.9, 1)])
def test_static_monotonicity(tmp_path, measure, height, monotonic):
    # n raised over codes 128 to 200 lowers t from -146 to -1, so t falls by height - 1 into -146
    path = static_file(tmp_path / "fall.dat", channel(), channel(pair_synthetic.band(128, 200, height)))
    check_static(measure("pair", "static", path, "--vdd", 1.2),
                 {"pair_monotonic": monotonic, "pair_dnl_peak_lsb": height, "pair_inl_peak_lsb": height})


def test_static_rows_in_any_order(tmp_path, measure):
    outp, outn = channel(pair_synthetic.band(101, 200, 0.3)), channel(pair_synthetic.band(51, 150, 0.4))
    ordered = measure("pair", "static", static_file(tmp_path / "ordered.dat", outp, outn), "--vdd", 1.2)
    order = np.random.default_rng(11).permutation(514)
    shuffled = measure("pair", "static", static_file(tmp_path / "shuffled.dat", outp, outn, order), "--vdd", 1.2)
    check_static(shuffled, ordered.figures)
    assert shuffled.figures["pair_inl_peak_lsb"] == pytest.approx(0.4, abs=1e-5)


def test_static_default_file_and_supply(tmp_path, measure):
    static_file(tmp_path / "pair_static.dat", channel(vdd=1.08), channel(vdd=1.08))
    result = measure("pair", "static", environment={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.08"})
    check_static(result, {"pair_common_mode_lsb": 0.250489, "pair_fullscale_error_lsb": 0})

    wrong = measure("pair", "static", tmp_path / "pair_static.dat", "--vdd", 1.2)
    assert wrong.figures["pair_common_mode_lsb"] == pytest.approx(0.250489 * 1.08 / 1.2, abs=1e-5)
    assert wrong.figures["pair_fullscale_error_lsb"] == pytest.approx(255 * (1.08 / 1.2 - 1), abs=1e-4)


def garble_static(lines, kind):
    lines = list(lines)
    if kind == "two_fields":
        lines[40] = " ".join(lines[40].split()[:2])
    elif kind == "unpaired_columns":
        lines = [f"{fields[0]} {fields[1]} {fields[0]} {fields[2]}" for fields in map(str.split, lines)]
    elif kind == "token":
        fields = lines[40].split()
        lines[40] = f"{fields[0]} 0.4o6 {fields[2]}"
    elif kind == "nan":
        lines[40] = " ".join(lines[40].split()[:2] + ["nan"])
    elif kind == "missing_index":
        del lines[300]
    elif kind == "repeated_index":
        lines.append(lines[300])
    elif kind == "fractional_index":
        lines[512] = " ".join(["511.5"] + lines[512].split()[1:])
    elif kind == "index_beyond":
        lines.append("514 0.5 0.5")
    elif kind == "header":
        lines.insert(0, " index v(outp) v(outn)")
    return lines


@pytest.mark.parametrize("kind", ["two_fields", "unpaired_columns", "token", "nan", "missing_index",
                                  "repeated_index", "fractional_index", "index_beyond", "header"])
def test_garbled_static_fails(tmp_path, measure, kind):
    lines = static_file(tmp_path / "ideal.dat", channel(), channel()).read_text().splitlines()
    path = tmp_path / f"{kind}.dat"
    path.write_text("\n".join(garble_static(lines, kind)) + "\n")
    assert measure("pair", "static", path, "--vdd", 1.2).failed()


@pytest.mark.parametrize("deck", ["static", "steps"])
def test_empty_and_missing_files_fail(tmp_path, measure, deck):
    (tmp_path / "empty.dat").write_text("")
    (tmp_path / "blank.dat").write_text("\n  \n")
    for name in ["empty.dat", "blank.dat", "absent.dat"]:
        assert measure("pair", deck, tmp_path / name, "--vdd", 1.2).failed(), name
    assert measure("pair", deck, environment={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}).failed()


# product schedule through the command line

PRODUCT = schedule()
CARRIES = [index for index, entry in enumerate(PRODUCT) if entry.kind == "carry"]
OPPOSITES = [index for index, entry in enumerate(PRODUCT) if entry.kind == "opposite"]
CROSSTALK = [index for index, entry in enumerate(PRODUCT) if entry.kind == "crosstalk"]
IDLES = [index for index, entry in enumerate(PRODUCT) if entry.kind == "idle"]
# each unary carry from code low: n down into 254 - low, then p up
CARRY_NAMES = [name for low in range(31, 255, 32) for name in (f"n_{255 - low}_{254 - low}", f"p_{low}_{low + 1}")]
STEP_FIGURES = [f"pair_{figure}_{name}_{unit}" for name in CARRY_NAMES
                for figure, unit in (("settle", "ns"), ("glitch", "pvs"))] + SUMMARY

# one carry at 0.9 ns among 0.3 ns, the opposite steps at 0.5 and 0.35 ns; kicks of +0.6 and -1.0 LSB on
# the held channel, and idle spikes of 0.2 and 0.35 LSB
FIRST_SLOW = {"taus": {CARRIES[0]: 0.9, OPPOSITES[0]: 0.5, OPPOSITES[1]: 0.35},
              "kicks": {CROSSTALK[0]: 0.6, CROSSTALK[2]: -1.0},
              "spikes": {index: (0.2, -0.35) for index in IDLES}}
LAST_SLOW = {"taus": {CARRIES[-1]: 0.9, OPPOSITES[0]: 0.35, OPPOSITES[1]: 0.5},
             "kicks": {CROSSTALK[0]: -1.0, CROSSTALK[2]: 0.6},
             "spikes": {index: (-0.35, 0.2) for index in IDLES}}


@pytest.fixture(scope="module")
def product(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair_steps")
    paths = {}
    for name, plants in [("first_slow", FIRST_SLOW), ("last_slow", LAST_SLOW)]:
        paths[name] = folder / f"{name}.dat"
        pair_synthetic.write_steps(paths[name], *pair_synthetic.step_record(PRODUCT, **plants))
    return paths


def test_product_schedule():
    assert PRODUCT[-1].edge_ns + PRODUCT[-1].hold_ns == 405
    assert [PRODUCT[index].kind for index in IDLES + OPPOSITES] == ["idle", "opposite", "opposite"]
    assert len(CARRIES) == 14 and len(CROSSTALK) == 4
    assert [(PRODUCT[index].p, PRODUCT[index].n) for index in OPPOSITES] == [(127, 128), (128, 127)]


@pytest.mark.parametrize("record, slow", [("first_slow", "n_224_223"), ("last_slow", "p_223_224")])
def test_product_steps(product, measure, record, slow):
    result = measure("pair", "steps", product[record], "--vdd", 1.2)
    assert result.status == 0, result.stderr
    assert list(result.figures) == STEP_FIGURES
    figures = result.figures

    # 0.2 ns delay, then tau ln 2 to half an LSB, and LSB (delay + tau) of area
    assert figures["pair_settle_peak_ns"] == pytest.approx(0.823832, abs=1e-3)
    assert figures[f"pair_settle_{slow}_ns"] == pytest.approx(0.823832, abs=1e-3)
    assert figures["pair_glitch_peak_pvs"] == pytest.approx(1.294118, rel=1e-3)
    assert figures[f"pair_glitch_{slow}_pvs"] == pytest.approx(1.294118, rel=1e-3)
    for name in CARRY_NAMES:
        if name != slow:
            assert figures[f"pair_settle_{name}_ns"] == pytest.approx(0.407944, abs=1e-3), name
            assert figures[f"pair_glitch_{name}_pvs"] == pytest.approx(0.588235, rel=1e-3), name

    # the opposite step moves t by 2 LSB, so tau ln 4, and stays out of the carry peaks
    assert figures["pair_opposite_settle_ns"] == pytest.approx(0.893147, abs=1e-3)
    assert figures["pair_opposite_glitch_pvs"] == pytest.approx(1.647059, rel=1e-3)

    # 1.0 LSB decaying with 2.5 ns leaves exp(-2) at 5 ns
    # the mean over 4.75 to 5.25 ns of exp(-t / 2.5 ns) is exp(-2) 10 sinh(0.1)
    assert figures["pair_crosstalk_lsb"] == pytest.approx(0.135561, abs=2e-5)
    assert figures["pair_crosstalk_signed_lsb"] == pytest.approx(-0.135561, abs=2e-5)
    assert figures["pair_crosstalk_instant_lsb"] == pytest.approx(0.135335, abs=2e-5)
    assert figures["pair_crosstalk_peak_lsb"] == pytest.approx(1.0, rel=1e-3)
    assert figures["pair_idle_lsb"] == pytest.approx(0.35, abs=1e-4)


def garble_steps(table, kind):
    time = table[:, 0] * 1e9
    if kind == "truncated":
        return table[time <= 300]
    if kind == "missing_edge":
        table[(time > 195.05) & (time < 200.3), 3] = 0
    elif kind == "bounced_edge":
        table[(time > 195.45) & (time < 195.65), 3] = 0
    elif kind == "time_backwards":
        table[[3000, 3001], 0] = table[[3001, 3000], 0]
    return table


@pytest.mark.parametrize("kind, message", [("truncated", "before the schedule"),
                                           ("missing_edge", "0 rising clock edges within 1 ns of 195 ns"),
                                           ("bounced_edge", "2 rising clock edges within 1 ns of 195 ns"),
                                           ("time_backwards", "not increasing")])
def test_broken_steps_record_fails(product, tmp_path, measure, kind, message):
    path = tmp_path / f"{kind}.dat"
    synthetic.write_rows(path, garble_steps(np.loadtxt(product["first_slow"]), kind))
    result = measure("pair", "steps", path, "--vdd", 1.2)
    assert result.failed()
    assert message in result.stderr


@pytest.mark.parametrize("kind", ["three_columns", "five_fields", "token", "nan"])
def test_garbled_steps_record_fails(product, tmp_path, measure, kind):
    lines = product["first_slow"].read_text().splitlines()
    fields = lines[5000].split()
    if kind == "three_columns":
        lines = [" ".join(line.split()[:3]) for line in lines]
    elif kind == "five_fields":
        lines[5000] = " ".join(fields + ["0"])
    elif kind == "token":
        lines[5000] = " ".join(fields[:1] + ["0.4x"] + fields[2:])
    elif kind == "nan":
        lines[5000] = " ".join(fields[:3] + ["nan"])
    path = tmp_path / f"{kind}.dat"
    path.write_text("\n".join(lines) + "\n")
    assert measure("pair", "steps", path, "--vdd", 1.2).failed()


# a short schedule measured in process, the steps starting right at the clock edge

SHORT = [
    Entry("idle", 0, 200, 5.0, 110.0),
    Entry("crosstalk", 255, 200, 115.0, 10.0),
    Entry("crosstalk", 255, 0, 125.0, 10.0),
    Entry("jump", 95, 160, 135.0, 10.0),
    Entry("carry", 96, 160, 145.0, 20.0),
    Entry("carry", 96, 161, 165.0, 20.0),
    Entry("jump", 127, 128, 185.0, 10.0),
    Entry("opposite", 128, 127, 195.0, 20.0),
    Entry("idle", 128, 127, 215.0, 110.0),
]


def short_figures(entries=SHORT, taus=None, kicks=None, spikes=None):
    taus = {7: 0.3, **(taus or {})}
    record = pair_synthetic.step_record(entries, tau_ns=0.25, taus=taus, delay_ns=0.0, kicks=kicks, spikes=spikes)
    return measure_steps(*record, entries, 1.2)


@pytest.mark.parametrize("slow, other", [(4, 5), (5, 4)])
def test_short_schedule_slowest_step(slow, other):
    names = {4: "p_95_96", 5: "n_160_161"}
    figures = short_figures(taus={slow: 0.8})
    assert list(figures) == [f"pair_{figure}_{name}_{unit}" for name in names.values()
                             for figure, unit in (("settle", "ns"), ("glitch", "pvs"))] + SUMMARY
    assert figures["pair_settle_peak_ns"] == pytest.approx(0.8 * math.log(2), abs=1e-3)
    assert figures[f"pair_settle_{names[slow]}_ns"] == pytest.approx(0.554518, abs=1e-3)
    assert figures[f"pair_settle_{names[other]}_ns"] == pytest.approx(0.173287, abs=1e-3)
    assert figures["pair_glitch_peak_pvs"] == pytest.approx(LSB * 0.8e-9 * 1e12, rel=1e-3)
    assert figures[f"pair_glitch_{names[other]}_pvs"] == pytest.approx(0.294118, rel=1e-3)
    assert figures["pair_opposite_settle_ns"] == pytest.approx(0.415888, abs=1e-3)
    assert figures["pair_opposite_glitch_pvs"] == pytest.approx(0.705882, rel=1e-3)


# entry 1 holds n while p steps 0 to 255, entry 2 holds p while n steps 200 to 0
@pytest.mark.parametrize("on_n, on_p, signed", [(0.6, -1.0, -0.135561), (-1.0, 0.6, -0.135561),
                                                (1.0, -0.6, 0.135561), (-0.6, 1.0, 0.135561)])
def test_short_schedule_crosstalk(on_n, on_p, signed):
    figures = short_figures(kicks={1: on_n, 2: on_p})
    assert figures["pair_crosstalk_signed_lsb"] == pytest.approx(signed, abs=5e-5)
    assert figures["pair_crosstalk_lsb"] == pytest.approx(abs(signed), abs=5e-5)
    assert figures["pair_crosstalk_peak_lsb"] == pytest.approx(1.0, rel=1e-3)


def test_short_schedule_small_kick():
    figures = short_figures(kicks={2: 0.6})
    assert figures["pair_crosstalk_signed_lsb"] == pytest.approx(0.6 * math.exp(-2) * 10 * math.sinh(0.1), abs=1e-5)
    assert figures["pair_crosstalk_peak_lsb"] == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("spikes", [{0: (0.3, -0.45)}, {0: (-0.45, 0.3)}, {8: (0.3, 0.45)}, {8: (0.45, -0.3)},
                                    {0: (0.1, 0.1), 8: (0.1, -0.45)}])
def test_short_schedule_idle(spikes):
    assert short_figures(spikes=spikes)["pair_idle_lsb"] == pytest.approx(0.45, abs=1e-5)


def test_short_schedule_idle_after_a_slow_jump():
    # the jump's 2 ns tail leaves 32 exp(-5) LSB on n at the idle edge, measured against the span's end
    entries = SHORT[:8] + [Entry("jump", 150, 95, 205.0, 10.0), Entry("idle", 150, 95, 215.0, 110.0)]
    assert short_figures(entries, taus={8: 2.0})["pair_idle_lsb"] == pytest.approx(0.215614, abs=1e-4)


def test_short_schedule_quiet():
    figures = short_figures()
    assert figures["pair_idle_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["pair_crosstalk_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("index, codes, message", [(4, (95, 160), "changes no code"),
                                                   (4, (97, 160), "not a one-LSB step"),
                                                   (8, (128, 126), "changes a code"),
                                                   (2, (0, 0), "does not hold one channel")])
def test_short_schedule_inconsistent_entry_fails(index, codes, message):
    entries = list(SHORT)
    entries[index] = entries[index]._replace(p=codes[0], n=codes[1])
    with pytest.raises(MeasurementError, match=message):
        short_figures(entries)
