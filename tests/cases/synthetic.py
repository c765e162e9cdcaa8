import math
import pathlib
import sys

import numpy as np

NS = 1e-9
VDD = 1.2
LSB = VDD / 1020
CLOCK_LAG = 0.15 * NS
SWITCH_DELAY = 0.2 * NS


def level(code, vdd=VDD):
    return vdd / 3 + code * vdd / 1020


def write_rows(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write("".join(f" {value:.8e} " for value in row).rstrip() + "\n")


# static transfer

def planted_steps():
    # +0.6 LSB at code 100, +0.4 LSB at code 120, paid back by -0.02 LSB a code over 150 to 199
    profile = np.zeros(256)
    profile[100:] += 0.6
    profile[120:] += 0.4
    profile[150:200] -= 0.02 * np.arange(1, 51)
    profile[200:] = 0
    return profile


def broken_monotonicity():
    # -1.3 LSB at code 128 (a 0.3 LSB fall), paid back by +0.0125 LSB a code over 129 to 232
    profile = np.zeros(256)
    profile[128:233] = -1.3 + 0.0125 * np.arange(105)
    return profile


def transfer(profile, code0_lsb=0.0, fullscale_lsb=0.0, vdd=VDD):
    lsb = vdd / 1020
    low = level(0, vdd) + code0_lsb * lsb
    high = level(255, vdd) + fullscale_lsb * lsb
    step = (high - low) / 255
    return low + step * (np.arange(256) + profile)


def write_transfer(path, levels, order=None):
    codes = np.arange(256) if order is None else np.asarray(order)
    write_rows(path, [(code, levels[code]) for code in codes])


# clocked steps

def clock(time, vdd=VDD, period=10 * NS):
    phase = np.mod(time, period)
    rise = np.clip((phase - 0.1 * NS) / (0.1 * NS), 0, 1)
    fall = np.clip((phase - 5.1 * NS) / (0.1 * NS), 0, 1)
    return vdd * (rise - fall)


def step_grid(nominals, end, extra=()):
    coarse = np.arange(0, end, 0.1 * NS)
    fine = [nominal + np.arange(-0.2 * NS, 3.5 * NS, 5e-12) for nominal in nominals]
    corners = [n * 10 * NS + offset for n in range(int(end / (10 * NS)) + 1)
               for offset in (0.1 * NS, 0.2 * NS, 5.1 * NS, 5.2 * NS)]
    grid = np.unique(np.round(np.concatenate([coarse, *fine, corners, list(extra), [end]]), 15))
    return grid[(grid >= 0) & (grid <= end)]


GLITCH_HEIGHT = 0.05
GLITCH_BASE = 0.2 * NS
GLITCH_START = 0.1 * NS
RAMP = 5e-12
GLITCH = None
TAIL_START = 1.5 * NS


def overshoot(height_lsb, tau_ns):
    """a step with a 5 ps ramp that lands height_lsb beyond its final level and decays back with tau_ns"""
    return ("overshoot", height_lsb, tau_ns)


def glitch_corners(nominal):
    begin = nominal * NS + CLOCK_LAG + SWITCH_DELAY
    apex = begin + RAMP + GLITCH_START + GLITCH_BASE / 2
    return begin, apex, (begin, begin + RAMP, apex - GLITCH_BASE / 2, apex, apex + GLITCH_BASE / 2)


def step_output(time, steps, vdd=VDD):
    """each step an exponential of time constant tau, or with tau GLITCH a 5 ps ramp and a triangular glitch,
    or an overshoot()"""
    output = np.zeros_like(time)
    for before, after, nominal, tau in steps:
        change = level(after, vdd) - level(before, vdd)
        begin, apex, _ = glitch_corners(nominal)
        if isinstance(tau, tuple):
            _, height, decay = tau
            ramp = np.clip((time - begin) / RAMP, 0, 1)
            late = np.exp(-np.clip(time - begin, 0, None) / (decay * NS))
            output += ramp * (change + np.sign(change) * height * LSB * late)
        elif tau is GLITCH:
            output += change * np.clip((time - begin) / RAMP, 0, 1)
            output += GLITCH_HEIGHT * np.clip(1 - np.abs(time - apex) / (GLITCH_BASE / 2), 0, None)
        else:
            active = time > begin
            output[active] += change * (1 - np.exp(-(time[active] - begin) / (tau * NS)))
    return output


def exponential_steps(steps, end=None, vdd=VDD, extra=()):
    """steps: (before, after, nominal_ns, tau_ns), the output starting at level(before) of the first"""
    end = (steps[-1][2] + 20) * NS if end is None else end
    extra = list(extra) + [corner for _, _, nominal, tau in steps if tau is GLITCH
                           for corner in glitch_corners(nominal)[2]]
    time = step_grid([nominal * NS for _, _, nominal, _ in steps], end, extra)
    output = level(steps[0][0], vdd) + step_output(time, steps, vdd)
    return time, output, clock(time, vdd)


def kicked(time, output, height_lsb, vdd=VDD):
    """a supply feed's kick at every clock edge: a triangle of height_lsb from 0.1 ns before the edge's
    mid-crossing, peaking 0.1 ns after it and gone 0.4 ns later; time must hold KICK_CORNERS"""
    edges = np.concatenate([crossings_of_clock(time[-1], 0.15 * NS), crossings_of_clock(time[-1], 5.15 * NS)])
    kick = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge + 0.1 * NS) / (0.2 * NS), 0, 1)
        fall = np.clip((edge + 0.5 * NS - time) / (0.4 * NS), 0, 1)
        kick += np.minimum(rise, fall) * (time > edge - 0.1 * NS) * (time < edge + 0.5 * NS)
    return output + height_lsb * LSB * kick


