#!/usr/bin/env python3
# =============================================================================
# measure.py  harmonic, quadrature, ringing, wake and current figures
# =============================================================================

import argparse
import math
import os
import re
import sys
from typing import NamedTuple

import numpy as np

PINS      = ("v(out_i_p)", "v(out_i_n)", "v(out_q_p)", "v(out_q_n)")
CHANNELS  = (("v(out_i_p)", "v(out_i_n)"), ("v(out_q_p)", "v(out_q_n)"))
SUPPLY    = "i(vdd)"
REFERENCE = "i(vref_meter)"
EN_SOURCE = "i(ven)"

MIN_ROWS          = 4
POINTS_PER_PERIOD = 256
PERIOD_TOLERANCE  = 1e-6
EDGE_TOLERANCE    = 1e-9
STEP_DEG          = 15.0
TECHNIQUE_POINTS  = 24
QUADRATURE_DEG    = 90.0

# Below 1 uV the third-harmonic phase is numerical noise, so a dead output
# must fail rather than report a random quadrature error.
PHASE_FLOOR_V = 1e-6

# An npn13G2 counts as conducting from this V_BE up.
VBE_ON = 0.5

# wake band and settled-window limits
WAKE_AMPLITUDE_DB   = 1.0
WAKE_QUADRATURE_DEG = 2.0
SETTLED_SPREAD_DB   = 0.25
SETTLED_SPREAD_DEG  = 0.5
SETTLED_WINDOWS     = 3


class MeasureError(ValueError):
    """A table, window or point set that cannot give a figure."""


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, columns=()):
    """Read a wrdata table into a dict of column name to array."""
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read table ({error.strerror})") from None
    if not lines:
        raise MeasureError(f"{path}: empty table")

    names = [name.lower() for name in lines[0][1]]
    if any(is_number(name) for name in names):
        raise MeasureError(f"{path}: first line is not a header of vector names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in header")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric entry") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: NaN or infinite entry")
        rows.append(values)
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {MIN_ROWS} needed")

    data = np.array(rows)
    table = {name: data[:, index] for index, name in enumerate(names)}
    if "time" in table and np.any(np.diff(table["time"]) <= 0):
        raise MeasureError(f"{path}: time is not strictly increasing")
    for name in columns:
        try:
            column(table, name)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    return table


def column(table, name):
    """Column of a table by vector name, case-insensitive."""
    key = name.lower()
    if key in table:
        return table[key]

    # ngspice can name a source current either i(vdd) or vdd#branch
    if key.startswith("i(") and key.endswith(")"):
        alias = key[2:-1] + "#branch"
    elif key.endswith("#branch"):
        alias = "i(" + key[:-7] + ")"
    else:
        alias = None
    if alias in table:
        return table[alias]
    raise MeasureError(f"column {name} absent (columns: {' '.join(table)})")


# -----------------------------------------------------------------------------
# Windows
# -----------------------------------------------------------------------------

def check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and waveform must be 1-D arrays of one length, 2 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def check_window(t, start, stop):
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise MeasureError(f"window [{start:g}, {stop:g}] is empty or not finite")
    edge = EDGE_TOLERANCE * (t[-1] - t[0])
    if start < t[0] - edge or stop > t[-1] + edge:
        raise MeasureError(f"window [{start:g}, {stop:g}] lies outside the data [{t[0]:g}, {t[-1]:g}]")


def window_samples(t, v, start, stop):
    inside = (t > start) & (t < stop)
    x = np.concatenate(([start], t[inside], [stop]))
    return x, np.interp(x, t, v)


def window_mean(t, v, start, stop):
    """Time-weighted mean of v over [start, stop]."""
    t, v = check_waveform(t, v)
    check_window(t, start, stop)
    x, y = window_samples(t, v, start, stop)
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / (2.0 * (stop - start)))


def window_span(t, v, start, stop):
    """Peak-to-peak of v over [start, stop]."""
    t, v = check_waveform(t, v)
    check_window(t, start, stop)
    y = window_samples(t, v, start, stop)[1]
    return float(np.max(y) - np.min(y))


# -----------------------------------------------------------------------------
# Harmonics
# -----------------------------------------------------------------------------

