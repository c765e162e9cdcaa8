import math

import numpy as np

from synthetic import VDD, level, write_rows

CODES = np.arange(256)
THRESHOLDS = np.arange(-255, 256)
ZERO_CODES = [0, 127, 255]
PERIOD_NS = 10.0
CLOCK_RAMP_NS = 0.1
CLOCK_LAG_NS = 0.15
FINE_NS = 0.01
COARSE_NS = 0.1
FINE_SPAN_NS = 4.0
KICK_RISE_NS = 0.001
KICK_READ_NS = 5.0
SPIKE_PEAK_NS = 0.1
SPIKE_END_NS = 0.4


# static sweep

def threshold_codes(t):
    p = (255 + t) // 2
    return p, p - t


def band(low, high, height):
    """height in LSB over codes low to high of one channel, both ends included"""
    errors = np.zeros(256)
    errors[low:high + 1] = height
    return errors


def linear(offset, slope):
    """offset in LSB at code 0, rising by slope LSB to code 255"""
    return offset + slope * CODES / 255


def channel(errors=None, vdd=VDD):
    errors = np.zeros(256) if errors is None else np.asarray(errors, dtype=float)
    return level(CODES, vdd) + errors * vdd / 1020


def static_table(outp, outn):
    """rows of sweep index, v(outp), v(outn): threshold -255 to 255, then both channels at the equal codes"""
    p, n = threshold_codes(THRESHOLDS)
    p = np.concatenate([p, ZERO_CODES])
    n = np.concatenate([n, ZERO_CODES])
    return np.column_stack([np.arange(len(p)), outp[p], outn[n]])


def write_static(path, table, order=None):
    write_rows(path, table if order is None else table[np.asarray(order)])


# clocked schedule

def clock(time_ns, first_ns, vdd=VDD):
    """100 MHz, rising through vdd/2 at first_ns and every period from there, falling half a period later"""
    phase = np.mod(time_ns - first_ns + CLOCK_RAMP_NS / 2, PERIOD_NS)
    rise = np.clip(phase / CLOCK_RAMP_NS, 0, 1)
    fall = np.clip((phase - PERIOD_NS / 2) / CLOCK_RAMP_NS, 0, 1)
    return vdd * (rise - fall)


def spike(since_ns):
    return np.clip(np.minimum(since_ns / SPIKE_PEAK_NS, (SPIKE_END_NS - since_ns) / (SPIKE_END_NS - SPIKE_PEAK_NS)),
                   0, 1)


def time_grid(edges, crossings, end_ns, delay_ns):
    points = [np.arange(0, end_ns, COARSE_NS), [end_ns]]
    points += [crossings - CLOCK_RAMP_NS / 2, crossings + CLOCK_RAMP_NS / 2]
    points += [crossings + SPIKE_PEAK_NS, crossings + SPIKE_END_NS]
    for edge in edges:
        points.append(edge + np.arange(-COARSE_NS, FINE_SPAN_NS, FINE_NS))
        points.append(edge + np.array([delay_ns, KICK_RISE_NS, KICK_READ_NS]))
    grid = np.unique(np.round(np.concatenate(points), 6))
    return grid[(grid >= 0) & (grid <= end_ns)]


def step_record(entries, vdd=VDD, tau_ns=0.3, taus=None, delay_ns=0.2, kicks=None, kick_tau_ns=2.5, spikes=None,
                end_ns=None):
    """time, v(outp), v(outn) and v(clk), each entry's rising clock edge CLOCK_LAG_NS after its edge_ns.
    A code change settles exponentially with tau_ns, or taus[index] for the entry at index, from delay_ns
    after the edge; kicks[index] in LSB lands on a crosstalk entry's held channel within 1 ps of the edge and
    decays with kick_tau_ns; spikes[index] = (p, n) in LSB rides on each channel at every clock edge, rising
    or falling, of an idle entry."""
    taus, kicks, spikes = taus or {}, kicks or {}, spikes or {}
    edges = np.round([entry.edge_ns + CLOCK_LAG_NS for entry in entries], 6)
    stops = np.append(edges[1:], edges[-1] + entries[-1].hold_ns)
    end_ns = stops[-1] + 1 if end_ns is None else end_ns
    crossings = np.round(np.arange(math.fmod(edges[0], PERIOD_NS / 2), end_ns, PERIOD_NS / 2), 6)
    time = time_grid(edges, crossings, end_ns, delay_ns)

    unit = vdd / 1020
    outp = np.full_like(time, level(entries[0].p, vdd))
    outn = np.full_like(time, level(entries[0].n, vdd))
    for index, (entry, edge, stop) in enumerate(zip(entries, edges, stops)):
        before = entries[index - 1] if index else entry
        moving = 1 - np.exp(-np.clip(time - edge - delay_ns, 0, None) / taus.get(index, tau_ns))
        outp += (level(entry.p, vdd) - level(before.p, vdd)) * moving
        outn += (level(entry.n, vdd) - level(before.n, vdd)) * moving

        if index in kicks:
            since = np.clip(time - edge, 0, None)
            held = outn if entry.p != before.p else outp
            held += kicks[index] * unit * np.clip(since / KICK_RISE_NS, 0, 1) * np.exp(-since / kick_tau_ns)

        if index in spikes:
            for crossing in crossings[(crossings >= edge) & (crossings < stop)]:
                shape = spike(time - crossing)
                outp += spikes[index][0] * unit * shape
                outn += spikes[index][1] * unit * shape

    return time * 1e-9, outp, outn, clock(time, edges[0], vdd)


def write_steps(path, time, outp, outn, clocks):
    write_rows(path, zip(time, outp, outn, clocks))