def crossings_of_clock(end, offset):
    return np.arange(offset, end, 10 * NS)


def kick_corners(end):
    return [edge + shift for offset in (0.15 * NS, 5.15 * NS) for edge in crossings_of_clock(end, offset)
            for shift in (-0.1 * NS, 0.1 * NS, 0.5 * NS)]


def exponential_answer(tau_ns, steps_lsb=1.0):
    return (SWITCH_DELAY + tau_ns * NS * math.log(2 * abs(steps_lsb))) / NS


def exponential_area(tau_ns, steps_lsb=1.0):
    return abs(steps_lsb) * LSB * (SWITCH_DELAY + tau_ns * NS) * 1e12


def exponential_tail(tau_ns, steps_lsb=1.0):
    """what is left of the step at TAIL_START, short of the final level, so negative"""
    return -abs(steps_lsb) * math.exp(-(TAIL_START - SWITCH_DELAY) / (tau_ns * NS))


def glitch_answer(band=LSB / 2):
    """settling to the band and area of a 1 LSB step, either way, with the triangular glitch"""
    settle = SWITCH_DELAY + RAMP + GLITCH_START + GLITCH_BASE * (1 - band / (2 * GLITCH_HEIGHT))
    area = LSB * (SWITCH_DELAY + RAMP / 2) + GLITCH_HEIGHT * GLITCH_BASE / 2
    return settle / NS, area * 1e12


def overshoot_answer(step, band_lsb=0.5):
    """settling to band_lsb, tail in LSB and area in pV s of a 1 LSB overshoot() step"""
    _, height, decay = step
    settle = SWITCH_DELAY / NS + decay * math.log(height / band_lsb)
    tail = height * math.exp(-(TAIL_START - SWITCH_DELAY) / (decay * NS))
    # the ramp's few ps are summed on a fine grid, the rest is closed form
    ramp = np.linspace(0, RAMP, 20001)
    error = np.abs(ramp / RAMP * (1 + height * np.exp(-ramp / (decay * NS))) - 1) * LSB
    area = (LSB * SWITCH_DELAY + np.sum(0.5 * (error[1:] + error[:-1]) * np.diff(ramp))
            + height * LSB * decay * NS * math.exp(-RAMP / (decay * NS)))
    return settle, tail, area * 1e12


def write_record(path, time, output, clocks):
    write_rows(path, zip(time, output, time, clocks))


# the settling bench's order: from 31 each carry up and back, then one unary leg up to the next carry

CARRIES = [(32 * unary - 1, 32 * unary) for unary in range(1, 8)]
DIRECTIONS = [direction for low, high in CARRIES for direction in ((low, high), (high, low))]
ONE_PERIOD = {(32, 31), (64, 63)}
UNARY_TAU = 0.3


def carry_steps(taus):
    """taus: every carry direction to its time constant or GLITCH, from 20 ns on, held 20 ns or 10 ns in ONE_PERIOD"""
    steps = []
    code, nominal = CARRIES[0][0], 20
    for low, high in CARRIES:
        for after in [high, low] if code == low else [low, high, low]:
            steps.append((code, after, nominal, taus.get((code, after), UNARY_TAU)))
            nominal += 10 if (code, after) in ONE_PERIOD else 20
            code = after
    return steps


def spread_taus(slowest, glitch, major=(0.55, 0.35)):
    """distinct time constants from 0.20 ns up, slowest at 0.9 ns, glitch with the triangle, major for 127/128"""
    taus = {direction: 0.20 + 0.02 * index for index, direction in enumerate(DIRECTIONS)}
    taus[(127, 128)], taus[(128, 127)] = major
    taus[slowest] = 0.9
    taus[glitch] = GLITCH
    return taus


FIRST_SLOW = spread_taus(slowest=(31, 32), glitch=(224, 223))
LAST_SLOW = spread_taus(slowest=(224, 223), glitch=(31, 32), major=(0.35, 0.55))
MAJOR_GLITCH = spread_taus(slowest=(191, 192), glitch=(127, 128))
MAJOR_SLOW = spread_taus(slowest=(128, 127), glitch=(31, 32))


def step_list(steps):
    return ",".join(f"{before}:{after}@{nominal:g}" for before, after, nominal, _ in steps)


def write_all(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_transfer(folder / "planted.dat", transfer(planted_steps(), code0_lsb=1.5, fullscale_lsb=-0.7))
    write_transfer(folder / "nonmonotonic.dat", transfer(broken_monotonicity()))
    write_record(folder / "first_slow.dat", *exponential_steps(carry_steps(FIRST_SLOW)))
    write_record(folder / "last_slow.dat", *exponential_steps(carry_steps(LAST_SLOW)))
    write_record(folder / "major_glitch.dat", *exponential_steps(carry_steps(MAJOR_GLITCH)))


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else ".")