def harmonic(t, v, f0, k, start, stop):
    """Peak phasor of the k*f0 component of v over [start, stop], cosine reference."""
    t, v = check_waveform(t, v)
    if not (math.isfinite(f0) and f0 > 0):
        raise MeasureError(f"fundamental {f0:g} Hz is not a positive frequency")
    if k != int(k) or k < 1:
        raise MeasureError(f"harmonic order {k} is not a positive integer")
    k = int(k)
    check_window(t, start, stop)

    periods = (stop - start) * f0
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_TOLERANCE:
        raise MeasureError(f"window holds {periods:.9g} periods of {f0:g} Hz, not a whole number")

    count = whole * max(POINTS_PER_PERIOD, 32 * k)
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, t, v)
    return complex(2.0 * np.mean(samples * np.exp(-2j * np.pi * k * f0 * grid)))


def decibels(numerator, denominator):
    if numerator == 0:
        return -math.inf
    if denominator == 0:
        return math.inf
    return 20.0 * math.log10(numerator / denominator)


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def pin_harmonic(table, pin, f0, k, start, stop):
    return harmonic(column(table, "time"), column(table, pin), f0, k, start, stop)


def differential_harmonic(table, channel, f0, k, start, stop):
    positive, negative = channel
    difference = column(table, positive) - column(table, negative)
    return harmonic(column(table, "time"), difference, f0, k, start, stop)


# -----------------------------------------------------------------------------
# Chain figures
# -----------------------------------------------------------------------------

def h3_min_mv(table, f0, start, stop):
    """Least 3*f0 peak amplitude over the four output pins, in mV."""
    return 1e3 * min(abs(pin_harmonic(table, pin, f0, 3, start, stop)) for pin in PINS)


def hrr_min_db(table, f0, start, stop):
    """Least of HRR1 and HRR2 over both differential outputs, in dB."""
    ratios = []
    for channel in CHANNELS:
        h1, h2, h3 = (abs(differential_harmonic(table, channel, f0, k, start, stop)) for k in (1, 2, 3))
        ratios += [decibels(h3, h1), decibels(h3, h2)]
    return min(ratios)


def quad_error_deg(table, f0, start, stop):
    """Phase of Q over I at 3*f0, less 90 degrees, in [-180, 180)."""
    phasors = [differential_harmonic(table, channel, f0, 3, start, stop) for channel in CHANNELS]
    if min(abs(phasor) for phasor in phasors) < PHASE_FLOOR_V:
        raise MeasureError("third harmonic below 1 uV on a differential output, no phase to compare")
    in_phase, quadrature = phasors
    return wrap_deg(math.degrees(np.angle(quadrature) - np.angle(in_phase)) - QUADRATURE_DEG)


def idd_ma(table, start, stop, supply=SUPPLY):
    """Mean current delivered by the one named supply over the window, in mA."""
    return -1e3 * window_mean(column(table, "time"), column(table, supply), start, stop)


def chain_figures(table, f0, start, stop, supply=SUPPLY):
    return {
        "h3_min_mv":      h3_min_mv(table, f0, start, stop),
        "hrr_min_db":     hrr_min_db(table, f0, start, stop),
        "quad_error_deg": quad_error_deg(table, f0, start, stop),
        "idd_ma":         idd_ma(table, start, stop, supply),
    }


# -----------------------------------------------------------------------------
# Quadrature, flatness and ringing
# -----------------------------------------------------------------------------

def error_ratio(e_early_deg, e_late_deg, input_error_deg=5.0):
    """Worse output quadrature error over the input error, as a magnitude."""
    values = (e_early_deg, e_late_deg, input_error_deg)
    if not all(math.isfinite(value) for value in values) or input_error_deg == 0:
        raise MeasureError("quadrature errors must be finite and the input error nonzero")
    return max(abs(e_early_deg), abs(e_late_deg)) / abs(input_error_deg)


def flatness_deviation_db(runs, reference):
    """Largest per-pin 3*f change against the reference, runs of (f0, table, start, stop), in dB."""
    frequencies = [run[0] for run in runs]
    matches = [index for index, f0 in enumerate(frequencies) if math.isclose(f0, reference, rel_tol=1e-9)]
    if len(matches) != 1:
        raise MeasureError(f"reference {reference:g} Hz must match exactly one run")
    if len(runs) < 2 or len(set(frequencies)) != len(frequencies):
        raise MeasureError("flatness needs two or more runs at distinct frequencies")

    amplitudes = [[abs(pin_harmonic(table, pin, f0, 3, start, stop)) for pin in PINS]
                  for f0, table, start, stop in runs]
    base = amplitudes[matches[0]]
    return max(abs(decibels(value, base[pin]))
               for index, values in enumerate(amplitudes) if index != matches[0]
               for pin, value in enumerate(values))


