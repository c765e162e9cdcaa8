import argparse
import pathlib
import re

from mazethresh.records import MeasurementError, run

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, None: 1.0}

# Magic ties metal that touches no device to ground through 1e15 Ohm in either view
TIE_OHMS = 1e12


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise MeasurementError(f"cannot read the value {text!r}")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def unfolded(text, error=MeasurementError):
    """the netlist's lines with every continuation joined to the line it continues"""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise error("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parasitics(text):
    """wiring resistors and capacitors of an extracted netlist"""
    resistors = capacitors = 0
    for line in unfolded(text):
        words = line.split()
        if not words:
            continue
        kind = words[0][0].lower()
        if kind == "c":
            capacitors += 1
        elif kind == "r":
            if len(words) < 4:
                raise MeasurementError(f"{words[0]} has no value")
            if number(words[3]) < TIE_OHMS:
                resistors += 1
    return resistors, capacitors


def view(path):
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    resistors, capacitors = parasitics(path.read_text(errors="replace"))
    if capacitors == 0:
        raise MeasurementError(f"{path}: no capacitor, so it is not an extracted netlist")
    return ("rc" if resistors else "c"), resistors, capacitors


def main():
    parser = argparse.ArgumentParser(prog="python3 -m mazethresh.netlist",
                                     description="the parasitics that an extracted netlist holds")
    parser.add_argument("file")
    parser.add_argument("--expect", choices=["c", "rc"], required=True, help="the view the file must hold")
    arguments = parser.parse_args()

    path = pathlib.Path(arguments.file)
    found, resistors, capacitors = view(path)
    print(f"{path}: {resistors} wiring resistors and {capacitors} capacitors, parasitics {found}")
    if found != arguments.expect:
        raise MeasurementError(f"{path} holds parasitics {found} where {arguments.expect} is expected")


if __name__ == "__main__":
    run(main)
