#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI = ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")

V_PLUS = 1 / 3 + 64 / 255
V_MINUS = 1 / 3
MID_WINDOW = 0.46

# a released unary v- section returns its top and bottom charge through rx = 2 ry, and the charge balance alone
# leaves the top's slower tail on dac_out: its bottom node is sized for 1.075 times the top's time constant
# instead, which also covers the top node's wiring. The binary v- sections take no bottom cap: their unit arms
# already pull dac_out down after a carry that releases them, and a cap for the top's time constant left
# 128 to 127 at 5.2 ns at the slow corner on the drawn array, against 1.5 ns without one.
UNARY_TAIL_RATIO = 1.075

# a released v+ section returns its bottom charge through ry, the longer arm, and its 0.18 um nmos adds
# gate charge there, so full charge balance left a 3.9 ns major carry at the slow corner. 0.65 of the top
# drain's charge was the best of 0.5 to 1 on the settling bench.
PLUS_BALANCE = 0.65

# rppd unit segment, as the kit model computes it. Every resistor is built from this one width, so an etch
# bias of the width moves every arm alike and leaves the ratios.
UNIT_WIDTH = 1.2
UNIT_LENGTH = 9.05
GRID = 0.005
WIDTH_OFFSET = 0.012
CONTACT = 35.0
SHEET = {"bcs": 234.0, "typ": 260.0, "wcs": 286.0}
TNOM = 27.0
TC_BODY = (170e-6, 0.4e-6)
TC_CONTACT = -950e-6
MIN_TRIM = 1.0

# cap_cmim
CMIM_AREA = 1.5
CMIM_EDGE = 0.04
CMIM_MIN_SIDE = 1.145

# switch layout: shared drains inside, sources at the ends
Z_END = 0.34
Z_SHARED = 0.38

# the kit's lv nmos leaks more per um as its channel grows and the pmos less. At 0.18 um an off section's
# nmos drains half of what its pmos feeds in at code 0, ff, 1.08 V and 105 C, instead of a sixth of it.
LENGTH = {"nmos": 0.18, "pmos": 0.13}

TYPICAL = ("tt", 1.2, 25.0)
MOS_CORNERS = ("tt", "ss", "ff")
SUPPLIES = (1.08, 1.32)
TEMPERATURES = (-40.0, 105.0)

# every section is drawn as two equal dividers in parallel, at point images of each other in the array, so
# each divider has twice the section's arm resistance and switches of half its width
HALVES = ("a", "b")

# leg: port index, name, weight in LSB, nmos (w, ng), pmos (w, ng) of one half
# a section's switches give UNARY_RON * sqrt(32 / weight) at the middle of their spread, the termination as bit1.
# 25 ohm unary switches left a 4.2 ns minor-carry tail at the slow corner, so they are 35 ohm.
# Ron scaled by 32 / weight gave every binary leg the swing loss of a unary leg and 0.23 LSB of DNL at each
# unary carry where Ron is high against rppd; equal Ron in every leg overshoots the other way, and the square
# root lands between them with under half the binary switch charge of equal Ron.
UNARY_RON = 35
LEGS = [
    (0, "bit0", 1, (2.25, 1), (5.45, 2)),  # 198 ohm a section
    (1, "bit1", 2, (3.15, 1), (7.71, 3)),  # 140 ohm
    (2, "bit2", 4, (4.45, 1), (10.8, 4)),  # 99 ohm
    (3, "bit3", 8, (6.3, 2), (15.4, 5)),  # 70 ohm
    (4, "bit4", 16, (8.95, 3), (21.7, 7)),  # 49 ohm
] + [(4 + k, f"u{k}", 32, (12.65, 4), (30.8, 10)) for k in range(1, 8)]  # 35 ohm
TERMINATION = ("term", 2, (3.15, 1), (7.71, 3))  # as bit1


