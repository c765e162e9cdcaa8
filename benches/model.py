#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from mazethresh import model
from mazethresh.records import MeasurementError, print_figures, run, supply_voltage


def main():
    workdir = pathlib.Path(model.need("SIGNOFF_DIR"))
    header = pathlib.Path(model.need("SIGNOFF_HEADER"))
    netlist = pathlib.Path(model.need("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
    vdd = supply_voltage(None)
    workdir.mkdir(parents=True, exist_ok=True)

    params, transistors = model.characterise(workdir, vdd, header, netlist)
    model.write_parameters(workdir / "model_parameters.txt", params)
    levels = model.transfer(params, workdir, vdd)
    (workdir / "transfer.dat").write_text(
        "".join(f"{code} {a:.9g} {b:.9g}\n" for code, (a, b) in enumerate(zip(transistors, levels))))

    print_figures({
        "inl_error_peak_lsb": model.inl_error_peak(levels, transistors),
        "rout_ohm": params["rout"],
    })


if __name__ == "__main__":
    run(main)
