import argparse

import numpy as np

from mazethresh.levels import ideal_level, lsb
from mazethresh.records import (MeasurementError, input_path, print_figures, read_numbers, run, supply_voltage,
                                sweep_order)

CODES = 256


def transfer(path):
    table = read_numbers(path, 2)
    return table[sweep_order(path, table[:, 0], CODES, "code"), 1]


def endpoint_errors(levels):
    """dnl[k - 1] is the step into code k, inl[k] the deviation of code k, both in endpoint LSB"""
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if step <= 0:
        raise MeasurementError("full scale is not above code 0, so the endpoint line is undefined")
    dnl = np.diff(levels) / step - 1
    inl = (levels - levels[0]) / step - np.arange(len(levels))
    return dnl, inl


def measure(levels, vdd):
    dnl, inl = endpoint_errors(levels)
    return {
        "code0_error_lsb": (levels[0] - ideal_level(0, vdd)) / lsb(vdd),
        "fullscale_error_lsb": (levels[-1] - ideal_level(CODES - 1, vdd)) / lsb(vdd),
        "dnl_peak_lsb": float(np.max(np.abs(dnl))),
        "inl_peak_lsb": float(np.max(np.abs(inl))),
        "monotonic": int(np.all(np.diff(levels) > 0)),
    }


def main():
    parser = argparse.ArgumentParser(prog="python3 -m mazethresh.linearity",
                                     description="static transfer of the DAC against its endpoint line")
    parser.add_argument("file", nargs="?", default="linearity.dat", help="code and output level, one code a line")
    parser.add_argument("--vdd", type=float, help="supply voltage, default $SIGNOFF_VDD")
    arguments = parser.parse_args()

    vdd = supply_voltage(arguments.vdd)
    print_figures(measure(transfer(input_path(arguments.file)), vdd))


if __name__ == "__main__":
    run(main)
