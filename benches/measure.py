#!/usr/bin/env python3
# =============================================================================
# measure.py  harmonic, quadrature and ringing figures
# =============================================================================

import argparse
import math
import sys

import numpy as np

PINS     = ("v(out_i_p)", "v(out_i_n)", "v(out_q_p)", "v(out_q_n)")
CHANNELS = (("v(out_i_p)", "v(out_i_n)"), ("v(out_q_p)", "v(out_q_n)"))
SUPPLY   = "i(vdd)"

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


def frequency_file(text):
    frequency, separator, path = text.partition("=")
    try:
        f0 = float(frequency)
    except ValueError:
        f0 = math.nan
    if not separator or not path or not (math.isfinite(f0) and f0 > 0):
        raise argparse.ArgumentTypeError(f"expected FREQ=FILE with a positive frequency, got {text!r}")
    return f0, path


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
    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        figures = arguments.run(arguments)
    except MeasureError as error:
        print(f"measure.py: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
