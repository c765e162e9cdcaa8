import math
import pathlib
import subprocess

import numpy as np

from mazethresh import spice
from mazethresh.linearity import CODES, endpoint_errors
from mazethresh.records import MeasurementError, read_numbers

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "mazethresh_dac.va"

# driver inputs q0 to q4 are binary bits 0 to 4, q5 to q11 the unary legs u1 to u7
BINARY_LEGS = 5
UNARY_LEGS = 7
LEGS = BINARY_LEGS + UNARY_LEGS
WEIGHTS = [f"wb{bit}" for bit in range(BINARY_LEGS)] + [f"wu{leg}" for leg in range(1, UNARY_LEGS + 1)]
PARAMETERS = ["vminus", "vplus"] + WEIGHTS + ["rout"]

# Thevenin probe: a small current into dac_out at mid-window
PROBE_CODE = 128
PROBE_AMPS = 10e-6

TIMEOUT = 1800


def leg_mask(code):
    if not 0 <= code < CODES:
        raise MeasurementError(f"code {code} lies outside 0 to {CODES - 1}")
    unary = code >> BINARY_LEGS
    mask = code & ((1 << BINARY_LEGS) - 1)
    for leg in range(unary):
        mask |= 1 << (BINARY_LEGS + leg)
    return mask


def single_legs():
    return [1 << leg for leg in range(LEGS)]


def fit(vdd, code_levels, leg_levels, probed):
    """model parameters from the transistor levels: every code, each leg alone, and dac_out under the probe current"""
    if len(code_levels) != CODES or len(leg_levels) != LEGS:
        raise MeasurementError(f"{len(code_levels)} code levels and {len(leg_levels)} leg levels")
    zero, full = code_levels[0], code_levels[-1]
    span = (full - zero) * CODES / (CODES - 1)
    if not span > 0:
        raise MeasurementError("full scale is not above code 0")
    params = {
        "vminus": zero / vdd,
        "vplus": (zero + span) / vdd,
    }
    for name, level in zip(WEIGHTS, leg_levels):
        params[name] = (level - zero) / span
    params["rout"] = (probed - code_levels[PROBE_CODE]) / PROBE_AMPS
    if not params["rout"] > 0:
        raise MeasurementError(f"Thevenin resistance {params['rout']:.4g} Ohm is not positive")
    return params


def inl_error_peak(model_levels, transistor_levels):
    _, model_inl = endpoint_errors(np.asarray(model_levels, dtype=float))
    _, transistor_inl = endpoint_errors(np.asarray(transistor_levels, dtype=float))
    return float(np.max(np.abs(model_inl - transistor_inl)))


def model_card(params):
    values = " ".join(f"{name}={params[name]:.9g}" for name in PARAMETERS)
    return f".model dac_model mazethresh_dac {values}"


def read_sweep(path, count):
    """dac_out at each pattern index of a dc sweep, from wrdata's two columns"""
    table = read_numbers(path, 2)
    index = np.rint(table[:, 0])
    if np.any(np.abs(table[:, 0] - index) > 1e-6) or len(index) != count or \
            np.any(np.sort(index) != np.arange(count)):
        raise MeasurementError(f"{path}: the sweep does not hold indices 0 to {count - 1} once each")
    return [float(level) for level in table[np.argsort(index), 1]]


def run_ngspice(workdir, name, text):
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    return spice.run(deck, TIMEOUT, MeasurementError)


def need(name):
    return spice.need(name, MeasurementError)


def pattern_table(levels):
    # a source's level against the pattern index, flat around each index
    points = []
    for index, level in enumerate(levels):
        points += [f"{index - 0.4:g}", f"{level:.9g}", f"{index + 0.4:g}", f"{level:.9g}"]
    lines = []
    for start in range(0, len(points), 16):
        lines.append("+ " + ", ".join(points[start:start + 16]) + ("," if start + 16 < len(points) else ""))
    return "pwl(v(pattern),\n" + "\n".join(lines) + ")"


def leg_buffers(masks, vdd, on, off):
    """each leg's pair of nets (on{leg}, off{leg}) from a kit buffer, stepped through the masks by v(pattern)"""
    lines = []
    for leg in range(LEGS):
        high = [vdd if mask >> leg & 1 else 0.0 for mask in masks]
        low = [vdd - level for level in high]
        lines += [f"bq{leg} iq{leg} 0 v = {pattern_table(high)}",
                  f"bqb{leg} iqb{leg} 0 v = {pattern_table(low)}",
                  f"x{on}{leg} {on}{leg} iq{leg} vdd vss sg13g2_buf_1",
                  f"x{off}{leg} {off}{leg} iqb{leg} vdd vss sg13g2_buf_1"]
    return lines