def segment_ohms(length, width=UNIT_WIDTH, sheet="typ", temp=TYPICAL[2]):
    delta = temp - TNOM
    body = SHEET[sheet] * length / (width + WIDTH_OFFSET) * (1 + TC_BODY[0] * delta + TC_BODY[1] * delta ** 2)
    contact = 2 * CONTACT / width * (1 + TC_CONTACT * delta)
    return body + contact


# R is the unit segment itself, so the series resistors need no trim
R_UNIT = segment_ohms(UNIT_LENGTH)


def sheet_scale(sheet, temp):
    return segment_ohms(UNIT_LENGTH, sheet=sheet, temp=temp) / R_UNIT


def trim_length(ohms):
    low, high = 0.0, 4 * UNIT_LENGTH
    for _ in range(200):
        middle = (low + high) / 2
        if segment_ohms(middle) < ohms:
            low = middle
        else:
            high = middle
    return round(round(middle / GRID) * GRID, 3)


def junctions(width, fingers):
    """drain and source areas and perimeters, strips alternating source, drain, source from the left"""
    finger = width / fingers
    areas, edges = [0.0, 0.0], [0.0, 0.0]
    for strip in range(fingers + 1):
        depth = Z_END if strip in (0, fingers) else Z_SHARED
        areas[strip % 2] += finger * depth
        edges[strip % 2] += 2 * (finger + depth)
    return areas[1], areas[0], edges[1], edges[0]


def mos_line(name, kind, drain, gate, source, bulk, width, fingers):
    ad, as_, pd, ps = junctions(width, fingers)
    return (f"{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width:g}u l={LENGTH[kind]:g}u ng={fingers} "
            f"ad={ad:.4g}p as={as_:.4g}p pd={pd:.4g}u ps={ps:.4g}u")


def ngspice(deck, workdir):
    init = workdir / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("".join(f"osdi {KIT / 'osdi' / name}\n" for name in OSDI))
    path = workdir / "run.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=workdir,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(init)), timeout=600)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        sys.exit(f"ngspice failed on the switch characterisation:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def values(text, prefix):
    found = dict((name, float(value)) for name, value in re.findall(rf"^({prefix}\w*) = (\S+)", text, re.M))
    if not found:
        sys.exit(f"no {prefix} values in the ngspice output")
    return found


def switches():
    kinds = set()
    for *_, nmos, pmos in LEGS + [TERMINATION]:
        kinds.add(("nmos",) + nmos)
        kinds.add(("pmos",) + pmos)
    return sorted(kinds)


def on_resistance(workdir):
    devices = switches()
    table = {device: [] for device in devices}
    conditions = [(corner, vdd, temp) for corner in MOS_CORNERS for vdd in SUPPLIES for temp in TEMPERATURES]
    for corner, vdd, temp in conditions + [TYPICAL]:
        lines = ["switch on-resistance", f".lib {KIT / 'models' / 'cornerMOSlv.lib'} mos_{corner}",
                 f".temp {temp}", f"vdd vdd 0 {vdd}"]
        probes = []
        for k, (kind, width, fingers) in enumerate(devices):
            if kind == "nmos":
                lines.append(f"vd{k} d{k} 0 2m")
                lines.append(mos_line(f"x{k}", kind, f"d{k}", "vdd", "0", "0", width, fingers))
            else:
                lines.append(f"vd{k} d{k} 0 {vdd - 2e-3}")
                lines.append(mos_line(f"x{k}", kind, f"d{k}", "0", "vdd", "vdd", width, fingers))
            probes.append(f"let ron{k} = abs(2m / i(vd{k}))")
        lines += [".control", "set num_threads=1", "op"] + probes
        lines += [f"print ron{k}" for k in range(len(devices))] + [".endc", ".end"]
        found = values(ngspice("\n".join(lines) + "\n", workdir), "ron")
        for k, device in enumerate(devices):
            table[device].append((corner, vdd, temp, found[f"ron{k}"]))
    return table