def ring_mv(table, start, stop):
    """Largest peak-to-peak of the differential and common-mode outputs, in mV."""
    t = column(table, "time")
    spans = []
    for positive, negative in CHANNELS:
        v_positive, v_negative = column(table, positive), column(table, negative)
        for wave in (v_positive - v_negative, (v_positive + v_negative) / 2.0):
            spans.append(window_span(t, wave, start, stop))
    return 1e3 * max(spans)


# -----------------------------------------------------------------------------
# Technique sweep
# -----------------------------------------------------------------------------

def technique_points(phases_deg, h3, h1):
    """Check a 24-point drive-phase sweep and sort it by phase."""
    arrays = [np.asarray(values, dtype=float) for values in (phases_deg, h3, h1)]
    if any(array.shape != (TECHNIQUE_POINTS,) for array in arrays):
        raise MeasureError(f"technique sweep needs exactly {TECHNIQUE_POINTS} phases and amplitudes")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("technique sweep holds NaN or infinite values")

    phases, h3, h1 = arrays
    steps = phases / STEP_DEG
    index = np.round(steps).astype(int)
    if np.any(np.abs(steps - index) > 1e-6) or np.any(index < 0) or np.any(index >= TECHNIQUE_POINTS):
        raise MeasureError(f"drive phases must lie on the {STEP_DEG:g} degree grid from 0 to 345")
    if len(set(index.tolist())) != TECHNIQUE_POINTS:
        raise MeasureError("drive phases repeat, the sweep is incomplete")

    order = np.argsort(index)
    return index[order] * STEP_DEG, h3[order], h1[order]


def peak_phase_deg(phases, values):
    """Phase of the largest value, refined by a parabola through its neighbours."""
    centre = int(np.argmax(values))
    before = values[(centre - 1) % len(values)]
    after = values[(centre + 1) % len(values)]
    curvature = before - 2.0 * values[centre] + after
    shift = 0.0 if curvature == 0 else 0.5 * (before - after) / curvature
    shift = min(max(shift, -0.5), 0.5)
    return (phases[centre] + shift * STEP_DEG) % 360.0


def quadrature_offset_deg(phase):
    """Circular distance from the nearer of 90 and 270 degrees."""
    distance = (phase - QUADRATURE_DEG) % 180.0
    return min(distance, 180.0 - distance)


def technique_figures(phases_deg, h3, h1):
    """Quadrature offsets of the third-harmonic peak and fundamental minimum."""
    phases, h3, h1 = technique_points(phases_deg, h3, h1)
    return {
        "h3_peak_offset_deg": quadrature_offset_deg(peak_phase_deg(phases, h3)),
        "h1_min_offset_deg":  quadrature_offset_deg(peak_phase_deg(phases, -h1)),
    }


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

