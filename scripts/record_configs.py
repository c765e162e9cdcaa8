#!/usr/bin/env python3
"""Types out copies of signoff/mazethresh.toml for the settling records that run outside CI."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "mazethresh.toml"

NAME = 'name = "mazethresh"\n'
LADDER_VIEW = 'parasitics = "c"\nextracted = "build/extracted/dac_ladder_merged.spice"\n'
SETTLING_DECK = 'deck = "benches/settling.sp"\n'


class ConfigError(Exception):
    pass


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise ConfigError(f"{CONFIG.name} holds {text.count(old)} copies of {old.strip()!r}, 1 expected")
    return text.replace(old, new)


def resistive(text):
    # Magic's resistive netlist as signoff extracts it, fingers unmerged
    text = replace_once(text, NAME, 'name = "mazethresh_rc"\n')
    return replace_once(text, LADDER_VIEW, 'parasitics = "rc"\n')


def feed(text, deck, steps):
    text = replace_once(text, NAME, 'name = "mazethresh_feed"\n')
    text = replace_once(text, SETTLING_DECK, f'deck = "{deck}"\n')
    start = text.index("post = \"python3 -m mazethresh.settling settle.dat --steps ")
    end = text.index("\n", start)
    # every clock edge kicks the output on the feed, so each window ends before the next edge's kick and its
    # last 2 ns may stray by 0.1 LSB
    post = f"python3 -m mazethresh.settling settle.dat --steps {steps} --lead 0.5 --steady-lsb 0.1"
    return text[:start] + f'post = "{post}"' + text[end:]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("view", choices=["resistive", "feed"])
    parser.add_argument("--deck", help="the feed deck, from the project's root")
    parser.add_argument("--steps", help="the feed deck's step list")
    arguments = parser.parse_args()
    text = CONFIG.read_text()
    try:
        if arguments.view == "resistive":
            print(resistive(text), end="")
        else:
            if not arguments.deck or not arguments.steps:
                raise ConfigError("the feed view needs --deck and --steps")
            print(feed(text, arguments.deck, arguments.steps), end="")
    except ConfigError as error:
        print(f"record_configs: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
