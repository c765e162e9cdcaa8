import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mazethresh.linearity import endpoint_errors
from mazethresh.pair import THRESHOLDS, static_record
from mazethresh.records import run
from scripts.datasheet_plots import (CORNERS, DPI, SAMPLES, SIZE, every_corner_supply, footnote, load_config,
                                     run_folder, save, worst)

CONFIG = "signoff/pair.toml"
BENCH = "pair_static"
PICTURE = "datasheet_pair.png"

# make pair-plot runs exactly these, each into build/datasheet/<name>
RUNS = {
    "pair_static": f"signoff sim {CONFIG} {BENCH} --corner tt,slow,fast,slow_cold --samples 0",
    "pair_static_mismatch": f"signoff sim {CONFIG} {BENCH} --corner tt --samples {SAMPLES}",
}

COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green", "slow_cold": "tab:red"}


# reading

def differential_errors(folder):
    """dnl[i] is the step into THRESHOLDS[i + 1], inl[i] the deviation at THRESHOLDS[i], in endpoint LSB"""
    outp, outn, _, _ = static_record(folder / "pair_static.dat")
    return endpoint_errors(outp - outn)


def corner_errors(runs, corners):
    return {corner: differential_errors(run_folder(runs, "pair_static", BENCH, corner)) for corner in corners}


def sample_errors(runs, samples):
    return {sample: differential_errors(run_folder(runs, "pair_static_mismatch", BENCH, "tt", sample))
            for sample in range(1, samples + 1)}


def peaks(errors):
    dnl, inl = errors
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def worst_inl(errors):
    return worst({key: peaks(value)[1] for key, value in errors.items()})


def peak_text(errors):
    dnl, inl = peaks(errors)
    return f"DNL {dnl:.3f}, INL {inl:.3f} LSB"


# drawing

def draw(corners, samples, worst_sample, supplies, path):
    import matplotlib.pyplot as plt

    figure, (differential, integral) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    figure.subplots_adjust(left=0.09, right=0.64, top=0.9, bottom=0.2, hspace=0.1)
    steps = THRESHOLDS[1:]

    # the corners nearly coincide, and a corner seen only at its edges loses its colour to the 64-colour palette,
    # so the panels stack the corners in opposite orders and the lines are left unsmoothed
    for index, (corner, (dnl, inl)) in enumerate(corners.items()):
        colour = COLOURS.get(corner, "black")
        differential.plot(steps, dnl, color=colour, linewidth=1.0, zorder=3 + index, antialiased=False)
        integral.plot(THRESHOLDS, inl, color=colour, linewidth=1.2, zorder=3 + len(corners) - index,
                      antialiased=False,
                      label=f"{corner} ({supplies[corner]:g} V), no mismatch:\n{peak_text((dnl, inl))}")

    dnl, inl = samples[worst_sample]
    differential.plot(steps, dnl, color="0.3", linewidth=0.8, zorder=2, antialiased=False)
    integral.plot(THRESHOLDS, inl, color="0.3", linewidth=1.0, zorder=2, antialiased=False,
                  label=f"tt sample {worst_sample}, largest INL:\n{peak_text(samples[worst_sample])}")
    for sample, (dnl, inl) in samples.items():
        if sample != worst_sample:
            differential.plot(steps, dnl, color="0.85", linewidth=0.5, antialiased=False)
            integral.plot(THRESHOLDS, inl, color="0.85", linewidth=0.5, antialiased=False)
    integral.plot([], [], color="0.85", linewidth=0.5, label=f"other tt mismatch samples ({len(samples) - 1})")

    differential.set_ylabel("DNL (LSB)")
    integral.set_ylabel("INL (LSB)")
    integral.set_xlabel("threshold t = code p - code n")
    integral.set_xlim(-255, 255)
    integral.set_xticks(range(-255, 256, 85))
    for axis in (differential, integral):
        axis.axhline(0, color="0.3", linewidth=0.6)
        axis.grid(alpha=0.3)
    handles, labels = integral.get_legend_handles_labels()
    legend = figure.legend(handles, labels, loc="center left", bbox_to_anchor=(0.655, 0.55), fontsize=7,
                           labelspacing=0.9, frameon=False)
    for line in legend.get_lines():
        line.set_linewidth(2.5)
    figure.suptitle("Pair: differential transfer t = v(outp) - v(outn) by the code map,\n"
                    "DNL and INL against its endpoint line, in LSB of one channel", fontsize=10)
    footnote(figure, f"extracted ladder, other blocks schematic. Runs: {RUNS['pair_static']}\n"
                     f"{RUNS['pair_static_mismatch']}")
    save(figure, path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="draws the pair's differential DNL and INL from the runs of "
                                                 "make pair-plot")
    parser.add_argument("--runs", default="build/datasheet", help="folder that holds one folder a run")
    parser.add_argument("--out", default="doc", help="folder for the PNG")
    parser.add_argument("--config", default=str(ROOT / CONFIG))
    arguments = parser.parse_args()

    supplies = every_corner_supply(load_config(arguments.config))

    corners = corner_errors(arguments.runs, CORNERS)
    samples = sample_errors(arguments.runs, SAMPLES)
    worst_corner = worst_inl(corners)
    worst_sample = worst_inl(samples)

    # all runs are read first, so a bad run fails before anything is drawn
    import matplotlib
    matplotlib.use("Agg")
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    draw(corners, samples, worst_sample, supplies, out / PICTURE)

    print(f"pair: largest INL at {worst_corner}, {peak_text(corners[worst_corner])}; "
          f"among the tt mismatch samples at sample {worst_sample}, {peak_text(samples[worst_sample])}")


if __name__ == "__main__":
    run(main)
