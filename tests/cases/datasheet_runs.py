import pathlib

import synthetic

SUPPLIES = {"tt": 1.2, "slow": 1.08, "fast": 1.32, "slow_cold": 1.08}
CONFIG = pathlib.Path(__file__).resolve().parent / "datasheet.toml"
STEPS = synthetic.carry_steps(synthetic.FIRST_SLOW)

# peak endpoint INL of planted_steps() is 1.0 LSB (codes 120 to 149), its peak DNL 0.6 LSB (into code 100)
PLANTED_INL = 1.0

NOISE = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

40: condition met: stop  when time = 2.329e-06
doAnalyses: pause requested
"""


def folder(runs, name, bench, corner):
    path = pathlib.Path(runs) / name / "spec" / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    return path


def write_linearity(runs, scales):
    """scales: corner to the planted profile's factor, so that its peak INL is that factor in LSB"""
    for corner, scale in scales.items():
        levels = synthetic.transfer(scale * synthetic.planted_steps(), vdd=SUPPLIES[corner])
        synthetic.write_transfer(folder(runs, "linearity", "linearity", corner) / "linearity.dat", levels)


def scaled(steps, scale):
    return [(before, after, nominal, tau if tau is synthetic.GLITCH else tau * scale)
            for before, after, nominal, tau in steps]


def write_settling(runs, scales, steps=STEPS):
    """scales: corner to the factor on every time constant of steps"""
    for corner, scale in scales.items():
        vdd = SUPPLIES[corner]
        path = folder(runs, "settling", "settling", corner) / "settle.dat"
        synthetic.write_record(path, *synthetic.exponential_steps(scaled(steps, scale), vdd=vdd))


def offset_log(low, middle, high):
    return (NOISE + f"offset_low_lsb = {low:.10e}\noffset_mid_lsb = {middle:.10e}\n"
            f"offset_high_lsb = {high:.10e}\ndrift_peak_lsb = 0\nNote: Simulation executed from .control section\n")


def write_offsets(runs, name, corners):
    """corners: run folder name (tt, tt_sample_3) to the three offsets"""
    for corner, levels in corners.items():
        (folder(runs, name, "cmp_offset", corner) / "run.log").write_text(offset_log(*levels))


CORNER_OFFSETS = {"tt": (0.02, -0.01, 0.03), "slow": (-0.04, 0.0, 0.01), "fast": (0.05, 0.04, 0.0),
                  "slow_cold": (0.0, 0.02, -0.03)}


def sample_offsets(largest):
    """sixteen samples, each drifting 0.05 LSB towards the top, sample largest 0.2 LSB towards the bottom"""
    samples = {}
    for sample in range(1, 17):
        middle = 0.1 * sample - 0.8
        if sample == largest:
            samples[f"tt_sample_{sample}"] = (middle - 0.2, middle, middle + 0.01)
        else:
            samples[f"tt_sample_{sample}"] = (middle, middle, middle + 0.05)
    return samples


def write_all(runs, inl_scales, settle_scales, largest_drift):
    write_linearity(runs, inl_scales)
    write_settling(runs, settle_scales)
    write_offsets(runs, "cmp_offset", CORNER_OFFSETS)
    write_offsets(runs, "cmp_offset_mismatch", sample_offsets(largest_drift))
    return pathlib.Path(runs)