DEVICE    = "npn13g2"
KIT_CELLS = ("rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "cparasitic",
             "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
GROUNDS   = ("0", "gnd")
DUT       = "xdut"

# least field count of each element letter, name included
ELEMENT_FIELDS = {
    "b": 4, "c": 4, "d": 4, "e": 4, "f": 4, "g": 4, "h": 4,
    "i": 3, "k": 4, "l": 4, "m": 6, "q": 5, "r": 4, "v": 3,
}

TOP_COMMANDS = {
    ".ac", ".csparam", ".dc", ".four", ".func", ".ic", ".meas", ".measure", ".model", ".nodeset",
    ".noise", ".op", ".option", ".options", ".param", ".plot", ".print", ".probe", ".save",
    ".temp", ".title", ".tran", ".width",
}
SUBCKT_COMMANDS = {".func", ".ic", ".model", ".nodeset", ".param"}

# ngspice ends a line at ';', at '//' and at a '$' set off by white space
COMMENT = re.compile(r";|//|(?<=\s)\$(?=\s|$)")


class Element(NamedTuple):
    name: str
    fields: list
    where: str


class Subcircuit(NamedTuple):
    name: str
    ports: list
    where: str
    elements: list


class Netlist(NamedTuple):
    subcircuits: dict
    elements: list
    global_nodes: set


class Device(NamedTuple):
    name: str
    collector: str
    emitter: str
    base: str


def split_fields(text, where):
    """Fields of a card, with brackets and quotes kept whole and a = b joined into one field."""
    text = re.sub(r"\s*=\s*", "=", text.strip())
    fields, current, depth, quoted = [], "", 0, False
    for character in text:
        if character == "'":
            quoted = not quoted
        elif not quoted and character in "{(":
            depth += 1
        elif not quoted and character in "})":
            depth -= 1
            if depth < 0:
                raise MeasureError(f"{where}: unbalanced bracket")
        if character.isspace() and depth == 0 and not quoted:
            if current:
                fields.append(current)
            current = ""
        else:
            current += character
    if depth or quoted:
        raise MeasureError(f"{where}: unbalanced bracket or quote")
    if current:
        fields.append(current)
    return fields


def names_before_parameters(fields, where):
    """Leading names of a card, checked to be followed by name=value parameters alone."""
    parameter = [index for index, field in enumerate(fields) if "=" in field or field == "params:"]
    first = parameter[0] if parameter else len(fields)
    if len(parameter) != len(fields) - first:
        raise MeasureError(f"{where}: a node or name follows the parameters")
    return fields[:first]


def read_cards(path, title):
    """Logical lines of one file as (where, text), continuations joined and comments dropped."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read netlist ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: netlist is not plain ASCII") from None

    cards = []
    for number, line in enumerate(lines[1:] if title else lines, 2 if title else 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        text = COMMENT.split(text, maxsplit=1)[0].strip()
        if text.startswith("+"):
            if not cards:
                raise MeasureError(f"{path}:{number}: continuation with no card before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + text[1:])
        elif text:
            cards.append((f"{path}:{number}", text))
    return cards


def in_kit(path):
    """True for a file under $PDK_ROOT or in a kit's libs.tech tree."""
    real = os.path.realpath(path)
    root = os.environ.get("PDK_ROOT")
    if root and real.startswith(os.path.realpath(root) + os.sep):
        return True
    return "libs.tech" in real.split(os.sep)


def read_netlist(path, netlist=None, title=True):
    """Subcircuits and top-level elements of a deck and of the files it includes."""
    netlist = Netlist({}, [], set()) if netlist is None else netlist
    subcircuit = None
    control = False
    for where, text in read_cards(path, title):
        command = text.split()[0].lower()
        if control:
            control = command != ".endc"
            continue
        if command == ".control":
            control = True
            continue
        if command == ".end":
            break

        original = split_fields(text, where)
        fields = [field.lower() for field in original]
        owner = netlist.elements if subcircuit is None else subcircuit.elements

        # subcircuits
        if command == ".subckt":
            if subcircuit is not None:
                raise MeasureError(f"{where}: nested .subckt definitions are not supported")
            names = names_before_parameters(fields[1:], where)
            if not names:
                raise MeasureError(f"{where}: .subckt without a name")
            if names[0] in netlist.subcircuits:
                raise MeasureError(f"{where}: subcircuit {names[0]} is defined twice")
            subcircuit = Subcircuit(names[0], names[1:], where, [])
        elif command == ".ends":
            if subcircuit is None:
                raise MeasureError(f"{where}: .ends outside a subcircuit")
            if len(fields) > 1 and fields[1] != subcircuit.name:
                raise MeasureError(f"{where}: .ends {fields[1]} closes subcircuit {subcircuit.name}")
            netlist.subcircuits[subcircuit.name] = subcircuit
            subcircuit = None

        # other files
        elif command in (".include", ".inc"):
            if len(fields) != 2:
                raise MeasureError(f"{where}: .include needs exactly one file")
            included = os.path.join(os.path.dirname(path), original[1].strip("'\""))
            # The kit's model files are not read, so its subcircuits stay leaves.
            if not in_kit(included):
                read_netlist(included, netlist, title=False)
        elif command == ".lib":
            continue

        # other commands
        elif command == ".global":
            netlist.global_nodes.update(fields[1:])
        elif command.startswith("."):
            if command not in (TOP_COMMANDS if subcircuit is None else SUBCKT_COMMANDS):
                raise MeasureError(f"{where}: unknown command {command}")

        # elements
        elif command[0] == "x":
            if len(names_before_parameters(fields, where)) < 2:
                raise MeasureError(f"{where}: instance {command} names no subcircuit")
            owner.append(Element(command, fields, where))
        elif command[0] in ELEMENT_FIELDS:
            least = ELEMENT_FIELDS[command[0]]
            if len(fields) < least:
                raise MeasureError(f"{where}: {command} has {len(fields)} fields, at least {least} needed")
            owner.append(Element(command, fields, where))
        else:
            raise MeasureError(f"{where}: unknown card {command}")

    if control:
        raise MeasureError(f"{path}: .control without .endc")
    if subcircuit is not None:
        raise MeasureError(f"{subcircuit.where}: subcircuit {subcircuit.name} has no .ends")
    return netlist


# -----------------------------------------------------------------------------
# Flattening
# -----------------------------------------------------------------------------

def flat_node(node, prefix, ports, netlist):
    """Node name as ngspice prints it."""
    # ngspice renames gnd to 0 throughout the deck, inside subcircuits too
    if node in GROUNDS:
        return "0"
    if node in netlist.global_nodes:
        return node
    if node in ports:
        return ports[node]
    return f"{prefix}.{node}" if prefix else node


def npn_devices(netlist, dut=DUT):
    """Every npn13G2 under the top-level instance dut, in netlist order."""
    dut = dut.lower()
    matches = [element for element in netlist.elements if element.name == dut]
    if len(matches) != 1:
        raise MeasureError(f"{len(matches)} top-level instances named {dut}, exactly 1 needed")

    devices = []

    def visit(element, prefix, ports, stack):
        names = names_before_parameters(element.fields, element.where)
        nodes = [flat_node(node, prefix, ports, netlist) for node in names[1:-1]]
        target = names[-1]
        path = f"{prefix}.{element.name}" if prefix else element.name

        if target == DEVICE:
            if len(nodes) != 4:
                raise MeasureError(f"{element.where}: {element.name} has {len(nodes)} nodes, npn13G2 has 4")
            devices.append(Device(path, nodes[0], nodes[2], nodes[1]))
            return
        if target not in netlist.subcircuits:
            if target in KIT_CELLS:
                return
            raise MeasureError(f"{element.where}: subcircuit {target} is neither in the netlist nor a kit cell")
        if target in stack:
            raise MeasureError(f"{element.where}: subcircuit {target} contains itself")

        subcircuit = netlist.subcircuits[target]
        if len(nodes) != len(subcircuit.ports):
            raise MeasureError(f"{element.where}: {element.name} has {len(nodes)} nodes, "
                               f"{target} has {len(subcircuit.ports)} ports")
        inner = dict(zip(subcircuit.ports, nodes))
        for child in subcircuit.elements:
            if child.name[0] == "x":
                visit(child, path, inner, stack + (target,))
            elif child.name[0] == "q":
                raise MeasureError(f"{child.where}: bare bipolar {child.name} in the IP, only npn13G2 is judged")

    visit(matches[0], "", {}, ())
    if not devices:
        raise MeasureError(f"no npn13G2 under {dut}")
    return devices


# -----------------------------------------------------------------------------
# Breakdown
# -----------------------------------------------------------------------------

def node_voltage(table, node):
    """Voltage of a flattened node, written as v(node) or as the bare vector name."""
    if node == "0":
        return np.zeros_like(column(table, "time"))
    for key in (f"v({node})", node):
        if key in table:
            return table[key]
    raise MeasureError(f"node voltage v({node}) absent from the table")


def check_nodes(table, nodes):
    """Fail, naming every one, unless each node voltage is in the table."""
    missing = []
    for node in sorted(nodes):
        try:
            node_voltage(table, node)
        except MeasureError:
            missing.append(f"v({node})")
    if missing:
        raise MeasureError(f"{len(missing)} node voltages absent from the table: {' '.join(missing)}")


def vce_peaks(table, devices):
    """Highest v(c) - v(e) of each device over the whole table, as (peak, time, device)."""
    check_nodes(table, {node for device in devices for node in (device.collector, device.emitter)})

    t = column(table, "time")
    peaks = []
    for device in devices:
        vce = node_voltage(table, device.collector) - node_voltage(table, device.emitter)
        index = int(np.argmax(vce))
        peaks.append((float(vce[index]), float(t[index]), device))
    return peaks


def worst_vce(table, devices):
    """Peak, time and device of the highest collector-emitter voltage, the first of a tie."""
    return max(vce_peaks(table, devices), key=lambda peak: peak[0])


def vce_on_peaks(table, devices, vbe_on=VBE_ON):
    """Highest v(c) - v(e) of each device at the points where v(b) - v(e) is vbe_on or more.

    Each peak is (vce, vbe, time, device). A device that never conducts has none."""
    check_nodes(table, {node for device in devices for node in (device.collector, device.base, device.emitter)})

    t = column(table, "time")
    peaks = []
    for device in devices:
        emitter = node_voltage(table, device.emitter)
        vce = node_voltage(table, device.collector) - emitter
        vbe = node_voltage(table, device.base) - emitter
        on = np.flatnonzero(vbe >= vbe_on)
        if on.size == 0:
            continue
        index = int(on[np.argmax(vce[on])])
        peaks.append((float(vce[index]), float(vbe[index]), float(t[index]), device))
    return peaks


def worst_vce_on(table, devices, vbe_on=VBE_ON):
    """Highest V_CE of any conducting device, as (vce, vbe, time, device), the first of a tie."""
    peaks = vce_on_peaks(table, devices, vbe_on)
    if not peaks:
        raise MeasureError(f"none of {len(devices)} npn13G2 reaches a V_BE of {vbe_on:g} V, nothing to judge")
    return max(peaks, key=lambda peak: peak[0])


# -----------------------------------------------------------------------------
# Device groups
# -----------------------------------------------------------------------------

GROUPS = ("input followers", "input-follower sinks", "lower pairs", "upper pairs",
          "buffer followers", "buffer sinks", "bias-mirror devices", "other devices")
SINK_BIAS   = f"{DUT}.vsink"
BUFFER_BIAS = f"{DUT}.vsink_buffer"


def device_groups(devices, sink_bias=SINK_BIAS, buffer_bias=BUFFER_BIAS):
    """Group name of each device, from its nets alone, so that extraction's renaming leaves it alone.

    The bias mirror's devices are diode-connected; the sinks have their bases
    on the two sink bias lines; a follower's emitter is a sink's collector;
    the lower pairs' bases are the input followers' emitters, and the upper
    pairs' emitters are the lower pairs' collectors."""
    groups = {}
    for device in devices:
        if device.base == device.collector:
            groups[device] = "bias-mirror devices"
        elif device.base == sink_bias:
            groups[device] = "input-follower sinks"
        elif device.base == buffer_bias:
            groups[device] = "buffer sinks"

    def collectors(name):
        return {device.collector for device, group in groups.items() if group == name}

    for follower, sink in (("input followers", "input-follower sinks"), ("buffer followers", "buffer sinks")):
        outputs = collectors(sink)
        for device in devices:
            if device not in groups and device.emitter in outputs:
                groups[device] = follower
    drives = {device.emitter for device, group in groups.items() if group == "input followers"}
    for device in devices:
        if device not in groups and device.base in drives:
            groups[device] = "lower pairs"
    tails = collectors("lower pairs")
    for device in devices:
        if device not in groups:
            groups[device] = "upper pairs" if device.emitter in tails else "other devices"
    return [groups[device] for device in devices]


def group_peaks(table, devices, vbe_on=VBE_ON, **bias):
    """Worst conducting V_CE of each group, as {group: (vce, vbe, time, device)}, in GROUPS order.

    A group none of whose devices conducts maps to None; a group with no
    device is left out."""
    names = device_groups(devices, **bias)
    peaks = {peak[3]: peak for peak in vce_on_peaks(table, devices, vbe_on)}
    result = {}
    for group in GROUPS:
        members = [device for device, name in zip(devices, names) if name == group]
        if not members:
            continue
        conducting = [peaks[device] for device in members if device in peaks]
        result[group] = max(conducting, key=lambda peak: peak[0]) if conducting else None
    return result


# -----------------------------------------------------------------------------
# Wake time
# -----------------------------------------------------------------------------

class Wake(NamedTuple):
    time: float
    amplitude_i: float
    amplitude_q: float
    quadrature_deg: float


def period_harmonics(t, v, f0, k, start, count):
    """k*f0 phasor of each of count consecutive input periods from start, as harmonic() gives it."""
    t, v = check_waveform(t, v)
    if not (math.isfinite(f0) and f0 > 0):
        raise MeasureError(f"fundamental {f0:g} Hz is not a positive frequency")
    if count < 1:
        raise MeasureError("no whole input period to analyse")
    check_window(t, start, start + count / f0)

    points = max(POINTS_PER_PERIOD, 32 * k)
    grid = start + (np.arange(count)[:, None] + np.arange(points)[None, :] / points) / f0
    samples = np.interp(grid, t, v)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * k * f0 * grid), axis=1)