def absorbed(samples):
    # each sample is seen against the rppd scale of every sheet corner at its temperature
    relative = [ohms / sheet_scale(sheet, temp) for _, _, temp, ohms in samples for sheet in SHEET]
    return (min(relative) + max(relative)) / 2, min(relative), max(relative)


def drain_charge(workdir):
    corner, vdd, temp = TYPICAL
    devices = switches()
    points = 9
    charges = {}
    for k, (kind, width, fingers) in enumerate(devices):
        if kind == "nmos":
            low, high, gate, rail = 0.0, MID_WINDOW * vdd, "0", "0"
        else:
            low, high, gate, rail = MID_WINDOW * vdd, vdd, "vdd", "vdd"
        lines = ["drain capacitance", f".lib {KIT / 'models' / 'cornerMOSlv.lib'} mos_{corner}", f".temp {temp}",
                 f"vdd vdd 0 {vdd}", "vd d 0 dc 0 ac 1", mos_line("x1", kind, "d", gate, rail, rail, width, fingers),
                 ".control", "set num_threads=1"]
        for step in range(points):
            bias = low + (high - low) * step / (points - 1)
            lines += [f"alter vd dc = {bias}", "ac lin 1 1e6 1e6",
                      f"let cap{step} = -imag(i(vd)) / (2 * pi * 1e6)", f"print cap{step}"]
        lines += [".endc", ".end"]
        found = values(ngspice("\n".join(lines) + "\n", workdir), "cap")
        caps = [found[f"cap{step}"] for step in range(points)]
        span = (high - low) / (points - 1)
        charges[(kind, width, fingers)] = span * (sum(caps) - (caps[0] + caps[-1]) / 2)
    return charges


def cmim_side(farads):
    femto = farads * 1e15
    side = (-4 * CMIM_EDGE + math.sqrt(16 * CMIM_EDGE ** 2 + 4 * CMIM_AREA * femto)) / (2 * CMIM_AREA)
    return round(round(side / GRID) * GRID, 3)