def transistor_deck(header, netlist, vdd, masks):
    """masks, then the probe: the probe code's mask with the probe current into dac_out"""
    patterns = masks + [leg_mask(PROBE_CODE)]
    sources = leg_buffers(patterns, vdd, "q", "qb")
    probe = [0.0] * len(masks) + [PROBE_AMPS]
    q = " ".join(f"q{leg}" for leg in range(LEGS))
    qb = " ".join(f"qb{leg}" for leg in range(LEGS))
    b = " ".join(f"b{leg}" for leg in range(LEGS))
    bb = " ".join(f"bb{leg}" for leg in range(LEGS))
    stdcells = spice.stdcells(MeasurementError)
    return "\n".join([
        "model parameters: dac_driver and dac_ladder at each leg pattern",
        f".include {header}",
        f".include {netlist}",
        f".include {stdcells}",
        "",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "",
        "* retimer outputs from kit cells, each a table of the pattern index",
        "vpattern pattern 0 0",
        *sources,
        "",
        f"xdriver {q}\n+ {qb}\n+ {b}\n+ {bb} vdd vss dac_driver",
        f"xladder {b}\n+ {bb} out vdd vss dac_ladder",
        "",
        "* slicer input, wire estimate, and the Thevenin probe in the last pattern",
        "xslicer out vss cap_cmim w=6.27u l=6.27u",
        "cwire out vss 10f",
        f"bprobe vss out i = {pattern_table(probe)}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"dc vpattern 0 {len(patterns) - 1} 1",
        "wrdata transistors.dat v(out)",
        ".endc",
        ".end",
        "",
    ])


def characterise(workdir, vdd, header, netlist, all_codes=True):
    """transistor levels and the model's parameters from the extracted ladder at the corner signoff gives"""
    codes = list(range(CODES)) if all_codes else [0, PROBE_CODE, CODES - 1]
    masks = [leg_mask(code) for code in codes] + single_legs()
    run_ngspice(workdir, "transistors", transistor_deck(header, netlist, vdd, masks))
    levels = read_sweep(workdir / "transistors.dat", len(masks) + 1)
    by_code = dict(zip(codes, levels[:len(codes)]))
    leg_levels = levels[len(codes):len(masks)]
    probed = levels[-1]
    if all_codes:
        code_levels = [by_code[code] for code in range(CODES)]
    else:
        # the fit reads code 0, the probe code and full scale only
        code_levels = [by_code.get(code, math.nan) for code in range(CODES)]
    return fit(vdd, code_levels, leg_levels, probed), (code_levels if all_codes else None)


def compile_model(workdir):
    osdi = (workdir / "mazethresh_dac.osdi").resolve()
    try:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True,
                              timeout=300)
    except FileNotFoundError:
        raise MeasurementError("openvaf is not installed") from None
    if done.returncode != 0 or not osdi.is_file():
        raise MeasurementError(f"openvaf failed on {SOURCE.name}: {done.stdout}{done.stderr}")
    return osdi


def model_deck(osdi, params, vdd):
    bits = []
    for bit in range(8):
        levels = [vdd if code >> bit & 1 else 0.0 for code in range(CODES)]
        bits.append(f"bcode{bit} code{bit} 0 v = {pattern_table(levels)}")
    return "\n".join([
        "model transfer: the compiled Verilog-A model over every code",
        model_card(params),
        f"vsupply vdd 0 {vdd}",
        "vpattern pattern 0 0",
        *bits,
        "ndac code7 code6 code5 code4 code3 code2 code1 code0 out vdd 0 dac_model",
        "",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "set wr_singlescale",
        f"dc vpattern 0 {CODES - 1} 1",
        "wrdata model.dat v(out)",
        ".endc",
        ".end",
        "",
    ])


def transfer(params, workdir, vdd):
    """dac_out at every code from the compiled model"""
    osdi = compile_model(workdir)
    run_ngspice(workdir, "model", model_deck(osdi, params, vdd))
    return read_sweep(workdir / "model.dat", CODES)


def write_parameters(path, params):
    path.write_text("".join(f"{name} {params[name]:.9g}\n" for name in PARAMETERS))


def read_parameters(path):
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            name, value = words
            params[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: garbled line {line.strip()!r}") from None
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise MeasurementError(f"{path}: {', '.join(missing)} missing")
    return params
