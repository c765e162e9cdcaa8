"""centroid of every ladder leg in the drawn array, read back from the GDS"""
import argparse
import re
import sys

import klayout.db as db

from kit_rules import InputError, load

SEGMENT = re.compile(r"x(r[xy])([pm])(\d+|t)[ab]_\d+|xrs(\d+)[ab]_\d+")
FIRST_UNARY = 5


def segments(path):
    """(instance name, centre x, centre y) of every named rppd, and the centre of all rppd boxes, dummies included"""
    _, top = load(path)
    named, frame = [], db.DBox()
    for instance in top.each_inst():
        if not instance.cell.name.startswith("rppd"):
            continue
        box = instance.dbbox()
        frame += box
        name = instance.property(1)
        if name is not None:
            named.append((str(name), box.center().x, box.center().y))
    if not named:
        raise InputError(f"{path}: no named rppd segment")
    return named, frame.center()


def groups(named):
    """segments by leg, by unary arm, and the binary section"""
    legs, arms = {}, {}
    for name, x, y in named:
        match = SEGMENT.fullmatch(name)
        if not match:
            raise InputError(f"segment {name} belongs to no leg")
        kind, section, index, series = match.groups()
        if series is not None:
            leg = "series"
        elif index == "t":
            leg = "termination"
        elif int(index) < FIRST_UNARY:
            leg = f"bit{index}"
        else:
            leg = f"u{int(index) - FIRST_UNARY + 1}"
            arms.setdefault(kind + section, {}).setdefault(leg, []).append((x, y))
        legs.setdefault(leg, []).append((x, y))
        if not leg.startswith("u"):
            legs.setdefault("binary section", []).append((x, y))
    return legs, arms


def centroid(points, centre):
    return (sum(x for x, _ in points) / len(points) - centre.x, sum(y for _, y in points) / len(points) - centre.y)


def main():
    parser = argparse.ArgumentParser(description="centroid offsets of the ladder legs in a drawn dac_ladder")
    parser.add_argument("gds")
    # segments sit on a 5 nm grid, so a leg that keeps its slots lands within a few nm of the centre
    parser.add_argument("--bound", type=float, default=0.05, help="bound on every offset and spread in x and y, um")
    arguments = parser.parse_args()
    try:
        named, centre = segments(arguments.gds)
        legs, arms = groups(named)
    except InputError as error:
        print(f"centroids: {error}", file=sys.stderr)
        return 2

    failures = 0
    for leg in sorted(legs, key=lambda name: (name.startswith("u"), name)):
        bound = arguments.bound
        dx, dy = centroid(legs[leg], centre)
        verdict = "ok" if max(abs(dx), abs(dy)) <= bound else "off its common centroid"
        failures += verdict != "ok"
        print(f"{leg:15s} {len(legs[leg]):4d} segments  x {dx:+8.3f} um  y {dy:+8.3f} um  (bound {bound:g}) {verdict}")

    # every unary leg's arm of one kind must share one centroid, so a gradient moves all of them alike
    for kind in sorted(arms):
        points = [centroid(arms[kind][leg], centre) for leg in sorted(arms[kind])]
        spread = max(max(p[0] for p in points) - min(p[0] for p in points),
                     max(p[1] for p in points) - min(p[1] for p in points))
        verdict = "ok" if spread <= arguments.bound else "unary arms apart"
        failures += verdict != "ok"
        print(f"unary {kind} arms  x {points[0][0]:+8.3f} um  y {points[0][1]:+8.3f} um  "
              f"spread {spread:.3f} um  (bound {arguments.bound:g}) {verdict}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
