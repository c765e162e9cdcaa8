import math
import re


class FigureError(Exception):
    pass


VARIABLE = re.compile(r"^([A-Z_][A-Z0-9_]*): (.*)$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$")
ROUTED = "[INFO DRT-0198] Complete detail routing."
WORST_SLACK = re.compile(r"^worst slack (min|max) (\S+)$")


def flow_variables(text, names):
    found = {}
    for line in text.splitlines():
        match = VARIABLE.match(line.strip())
        if match and match[1] in names:
            found[match[1]] = match[2].split()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FigureError(f"the flow left {', '.join(missing)} empty or unprinted")
    return found


def router_violations(text):
    # the router counts after every pass; the last count before it ends is the routed result
    counts = []
    ended = False
    for line in text.splitlines():
        match = VIOLATIONS.search(line.strip())
        if match:
            try:
                counts.append(int(match[1]))
            except ValueError:
                raise FigureError(f"unreadable violation count: {line.strip()}") from None
            ended = False
        elif line.strip() == ROUTED:
            ended = True
    if not counts:
        raise FigureError("the routing log has no violation count")
    if not ended:
        raise FigureError("the routing log does not end its detailed routing after the last count")
    return counts[-1]


def worst_slack(text, kind):
    values = []
    for line in text.splitlines():
        match = WORST_SLACK.match(line.strip())
        if match:
            if match[1] != kind:
                raise FigureError(f"expected the {kind} slack, read: {line.strip()}")
            try:
                values.append(float(match[2]))
            except ValueError:
                raise FigureError(f"unreadable slack: {line.strip()}") from None
    if len(values) != 1:
        raise FigureError(f"expected one worst {kind} slack, read {len(values)}")
    if not math.isfinite(values[0]) or abs(values[0]) > 1e6:
        raise FigureError(f"no constrained {kind} path: slack {values[0]}")
    return values[0]


def setup_clean(text):
    if text.strip():
        raise FigureError("the constraints leave paths unchecked:\n" + text.strip())
