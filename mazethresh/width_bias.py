import argparse
import re

from mazethresh.levels import lsb
from mazethresh.linearity import CODES
from mazethresh.model import LEGS, leg_buffers, leg_mask, read_sweep
from mazethresh.netlist import number, unfolded
from mazethresh.records import MeasurementError, input_path, print_figures, run, supply_voltage

BIAS = 20e-9
BIASES = {"wide": BIAS, "narrow": -BIAS}
CARRIES = [(32 * step - 1, 32 * step) for step in range(1, 8)]
SWEEP = [0] + [code for carry in CARRIES for code in carry] + [CODES - 1]
WORD = re.compile(r"(?:\{[^}]*\}|'[^']*'|[^\s{'])+")


def statement(line):
    # the part ngspice reads, and the inline comment after it
    for mark in (";", " $ "):
        index = line.find(mark)
        if index >= 0:
            return line[:index], line[index:]
    return line, ""


def widened(text, bias):
    if text.startswith("{") and text.endswith("}"):
        return f"{{({text[1:-1]}){bias:+.9g}}}"
    if text.startswith("'") and text.endswith("'"):
        return f"'({text[1:-1]}){bias:+.9g}'"
    width = number(text) + bias
    if not width > 0:
        raise MeasurementError(f"w={text} biased by {bias * 1e9:+.3g} nm is not positive")
    return f"{width:.9g}"


def bias_rppd(text, bias):
    """the netlist with the w of every rppd instance moved by bias (in m), and the count of instances"""
    lines = []
    count = 0
    for line in unfolded(text):
        body, comment = statement(line)
        words = WORD.findall(re.sub(r"\s*=\s*", "=", body))
        if not words or words[0].startswith("*") or not any(word.lower() == "rppd" for word in words):
            lines.append(line)
            continue
        positional = [word for word in words if "=" not in word and word.lower() != "params:"]
        if not words[0].lower().startswith("x") or positional[-1].lower() != "rppd":
            raise MeasurementError(f"rppd named where no instance of it can be read: {line.strip()!r}")
        widths = [index for index, word in enumerate(words) if word.lower().startswith("w=")]
        if len(widths) != 1:
            raise MeasurementError(f"{words[0]} gives w {len(widths)} times")
        index = widths[0]
        words[index] = "w=" + widened(words[index][2:], bias)
        lines.append(" ".join(words) + (" " + comment.strip() if comment else ""))
        count += 1
    if count == 0:
        raise MeasurementError("no rppd instance found in the netlist")
    return "\n".join(lines) + "\n", count


def ladder_deck(header, netlist, stdcells, vdd, name):
    """dac_ladder alone over the codes of SWEEP, each gate from a kit buffer, dac_out written to NAME.dat"""
    sources = leg_buffers([leg_mask(code) for code in SWEEP], vdd, "b", "bb")
    b = " ".join(f"b{leg}" for leg in range(LEGS))
    bb = " ".join(f"bb{leg}" for leg in range(LEGS))
    return "\n".join([
        f"width bias, {name}: dac_ladder alone at code 0, full scale and both sides of every carry",
        f".include {header}",
        f".include {netlist}",
        f".include {stdcells}",
        "",
        "* without a shunt the rppd internal nodes leave the first newton matrix singular",
        ".option rshunt=1e12 noopiter",
        "",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "",
        "* gate levels as tables of the pattern index, each through a kit buffer",
        "vpattern pattern 0 0",
        *sources,
        "",
        f"xladder {b}\n+ {bb} out vdd vss dac_ladder",
        "",
        "* slicer input and wire estimate",
        "xslicer out vss cap_cmim w=6.27u l=6.27u",
        "cwire out vss 20f",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"dc vpattern 0 {len(SWEEP) - 1} 1",
        f"wrdata {name}.dat v(out)",
        ".endc",
        ".end",
        "",
    ])


def read_levels(path):
    return dict(zip(SWEEP, read_sweep(path, len(SWEEP))))


def carry_dnl(levels):
    """DNL of each carry step in the endpoint LSB of its own transfer"""
    step = (levels[CODES - 1] - levels[0]) / (CODES - 1)
    if not step > 0:
        raise MeasurementError("full scale is not above code 0, so the endpoint line is undefined")
    return [(levels[high] - levels[low]) / step - 1 for low, high in CARRIES]


def shifts(nominal, biased, vdd):
    """moves of code 0, full scale and the carry DNL from nominal to each biased transfer"""
    unit = lsb(vdd)
    reference = carry_dnl(nominal)
    figures = {}
    carries = []
    for name in BIASES:
        levels = biased[name]
        if all(levels[code] == nominal[code] for code in SWEEP):
            raise MeasurementError(f"the {name} transfer equals the nominal one, so the bias reached no resistor")
        moves = [dnl - base for dnl, base in zip(carry_dnl(levels), reference)]
        figures[f"code0_shift_{name}_lsb"] = (levels[0] - nominal[0]) / unit
        figures[f"fullscale_shift_{name}_lsb"] = (levels[CODES - 1] - nominal[CODES - 1]) / unit
        figures[f"carry_dnl_shift_{name}_lsb"] = max(moves, key=abs)
        carries += [(move, high) for move, (_, high) in zip(moves, CARRIES)]
    move, code = max(carries, key=lambda carry: abs(carry[0]))
    figures["code0_shift_peak_lsb"] = max(abs(figures[f"code0_shift_{name}_lsb"]) for name in BIASES)
    figures["fullscale_shift_peak_lsb"] = max(abs(figures[f"fullscale_shift_{name}_lsb"]) for name in BIASES)
    figures["carry_dnl_shift_peak_lsb"] = abs(move)
    figures["carry_dnl_shift_code"] = code
    return figures


def measure(folder, vdd):
    nominal = read_levels(folder / "nominal.dat")
    biased = {name: read_levels(folder / f"{name}.dat") for name in BIASES}
    return shifts(nominal, biased, vdd)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m mazethresh.width_bias",
                                     description="moves of code 0, full scale and the carry DNL under an rppd "
                                                 "width bias, from nominal.dat, wide.dat and narrow.dat")
    parser.add_argument("folder", nargs="?", default=".", help="folder of the three sweeps")
    parser.add_argument("--vdd", type=float, help="supply voltage, default $SIGNOFF_VDD")
    arguments = parser.parse_args()

    vdd = supply_voltage(arguments.vdd)
    print_figures(measure(input_path(arguments.folder), vdd))


if __name__ == "__main__":
    run(main)