def wake_time(table, f0, t_en, settle_start, settle_stop):
    """Time from t_en to the end of the last input period whose third harmonic is off its settled value."""
    t = column(table, "time")
    if not (math.isfinite(f0) and f0 > 0):
        raise MeasureError(f"fundamental {f0:g} Hz is not a positive frequency")
    if not (math.isfinite(t_en) and t_en <= settle_start < settle_stop):
        raise MeasureError(f"settled window [{settle_start:g}, {settle_stop:g}] must follow en at {t_en:g} s")

    # windows of one input period from t_en up to the end of the settled window
    period = 1.0 / f0
    tolerance = PERIOD_TOLERANCE * period
    count = math.floor((settle_stop - t_en) * f0 + PERIOD_TOLERANCE)
    starts = t_en + np.arange(count) * period
    phasors = [period_harmonics(t, column(table, positive) - column(table, negative), f0, 3, t_en, count)
               for positive, negative in CHANNELS]
    settled = (starts >= settle_start - tolerance) & (starts + period <= settle_stop + tolerance)
    if np.count_nonzero(settled) < SETTLED_WINDOWS:
        raise MeasureError(f"{np.count_nonzero(settled)} input periods in the settled window "
                           f"[{settle_start:g}, {settle_stop:g}], at least {SETTLED_WINDOWS} needed")

    # settled levels
    amplitudes = [np.abs(phasor) for phasor in phasors]
    levels = [float(np.mean(amplitude[settled])) for amplitude in amplitudes]
    if min(levels) < PHASE_FLOOR_V:
        raise MeasureError("settled third harmonic below 1 uV on a differential output, the output is dead")
    with np.errstate(divide="ignore"):
        gains_db = [20.0 * np.log10(amplitude / level) for amplitude, level in zip(amplitudes, levels)]

    quadrature = np.degrees(np.angle(phasors[1] * np.conj(phasors[0])))
    reference = quadrature[settled][0]
    settled_deg = wrap_deg(reference + float(np.mean(wrap_deg(quadrature[settled] - reference))))
    offsets_deg = wrap_deg(quadrature - settled_deg)

    for name, gain in zip(("I", "Q"), gains_db):
        if np.ptp(gain[settled]) > SETTLED_SPREAD_DB:
            raise MeasureError(f"{name} output spreads by {np.ptp(gain[settled]):.3g} dB over the settled window, "
                               f"more than {SETTLED_SPREAD_DB:g} dB: it never settled")
    if np.ptp(offsets_deg[settled]) > SETTLED_SPREAD_DEG:
        raise MeasureError(f"quadrature spreads by {np.ptp(offsets_deg[settled]):.3g} deg over the settled window, "
                           f"more than {SETTLED_SPREAD_DEG:g} deg: it never settled")

    # last window off its settled value
    waking = ((np.abs(gains_db[0]) > WAKE_AMPLITUDE_DB) | (np.abs(gains_db[1]) > WAKE_AMPLITUDE_DB)
              | (np.abs(offsets_deg) > WAKE_QUADRATURE_DEG))
    late = np.flatnonzero(waking)
    end = float(starts[late[-1]] + period) if late.size else t_en
    if end > settle_start + tolerance:
        raise MeasureError(f"an output is off its settled value until {end:g} s, after the settled window "
                           f"starts at {settle_start:g} s")
    return Wake(end - t_en, levels[0], levels[1], settled_deg)


