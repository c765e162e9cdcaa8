#!/usr/bin/env python3
import argparse
import collections
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from mazethresh.netlist import unfolded  # noqa: E402

RAILS = ("vdd", "vss")
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(fields):
    values = {}
    for field in fields:
        if "=" not in field:
            raise NetlistError(f"expected name=value, found {field!r}")
        name, value = field.split("=", 1)
        values[name.lower()] = value
    return values


def oriented(drain, source):
    # the switch's own node is the drain, as in the schematic
    if source in RAILS or (drain not in RAILS and drain > source):
        return drain, source, False
    return source, drain, True


def floating(lines):
    # metal that touches no device, which the extractor ties to ground through 1e15 Ohm
    tied = {line.split()[1] for line in lines if line.lower().startswith("rfloat")}
    used = set()
    for line in lines:
        fields = line.split()
        if fields and fields[0][:1].lower() in "xrm" and not fields[0].lower().startswith("rfloat"):
            used.update(fields[1:5])
    return tied - used


def merge(text):
    prelude, header, devices, body, ends = [], [], collections.OrderedDict(), [], []
    inside = False
    shorted = 0
    lines = unfolded(text, NetlistError)
    loose = floating(lines)
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0][:1].lower() in "cr" and loose.intersection(fields[1:3]):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = True
            header.append(line)
            continue
        if keyword == ".ends":
            inside = False
            ends.append(line)
            continue
        if not inside:
            prelude.append(line)
            continue
        if keyword.startswith("x") and len(fields) >= 5 and fields[4] == "rppd" and len(set(fields[1:4])) == 1:
            # a dummy segment with both ends and its body on one net carries nothing and couples that net to itself
            shorted += 1
            continue
        if not keyword.startswith("x") or len(fields) < 6 or not fields[5].startswith("sg13_lv_"):
            body.append(line)
            continue

        drain, gate, source, bulk, model = fields[1:6]
        values = parameters(fields[6:])
        for name in ("w", "l") + JUNCTIONS:
            if name not in values:
                raise NetlistError(f"{fields[0]} has no {name}")
        drain, source, flipped = oriented(drain, source)
        if flipped:
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        # pre_layout=0 and any other setting stay with the device and must agree between fingers
        extra = tuple(sorted((name, value) for name, value in values.items() if name not in ("w", "ng") + JUNCTIONS))
        key = (model, drain, gate, source, bulk, extra)
        fingers = int(values.get("ng", "1"))
        entry = devices.setdefault(key, {"w": 0.0, "ng": 0, **{name: 0.0 for name in JUNCTIONS}})
        entry["w"] += number(values["w"])
        entry["ng"] += fingers
        for name in JUNCTIONS:
            entry[name] += number(values[name])

    if len(header) != 1:
        raise NetlistError(f"expected one subcircuit, found {len(header)}")
    if not devices:
        raise NetlistError("no sg13_lv device found")

    merged = []
    for index, ((model, drain, gate, source, bulk, extra), entry) in enumerate(devices.items()):
        settings = " ".join(f"{name}={value}" for name, value in extra)
        merged.append(f"xm{index} {drain} {gate} {source} {bulk} {model} w={entry['w'] * 1e6:.6g}u "
                      f"ng={entry['ng']} ad={entry['ad'] * 1e12:.6g}p as={entry['as'] * 1e12:.6g}p "
                      f"pd={entry['pd'] * 1e6:.6g}u ps={entry['ps'] * 1e6:.6g}u {settings}")
    text = "\n".join(["* merged from the extracted netlist by layout/merge_fingers.py"] + prelude
                     + header + merged + body + ends) + "\n"
    return text, sum(entry["ng"] for entry in devices.values()), len(devices), len(loose), shorted


def main():
    parser = argparse.ArgumentParser(description="merge the extracted switch fingers back into one device each")
    parser.add_argument("extracted")
    parser.add_argument("merged")
    options = parser.parse_args()
    try:
        text = pathlib.Path(options.extracted).read_text()
        result, fingers, count, loose, shorted = merge(text)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    pathlib.Path(options.merged).write_text(result)
    print(f"{fingers} extracted fingers merged into {count} devices, {loose} nets of loose metal and "
          f"{shorted} shorted dummy segments left out")


if __name__ == "__main__":
    main()