def arm(lines, prefix, start, end, ohms, reason):
    units = int(ohms // R_UNIT)
    rest = ohms - units * R_UNIT
    lengths = [UNIT_LENGTH] * units
    if rest > MIN_TRIM:
        lengths.append(trim_length(rest))
    drawn = sum(segment_ohms(length) for length in lengths)
    trim = f" and a {lengths[-1]:g} um trim" if len(lengths) > units else ""
    lines.append(f"* {reason}: {units} units{trim}, {drawn:.0f} ohm")
    nodes = [start] + [f"{prefix}{k}" for k in range(1, len(lengths))] + [end]
    for k, length in enumerate(lengths):
        lines.append(f"x{prefix}{k + 1} {nodes[k]} {nodes[k + 1]} vss rppd w={UNIT_WIDTH:g}u l={length:g}u b=0")


def section(lines, leg, polarity, node, nmos, pmos, gates, ron, charge, switched=True):
    fraction = V_PLUS if polarity == "p" else V_MINUS
    top = 2 * len(HALVES) * R_UNIT / fraction
    bottom = 2 * len(HALVES) * R_UNIT / (1 - fraction)
    pmos_ron, nmos_ron = ron[("pmos",) + pmos], ron[("nmos",) + nmos]
    label = "v+" if polarity == "p" else "v-"
    lines.append(f"* {label} section as {len(HALVES)} halves, switches {nmos_ron[0]:.1f} ohm n and {pmos_ron[0]:.1f} "
                 f"ohm p absorbed (spread {nmos_ron[1]:.1f} to {nmos_ron[2]:.1f} and {pmos_ron[1]:.1f} to "
                 f"{pmos_ron[2]:.1f})")
    vdd = TYPICAL[1]
    top_charge, bottom_charge = charge[("pmos",) + pmos], charge[("nmos",) + nmos]
    capped = switched
    if polarity == "p":
        extra = (PLUS_BALANCE * top_charge - bottom_charge) / (MID_WINDOW * vdd)
        reason = f"bottom drain made up to {PLUS_BALANCE:g} of the top drain's charge at {MID_WINDOW:g} vdd"
    else:
        top_capacitance = top_charge / ((1 - MID_WINDOW) * vdd)
        extra = UNARY_TAIL_RATIO * top_capacitance * top / bottom - bottom_charge / (MID_WINDOW * vdd)
        reason = f"bottom node given {UNARY_TAIL_RATIO:g} times the top node's time constant, so their tails cancel"
        capped = switched and node == "out"
    for half in HALVES:
        tag = f"{polarity}{leg}{half}"
        lines.append(mos_line(f"xsp{tag}", "pmos", f"t{tag}", gates[1], "vdd", "vdd", *pmos))
        arm(lines, f"rx{tag}_", f"t{tag}", node, top - pmos_ron[0], f"rx {top:.0f} ohm")
        arm(lines, f"ry{tag}_", node, f"b{tag}", bottom - nmos_ron[0], f"ry {bottom:.0f} ohm")
        lines.append(mos_line(f"xsn{tag}", "nmos", f"b{tag}", gates[0], "vss", "vss", *nmos))
        if capped and extra > 0:
            side = max(cmim_side(extra), CMIM_MIN_SIDE)
            lines.append(f"* {reason}")
            lines.append(f"xcb{tag} b{tag} vss cap_cmim w={side:g}u l={side:g}u")


def netlist(ron, charge):
    legs = [f"b{k}" for k in range(12)] + [f"bb{k}" for k in range(12)]
    lines = ["* generated by scripts/gen_dac_ladder.py", "",
             ".subckt dac_ladder " + " ".join(legs) + " out vdd vss"]

    def leg_node(index):
        return f"n{index}" if index < 5 else "out"

    lines += ["", f"* unit segment {UNIT_WIDTH:g} x {UNIT_LENGTH:g} um, r = {R_UNIT:.1f} ohm at typical"]
    for index, name, weight, nmos, pmos in LEGS:
        target = round(UNARY_RON * math.sqrt(32 / weight))
        lines += ["", f"* leg {name}, {weight} lsb, switches near {target:g} ohm a section"]
        # b selects v+: it closes the v+ nmos and opens the v- pmos
        section(lines, index, "p", leg_node(index), nmos, pmos, (f"b{index}", f"bb{index}"), ron, charge)
        section(lines, index, "m", leg_node(index), nmos, pmos, (f"bb{index}", f"b{index}"), ron, charge)

    name, weight, nmos, pmos = TERMINATION
    lines += ["", "* termination on n0, a v- section held on, switches as bit1"]
    section(lines, "t", "m", "n0", nmos, pmos, ("vdd", "vss"), ron, charge, switched=False)

    # r in two parallel strings of two units, one string in each half of the array
    lines += ["", "* series r, two strings of two units in parallel"]
    for index in range(1, 6):
        end = leg_node(index)
        for half in HALVES:
            prefix = f"rs{index}{half}_"
            lines.append(f"x{prefix}1 n{index - 1} {prefix}1 vss rppd w={UNIT_WIDTH:g}u l={UNIT_LENGTH:g}u b=0")
            lines.append(f"x{prefix}2 {prefix}1 {end} vss rppd w={UNIT_WIDTH:g}u l={UNIT_LENGTH:g}u b=0")
    lines += ["", ".ends dac_ladder", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="circuits/dac_ladder.spice")
    options = parser.parse_args()
    with tempfile.TemporaryDirectory() as scratch:
        workdir = pathlib.Path(scratch)
        ron = {device: absorbed(samples) for device, samples in on_resistance(workdir).items()}
        charge = drain_charge(workdir)
    pathlib.Path(options.out).write_text(netlist(ron, charge))


if __name__ == "__main__":
    main()