# -----------------------------------------------------------------------------
# Power-down currents
# -----------------------------------------------------------------------------

def power_down_figures(table, on, low, zero):
    """Supply, reference and en currents of the windows (start, stop) with en high, at 0.3 V and at 0 V, in uA."""
    for earlier, later in ((on, low), (low, zero)):
        if earlier[1] > later[0]:
            raise MeasureError(f"window [{earlier[0]:g}, {earlier[1]:g}] overlaps or follows "
                               f"[{later[0]:g}, {later[1]:g}]: the windows must be in time order")

    t = column(table, "time")
    supply = column(table, SUPPLY)
    reference = column(table, REFERENCE)
    en = column(table, EN_SOURCE)
    return {
        "en_low_current_ua": -1e6 * window_mean(t, supply, *low),
        "off_current_ua":    -1e6 * window_mean(t, supply, *zero),
        "off_reference_ua":   1e6 * window_mean(t, reference, *zero),
        "en_current_ua":      1e6 * max(abs(window_mean(t, en, *window)) for window in (on, low, zero)),
    }


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def run_chain(arguments):
    table = read_table(arguments.file, ("time", *PINS, arguments.supply))
    return chain_figures(table, arguments.f0, arguments.start, arguments.stop, arguments.supply)


def run_quadrature(arguments):
    errors = []
    for path in (arguments.early, arguments.late):
        table = read_table(path, ("time", *PINS))
        errors.append(quad_error_deg(table, arguments.f0, arguments.start, arguments.stop))
    return {"error_ratio": error_ratio(*errors, arguments.input_error)}


