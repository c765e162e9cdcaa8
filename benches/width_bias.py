#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from mazethresh import spice, width_bias
from mazethresh.netlist import parasitics
from mazethresh.records import MeasurementError, print_figures, run, supply_voltage

TIMEOUT = 1800


def need(name):
    return spice.need(name, MeasurementError)


def main():
    workdir = pathlib.Path(need("SIGNOFF_DIR"))
    header = pathlib.Path(need("SIGNOFF_HEADER"))
    netlist = pathlib.Path(need("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
    vdd = supply_voltage(None)
    stdcells = spice.stdcells(MeasurementError)
    workdir.mkdir(parents=True, exist_ok=True)

    text = netlist.read_text(errors="replace")
    netlists = {"nominal": netlist.resolve()}
    for name, bias in width_bias.BIASES.items():
        biased, count = width_bias.bias_rppd(text, bias)
        netlists[name] = (workdir / f"dac_ladder_{name}.spice").resolve()
        netlists[name].write_text(biased)

    for name, path in netlists.items():
        deck = workdir / f"{name}.sp"
        deck.write_text(width_bias.ladder_deck(header.resolve(), path, stdcells, vdd, name))
        spice.run(deck, TIMEOUT, MeasurementError)

    resistors, _ = parasitics(text)
    print_figures({
        **width_bias.measure(workdir, vdd),
        "rppd_biased": count,
        "wiring_resistors": resistors,
    })


if __name__ == "__main__":
    run(main)
