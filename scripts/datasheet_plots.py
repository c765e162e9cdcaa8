import argparse
import math
import pathlib
import re
import shlex
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mazethresh import settling
from mazethresh.levels import lsb
from mazethresh.linearity import endpoint_errors, transfer
from mazethresh.records import MeasurementError, run

CONFIG = "signoff/mazethresh.toml"
CORNERS = ["tt", "slow", "fast", "slow_cold"]
SAMPLES = 16

# make datasheet-plots runs exactly these, each into build/datasheet/<name>
RUNS = {
    "linearity": f"signoff sim {CONFIG} linearity --corner tt,slow,fast,slow_cold --samples 0",
    "settling": f"signoff sim {CONFIG} settling --corner tt,slow,fast,slow_cold --samples 0",
    "cmp_offset": f"signoff sim {CONFIG} cmp_offset --corner tt,slow,fast,slow_cold --samples 0",
    "cmp_offset_mismatch": f"signoff sim {CONFIG} cmp_offset --corner tt --samples {SAMPLES}",
}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
OFFSETS = ["offset_low_lsb", "offset_mid_lsb", "offset_high_lsb"]
# cmp_offset's three levels: VDD/3 + 2 LSB, code 128 and 7/12 VDD - 2 LSB
OFFSET_CODES = [2, 128, 253]

SIZE = (8, 5)
DPI = 100


# configuration