def run_flatness(arguments):
    if arguments.periods < 1:
        raise MeasureError("--periods must be 1 or more")
    runs = []
    for f0, path in arguments.runs:
        table = read_table(path, ("time", *PINS))
        runs.append((f0, table, arguments.start, arguments.start + arguments.periods / f0))
    return {"deviation_db": flatness_deviation_db(runs, arguments.reference)}


def run_ring(arguments):
    table = read_table(arguments.file, ("time", *PINS))
    return {"ring_mv": ring_mv(table, arguments.start, arguments.stop)}


def run_technique(arguments):
    table = read_table(arguments.file, ("phase_deg", "h3", "h1"))
    return technique_figures(column(table, "phase_deg"), column(table, "h3"), column(table, "h1"))


def run_breakdown(arguments):
    devices = npn_devices(read_netlist(arguments.netlist), arguments.dut)
    table = read_table(arguments.file, ("time",))
    peak, time, device = worst_vce(table, devices)
    print(f"measure.py: worst of {len(devices)} npn13G2 is {device.name} "
          f"(c {device.collector}, e {device.emitter}), {peak:.6g} V at {time:.6g} s", file=sys.stderr)
    return {"vce_peak_v": peak}


def run_power_down(arguments):
    table = read_table(arguments.file, ("time", SUPPLY, REFERENCE, EN_SOURCE))
    return power_down_figures(table, (arguments.on_start, arguments.on_stop),
                              (arguments.low_start, arguments.low_stop),
                              (arguments.zero_start, arguments.zero_stop))