def load_config(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such configuration")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None

    merged = {"corner": [], "bench": []}
    included = table.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = load_config(ROOT / name if not pathlib.Path(name).is_absolute() else name)
        for key in merged:
            merged[key] += inner[key]
    for key in merged:
        merged[key] += table.get(key, [])
    return merged


def corner_supplies(config):
    supplies = {}
    for corner in config["corner"]:
        try:
            supplies[corner["name"]] = float(corner["vdd"])
        except (KeyError, TypeError, ValueError):
            raise MeasurementError(f"corner entry {corner!r} has no name and supply") from None
    return supplies


def every_corner_supply(config):
    """the supply of each of the four corners, which a configuration must all hold"""
    supplies = corner_supplies(config)
    missing = [corner for corner in CORNERS if corner not in supplies]
    if missing:
        raise MeasurementError(f"the configuration has no corner {', '.join(missing)}")
    return supplies


def settling_steps(config):
    for bench in config["bench"]:
        if bench.get("name") != "settling":
            continue
        words = shlex.split(bench.get("post", ""))
        if "--steps" in words and words.index("--steps") + 1 < len(words):
            return settling.parse_steps(words[words.index("--steps") + 1])
        raise MeasurementError("the settling bench's post command gives no --steps")
    raise MeasurementError("the configuration has no settling bench")


# run folders

def run_folder(runs, name, bench, corner, sample=None):
    folder = pathlib.Path(runs) / name / "spec" / bench / (corner if sample is None else f"{corner}_sample_{sample}")
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such run folder")
    return folder


def printed_figures(path, names):
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in figures:
            raise MeasurementError(f"{path}: {match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasurementError(f"{path}: {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {match[1]} is {match[2]}")
        figures[match[1]] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: {', '.join(missing)} not printed")
    return [figures[name] for name in names]


def worst(figures):
    """the key of the largest figure, the first of equals"""
    if not figures:
        raise MeasurementError("nothing to pick a worst from")
    for key, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{key}: figure is {value}")
    return max(figures, key=lambda key: figures[key])


# transfer

def corner_transfers(runs, corners):
    result = {}
    for corner in corners:
        levels = transfer(run_folder(runs, "linearity", "linearity", corner) / "linearity.dat")
        dnl, inl = endpoint_errors(levels)
        result[corner] = (levels, dnl, inl)
    return result


def worst_inl_corner(transfers):
    return worst({corner: float(np.max(np.abs(inl))) for corner, (_, _, inl) in transfers.items()})


# slowest carry

def carry_record(runs, corner, steps, vdd):
    """the record and the settling bench's figures"""
    path = run_folder(runs, "settling", "settling", corner) / "settle.dat"
    time, output, clock = settling.record(path)
    return time, output, clock, settling.measure(time, output, clock, steps, vdd)


def worst_carry_corner(figures):
    """figures: corner to its settling figures"""
    return worst({corner: found["settle_carry_peak_ns"] for corner, found in figures.items()})


def slowest_carry(figures):
    """the carry, low code first, whose slower direction settles last"""
    delays = {}
    for before, after in settling.DIRECTIONS:
        name = f"settle_{before}_{after}_ns"
        if name not in figures:
            raise MeasurementError(f"the settling figures have no {name}")
        delays[(before, after)] = figures[name]
    direction = worst(delays)
    return min(direction), max(direction)


def carry_steps(time, output, clock, steps, vdd, carry):
    """for the carry up and back down, the instance that settles last: edge, stop, final level and delay"""
    directions = [carry, carry[::-1]]
    chosen = {}
    for (before, after, _), (edge, stop) in zip(steps, settling.windows(time, clock, steps, vdd)):
        if (before, after) not in directions:
            continue
        found = settling.settle(time, output, edge, stop, lsb(vdd) / 2, 1 if after > before else -1)
        if (before, after) not in chosen or found["settle"] > chosen[(before, after)][3]:
            chosen[(before, after)] = (edge, stop, found["final"], found["settle"])
    for before, after in directions:
        if (before, after) not in chosen:
            raise MeasurementError(f"the step list has no {before}:{after} step")
    return chosen


def carry_titles(chosen, carry, corner, vdd, figure_ns):
    low, high = carry
    panels = [f"{before} to {after}: settled {chosen[(before, after)][3] * 1e9:.2f} ns after the clock edge"
              for before, after in (carry, carry[::-1])]
    title = f"Carry {low}/{high} at {corner} ({vdd:g} V), the slowest carry step at any corner ({figure_ns:.2f} ns)"
    return panels, title


# comparator offset

def offsets(runs, name, corner, sample=None):
    folder = run_folder(runs, name, "cmp_offset", corner, sample)
    return printed_figures(folder / "run.log", OFFSETS)


def drift(levels):
    low, middle, high = levels
    return max(abs(low - middle), abs(high - middle))


# drawing

def save(figure, path):
    # a 64-colour palette keeps each picture well under 100 kB
    import io

    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.3", ha="left", va="bottom")


def draw_transfer(transfers, corner, supplies, path):
    import matplotlib.pyplot as plt

    shown = ["tt"] if corner == "tt" else ["tt", corner]
    colours = {corner: "tab:red", "tt": "tab:blue"}
    codes = np.arange(256)
    figure = plt.figure(figsize=SIZE, dpi=DPI)
    grid = figure.add_gridspec(2, 2, left=0.08, right=0.98, top=0.91, bottom=0.16, wspace=0.28, hspace=0.12)
    level = figure.add_subplot(grid[:, 0])
    integral = figure.add_subplot(grid[0, 1])
    differential = figure.add_subplot(grid[1, 1], sharex=integral)

    for name in shown:
        levels, dnl, inl = transfers[name]
        label = (f"{name} ({supplies[name]:g} V): INL {np.max(np.abs(inl)):.3f} LSB, "
                 f"DNL {np.max(np.abs(dnl)):.3f} LSB")
        level.plot(codes, levels, color=colours[name], linewidth=1.2, label=label)
        integral.plot(codes, inl, color=colours[name], linewidth=0.9)
        differential.plot(codes[1:], dnl, color=colours[name], linewidth=0.7)

    level.set_xlabel("code")
    level.set_ylabel("dac_out (V)")
    level.set_xlim(0, 255)
    level.legend(loc="upper left", fontsize=7)
    level.grid(alpha=0.3)
    integral.set_ylabel("INL (LSB)")
    integral.grid(alpha=0.3)
    integral.tick_params(labelbottom=False)
    differential.set_ylabel("DNL (LSB)")
    differential.set_xlabel("code")
    differential.set_xlim(0, 255)
    differential.grid(alpha=0.3)
    title = "Transfer, INL and DNL against the endpoint line"
    if corner == "tt":
        title += " (tt is the worst corner for INL)"
    else:
        title += f" at tt and {corner} (worst INL)"
    figure.suptitle(title, fontsize=10)
    footnote(figure, f"extracted ladder, other blocks schematic. Run: {RUNS['linearity']}")
    save(figure, path)
    plt.close(figure)


def draw_carry(time, output, chosen, carry, corner, vdd, figure_ns, path):
    import matplotlib.pyplot as plt

    step = lsb(vdd)
    panels, title = carry_titles(chosen, carry, corner, vdd, figure_ns)
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.86, bottom=0.17, wspace=0.08)
    for axis, direction, panel in zip(axes, (carry, carry[::-1]), panels):
        edge, stop, final, delay = chosen[direction]
        inside = (time >= edge - 2e-9) & (time <= stop)
        after = (time[inside] - edge) * 1e9
        error = (output[inside] - final) / step
        axis.axhspan(-0.5, 0.5, color="tab:green", alpha=0.2, label="0.5 LSB band")
        axis.plot(after, error, color="tab:blue", linewidth=1.0, label="dac_out")
        axis.axvline(0, color="0.3", linestyle="--", linewidth=0.8, label="clk rising edge")
        axis.axvline(5, color="tab:red", linestyle=":", linewidth=1.2, label="5 ns limit")
        axis.axvline(delay * 1e9, color="tab:blue", linestyle=":", linewidth=0.8, label="settled")
        axis.set_title(panel, fontsize=9)
        axis.set_xlabel("time after the rising clock edge (ns)")
        axis.set_xlim(-2, min(12, (stop - edge) * 1e9))
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("dac_out less its final level (LSB)")
    axes[0].legend(loc="upper right", fontsize=7)
    figure.suptitle(title, fontsize=10)
    footnote(figure, f"extracted ladder, other blocks schematic. Run: {RUNS['settling']}")
    save(figure, path)
    plt.close(figure)


def draw_offset(corner_offsets, sample_offsets, worst_sample, path):
    import matplotlib.pyplot as plt

    colours = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green", "slow_cold": "tab:red"}
    figure, (nominal, sampled) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    figure.subplots_adjust(left=0.08, right=0.98, top=0.86, bottom=0.2, wspace=0.25)

    for corner, levels in corner_offsets.items():
        nominal.plot(OFFSET_CODES, levels, color=colours.get(corner, "black"), linewidth=1.2, marker="s",
                     markersize=4, label=corner)
    nominal.set_title("four corners, no mismatch", fontsize=9)
    nominal.set_ylabel("input-referred offset (LSB)")
    nominal.set_ylim(-0.25, 0.25)
    nominal.legend(loc="upper right", fontsize=7, ncol=2)

    for sample, levels in sample_offsets.items():
        change = [level - levels[1] for level in levels]
        if sample == worst_sample:
            sampled.plot(OFFSET_CODES, change, color="0.15", linewidth=1.3, marker="o", markersize=4, zorder=3,
                         label=f"sample {sample}: offset {levels[1]:+.2f} LSB at code 128, "
                               f"drift {drift(levels):.3f} LSB")
        else:
            sampled.plot(OFFSET_CODES, change, color="0.65", linewidth=0.7, marker="o", markersize=3)
    sampled.plot([], [], color="0.65", linewidth=0.7, marker="o", markersize=3, label="other samples")
    for limit in (-0.5, 0.5):
        sampled.axhline(limit, color="tab:red", linestyle=":", linewidth=1.0)
    sampled.set_title(f"tt, {len(sample_offsets)} mismatch samples, change from code 128", fontsize=9)
    sampled.set_ylabel("offset change from mid-window (LSB)")
    sampled.set_ylim(-0.6, 0.6)
    sampled.legend(loc="lower left", fontsize=7)

    for axis in (nominal, sampled):
        axis.set_xticks(OFFSET_CODES)
        axis.set_xlim(-10, 265)
        axis.set_xlabel("window level (code)")
        axis.axhline(0, color="0.3", linewidth=0.6)
        axis.grid(alpha=0.3)
    figure.suptitle("Comparator offset at VDD/3 + 2 LSB, code 128 and 7/12 VDD - 2 LSB (points joined for reading)",
                    fontsize=10)
    footnote(figure, f"schematic; dotted lines: 0.5 LSB drift limit. Runs: {RUNS['cmp_offset']}\n"
                     f"{RUNS['cmp_offset_mismatch']}")
    save(figure, path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="draws the datasheet's curves from the runs of make datasheet-plots")
    parser.add_argument("--runs", default="build/datasheet", help="folder that holds one folder a run")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    parser.add_argument("--config", default=str(ROOT / CONFIG))
    arguments = parser.parse_args()

    config = load_config(arguments.config)
    supplies = every_corner_supply(config)

    transfers = corner_transfers(arguments.runs, CORNERS)
    inl_corner = worst_inl_corner(transfers)

    steps = settling_steps(config)
    records = {name: carry_record(arguments.runs, name, steps, supplies[name]) for name in CORNERS}
    carry_corner = worst_carry_corner({name: record[3] for name, record in records.items()})
    time, output, clock, figures = records[carry_corner]
    settle_ns = figures["settle_carry_peak_ns"]
    carry = slowest_carry(figures)
    chosen = carry_steps(time, output, clock, steps, supplies[carry_corner], carry)

    corner_offsets = {name: offsets(arguments.runs, "cmp_offset", name) for name in CORNERS}
    sample_offsets = {sample: offsets(arguments.runs, "cmp_offset_mismatch", "tt", sample)
                      for sample in range(1, SAMPLES + 1)}
    drift_sample = worst({sample: drift(levels) for sample, levels in sample_offsets.items()})

    # everything is read before matplotlib is loaded, so a bad run fails fast
    import matplotlib
    matplotlib.use("Agg")
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    draw_transfer(transfers, inl_corner, supplies, out / "datasheet_transfer.png")
    draw_carry(time, output, chosen, carry, carry_corner, supplies[carry_corner], settle_ns,
               out / "datasheet_carry.png")
    draw_offset(corner_offsets, sample_offsets, drift_sample, out / "datasheet_offset.png")

    print(f"transfer: worst INL at {inl_corner}, {np.max(np.abs(transfers[inl_corner][2])):.3f} LSB")
    print(f"carry: slowest carry {carry[0]}/{carry[1]} at {carry_corner}, {settle_ns:.3f} ns")
    print(f"offset: largest drift in tt sample {drift_sample}, {drift(sample_offsets[drift_sample]):.3f} LSB")


if __name__ == "__main__":
    run(main)