def keyed_file(text, key, quantity):
    """KEY=FILE with a positive number as the key, as (number, path)."""
    number, separator, path = text.partition("=")
    try:
        value = float(number)
    except ValueError:
        value = math.nan
    if not separator or not path or not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"expected {key}=FILE with a positive {quantity}, got {text!r}")
    return value, path


def frequency_file(text):
    return keyed_file(text, "FREQ", "frequency")


def build_parser():
    parser = argparse.ArgumentParser(prog="measure.py", description="Tripler figures from ngspice wrdata tables.")
    commands = parser.add_subparsers(dest="command", required=True)

    chain = commands.add_parser("chain", help="output amplitude, rejection, quadrature and supply current")
    chain.add_argument("file")
    chain.add_argument("--f0", type=float, required=True)
    chain.add_argument("--start", type=float, required=True)
    chain.add_argument("--stop", type=float, required=True)
    chain.add_argument("--supply", default=SUPPLY)
    chain.set_defaults(run=run_chain)

    quadrature = commands.add_parser("quadrature", help="output over input quadrature error")
    quadrature.add_argument("early")
    quadrature.add_argument("late")
    quadrature.add_argument("--f0", type=float, required=True)
    quadrature.add_argument("--start", type=float, required=True)
    quadrature.add_argument("--stop", type=float, required=True)
    quadrature.add_argument("--input-error", type=float, default=5.0)
    quadrature.set_defaults(run=run_quadrature)

    flatness = commands.add_parser("flatness", help="output amplitude against input frequency")
    flatness.add_argument("runs", nargs="+", type=frequency_file, metavar="FREQ=FILE")
    flatness.add_argument("--reference", type=float, required=True)
    flatness.add_argument("--start", type=float, required=True)
    flatness.add_argument("--periods", type=int, required=True)
    flatness.set_defaults(run=run_flatness)

    ring = commands.add_parser("ring", help="ringing left on the outputs")
    ring.add_argument("file")
    ring.add_argument("--start", type=float, required=True)
    ring.add_argument("--stop", type=float, required=True)
    ring.set_defaults(run=run_ring)

    technique = commands.add_parser("technique", help="drive-phase sweep offsets from quadrature")
    technique.add_argument("file")
    technique.set_defaults(run=run_technique)

    breakdown = commands.add_parser("breakdown", help="highest collector-emitter voltage of the IP's npn13G2 over the whole run")
    breakdown.add_argument("file")
    breakdown.add_argument("--netlist", required=True)
    breakdown.add_argument("--dut", default=DUT)
    breakdown.set_defaults(run=run_breakdown)

    power_down = commands.add_parser("power_down", help="supply, reference and en currents with en low")
    power_down.add_argument("file")
    power_down.add_argument("--on-start", type=float, default=0.2e-9)
    power_down.add_argument("--on-stop", type=float, default=0.9e-9)
    power_down.add_argument("--low-start", type=float, required=True)
    power_down.add_argument("--low-stop", type=float, required=True)
    power_down.add_argument("--zero-start", type=float, required=True)
    power_down.add_argument("--zero-stop", type=float, required=True)
    power_down.set_defaults(run=run_power_down)
    return parser


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        figures = arguments.run(arguments)
    except MeasureError as error:
        print(f"measure.py: error: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
