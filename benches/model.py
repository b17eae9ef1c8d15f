#!/usr/bin/env python3
# =============================================================================
# model.py  model parameters from block runs, model against chain
# =============================================================================

# The cells run with their collector pins held at vdd, so the harmonic
# currents into the pins are the cells' own. In the chain the tanks swing, and
# the cells answer that swing: the upper pairs' collector-base capacitance
# puts it on the shared followers, which also drive the other channel's lower
# pair. Swing runs force a 24 GHz voltage on the collector pins and the coil
# taps alike, near quadrature, and read each cell's current, the tank's
# current and the output, so the model solves for the tank voltages instead
# of taking the tank's impedance at rest. The leaks at 8 and 16 GHz still
# pass through the tanks and buffers in AC with the core at rest. Every run
# uses a copy of quad_tripler whose collector nets and coil taps are ports, so
# the wiring between the blocks is the top level's own.

# The I and Q cells are twins, and the push-push lower pair doubles phi_l, so
# the Q cell at Q lag L is the I cell at 180 - L in its own drive phases.
# Every cell run reads both cells and the fits pool them: three lags stand
# for five, and the I cell's upper step and the Q cell's lower step share a
# run. Likewise the Q channel forced at 72 deg stands for the I channel at
# 108 deg.

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, differential_harmonic, error_ratio, quad_error_deg,  # noqa: E402
                     read_table)
from workers import EN_HIGH, BenchError, chain_fixture  # noqa: E402
import workers  # noqa: E402

ROOT       = Path(__file__).resolve().parents[1]
TOP        = ROOT / "circuits" / "quad_tripler.spice"
QUAD_LOAD  = ROOT / "benches" / "mixer_quad_load.spice"
MODEL      = ROOT / "model" / "quad_tripler.sv"
TESTBENCH  = ROOT / "model" / "quad_tripler_tb.sv"
PROBES     = ("collector_i_p", "collector_i_n", "collector_q_p", "collector_q_n")
TAPS       = tuple(f"tap_{net}" for net in PROBES)   # the coil taps, apart from the core's collectors

F0         = 8e9
AMPLITUDE  = 0.15         # V peak per side, as in benches/chain.spice
STEP_DB    = 1.0          # drive step for the drive dependence
NORMAL     = 90.0         # deg, the chain's own Q lag
# The I cell at these lags and the Q cell at 180 deg less them cover 18 to
# 162 deg in 36 deg steps.
FIT_LAGS_DEG = (18.0, 54.0, 90.0)
# The chain's quadrature runs, Q 5 deg early and late, as benches/quadrature.spice.
INPUT_ERROR_DEG = 5.0
QUADRATURE = {"early": NORMAL - INPUT_ERROR_DEG, "late": NORMAL + INPUT_ERROR_DEG}
# Swing runs: the own terms at 72, 90 and 108 deg cover the sweeps' 80 to
# 100 deg. Each forced channel is forced at the tank voltage expected from its
# held current and the tank at rest, and again 90 deg later, so that the
# cell's answer to the swing and to its conjugate part separate.
SWING_FORCED     = {72.0: ("i", "q"), 90.0: ("i",)}
SWING_LAGS_DEG   = tuple(SWING_FORCED)
SWING_STEPS_DEG  = (0.0, 90.0)
# Windows from 1.5 ns on move the bench's figures by at most 0.001 dB and
# 0.0003 of error ratio at any corner against 2 to 3 ns.
TRAN       = "tran 0.5p 2.5n 0 1p"
STOP_TIME  = 2.5e-9
START      = 1.5e-9       # window of 8 input periods after settling
STOP       = 2.5e-9

# A fit that leaves more than this of the product unexplained has no model.
FIT_LIMIT  = 0.05
# Nor does a cross-term fit of the swing runs that leaves more than this.
SWING_FIT_LIMIT = 0.10
# Step runs must move the drives apart, or the exponents are undetermined.
MIN_DETERMINANT_DB2 = 0.25
PHASE_TOLERANCE_DEG = 0.5

SUBCIRCUITS = ("bias_mirror", "tripler_core", "output_buffer")
INPUTS      = ("i", "q")
# channel: the inputs on its upper and lower pairs
CHANNELS    = {"i": ("i", "q"), "q": ("q", "i")}
PRODUCTS    = ("conv", "inj", "fourth", "fifth")

# amplitude set: I and Q source amplitudes
SETS = {
    "nominal": (AMPLITUDE, AMPLITUDE),
    "i_step":  (AMPLITUDE * 10 ** (STEP_DB / 20), AMPLITUDE),
    "q_step":  (AMPLITUDE, AMPLITUDE * 10 ** (STEP_DB / 20)),
}
# drive stepped: the set that steps it for the I and for the Q cell
STEP_ROLES = {"upper": {"i": "i_step", "q": "q_step"},
              "lower": {"i": "q_step", "q": "i_step"}}
# cell run folder: its set and lags; the held runs at the swing lags go first
CELL_RUNS = {
    "held":    ("nominal", SWING_LAGS_DEG),
    "nominal": ("nominal", tuple(lag for lag in FIT_LAGS_DEG if lag not in SWING_LAGS_DEG)),
    "i_step":  ("i_step", FIT_LAGS_DEG),
    "q_step":  ("q_step", FIT_LAGS_DEG),
}

# Terms of each cell admittance, as multiples (a, b) of the upper and lower
# drive phases in exp(j (a phi_u + b phi_l)). A time shift moves the swing and
# the cell current alike, so the direct terms have a + b = 0 and the terms on
# the swing's conjugate a + b = 6. The push-push lower pair makes the own
# terms even in phi_l and the cross terms, which enter at the lower pair, odd;
# the cross terms are the other tank's swing mixed by the lower pair to 16 and
# 32 GHz and moved to 24 GHz by the upper pair's fundamental.
ADMITTANCES = {
    "self":       ((0, 0), (2, -2), (-2, 2)),
    "self_conj":  ((6, 0), (4, 2), (8, -2)),
    "cross":      ((1, -1), (-1, 1)),
    "cross_conj": ((3, 3), (1, 5), (5, 1)),
}

MODEL_FIGURES = ("out_i_mv", "out_q_mv", "h3_min_mv", "hrr_min_db", "quad_error_deg", "error_ratio",
                 "off_output_mv")
MODEL_PASSED  = "model testbench passed"


def source(name):
    return f"v(src_{name})"


def drive(name):
    return f"v(xdut.xcore.drive_{name})"


def hold(name):
    return f"i(vhold_{name})"


def cell_vectors():
    """What each cell run saves: sources, follower outputs and held-pin currents."""
    return ([source(f"{c}{s}") for c in INPUTS for s in "pn"]
            + [drive(f"{c}_{s}") for c in INPUTS for s in "pn"]
            + [hold(f"{c}{s}") for c in INPUTS for s in "pn"])


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def probe_top(text):
    """quad_tripler as quad_tripler_probe, its collector nets and the coil taps apart and brought out as ports."""
    header = re.search(r"(?ims)^\.subckt\s+quad_tripler\b[^\n]*(\n\+[^\n]*)*", text)
    ends = re.search(r"(?im)^\.ends\s+quad_tripler[ \t]*$", text)
    if not header or not ends:
        raise BenchError(f"{TOP}: no .subckt quad_tripler ... .ends quad_tripler")
    body = text[header.end():ends.start()]
    if missing := [net for net in PROBES
                   if not re.search(rf"(?m)\s{net}\b", body)]:
        raise BenchError(f"{TOP}: quad_tripler has no net {', '.join(missing)}")
    # the tank coils' tap pins move to their own nets
    body = re.sub(r"(?im)^(xcoil_\S*[^\n]*)$",
                  lambda line: re.sub(r"\b(collector_[iq]_[pn])\b", r"tap_\1", line.group(1)), body)
    if missing := [net for net in TAPS if not re.search(rf"(?m)\s{net}\b", body)]:
        raise BenchError(f"{TOP}: no tank coil xcoil_* sits on {', '.join(net[4:] for net in missing)}")
    ports = " ".join(header.group(0).replace("\n+", " ").split()[2:])
    preamble = re.sub(r'(?im)^\.include\s+"?([\w.]+\.spice)"?[ \t]*$',
                      lambda match: f'.include "{(TOP.parent / match.group(1)).resolve()}"',
                      text[:header.start()])
    return (f"{preamble}.subckt quad_tripler_probe {ports}\n+ {' '.join(PROBES)} {' '.join(TAPS)}\n"
            f"{body}.ends quad_tripler_probe\n")


def probe_fixture(header, netlist, probe):
    """The top level into its quads, collector nets and coil taps reachable."""
    return f"""\
.include "{header}"
.include "{netlist}"
.include "{probe}"
.include "{QUAD_LOAD}"
.include "{EN_HIGH}"

vdd        vdd      0        {{vdd}}
vquad      vquad    0        {{vdd}}
bref       vdd      iref_src i = 100u*tanh((v(vdd) - v(iref_src))/10m)
vref_meter iref_src iref     0

xdut    vdd 0 iref en in_i_p in_i_n in_q_p in_q_n out_i_p out_i_n out_q_p out_q_n
+       {' '.join(PROBES)}
+       {' '.join(TAPS)} quad_tripler_probe
xload_i out_i_p out_i_n vquad 0 mixer_quad_load
xload_q out_q_p out_q_n vquad 0 mixer_quad_load
"""


# I and Q sources of amplitudes amp_i and amp_q, Q lagging by q_lag_deg
INPUT_SOURCES = ("* inputs through 50 ohm",
                 "vin_ip src_ip 0 sin(0  {amp_i} {f_in} 0)",
                 "vin_in src_in 0 sin(0 {-amp_i} {f_in} 0)",
                 "vin_qp src_qp 0 sin(0  {amp_q} {f_in} {q_lag_deg/360/f_in})",
                 "vin_qn src_qn 0 sin(0 {-amp_q} {f_in} {q_lag_deg/360/f_in})",
                 "rsrc_ip src_ip in_i_p 50",
                 "rsrc_in src_in in_i_n 50",
                 "rsrc_qp src_qp in_q_p 50",
                 "rsrc_qn src_qn in_q_n 50")


def cell_deck(name, lags, header, netlist, probe):
    """Collector pins and coil taps held at vdd, sine inputs of set amplitudes, each Q lag in turn."""
    amplitude_i, amplitude_q = SETS[name]
    vectors = " ".join(cell_vectors())
    lines = [f"* model cell runs, {name}: collector pins held, I {amplitude_i:.6g} V, Q {amplitude_q:.6g} V",
             probe_fixture(header, netlist, probe),
             f".param f_in={F0:g} q_lag_deg={NORMAL:g} amp_i={amplitude_i:.9g} amp_q={amplitude_q:.9g}",
             "",
             "* collector pins held, the tanks at rest",
             "vhold_ip vdd collector_i_p 0",
             "vhold_in vdd collector_i_n 0",
             "vhold_qp vdd collector_q_p 0",
             "vhold_qn vdd collector_q_n 0",
             "",
             "* KLU finds no operating point with the taps left on the coils alone",
             "vtap_ip  vdd tap_collector_i_p 0",
             "vtap_in  vdd tap_collector_i_n 0",
             "vtap_qp  vdd tap_collector_q_p 0",
             "vtap_qn  vdd tap_collector_q_n 0",
             "",
             *INPUT_SOURCES,
             "",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for lag in lags:
        lines += [f"alterparam q_lag_deg={lag:g}", "reset", f"save {vectors}", TRAN,
                  f"wrdata {cell_file(lag)} {vectors}", "destroy all"]
    lines += ["quit", ".endc", "", ".end", ""]
    return "\n".join(lines)


def cell_file(lag):
    return f"cell_{int(round(lag)):03d}.dat"


def transfer_deck(header, netlist, probe):
    """Core at rest, 1 A of AC differential current into one tank's taps at a time."""
    lines = ["* model tank and buffer runs: core at rest, AC current into each tank's taps",
             probe_fixture(header, netlist, probe),
             "* inputs at rest",
             "rsrc_ip in_i_p 0 50",
             "rsrc_in in_i_n 0 50",
             "rsrc_qp in_q_p 0 50",
             "rsrc_qn in_q_n 0 50",
             "",
             "* collectors on their taps",
             *[f"vjoin_{net[10:12].replace('_', '')}{net[-1]} tap_{net} {net} 0" for net in PROBES],
             "",
             "* test currents, drawn from the p tap like the cell's",
             "iac_i collector_i_p collector_i_n dc 0 ac 1",
             "iac_q collector_q_p collector_q_n dc 0 ac 0",
             "",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for channel in INPUTS:
        other = "q" if channel == "i" else "i"
        lines += [f"alter @iac_{channel}[acmag] = 1", f"alter @iac_{other}[acmag] = 0",
                  "ac lin 4 8g 32g",
                  f"let out_re = real(v(out_{channel}_p) - v(out_{channel}_n))",
                  f"let out_im = imag(v(out_{channel}_p) - v(out_{channel}_n))",
                  f"let tank_re = real(v(collector_{channel}_p) - v(collector_{channel}_n))",
                  f"let tank_im = imag(v(collector_{channel}_p) - v(collector_{channel}_n))",
                  f"wrdata transfer_{channel}.dat out_re out_im tank_re tank_im",
                  "destroy all"]
    lines += ["quit", ".endc", "", ".end", ""]
    return "\n".join(lines)


def chain_deck(header, netlist):
    """The chain at quadrature, then with Q 5 deg early and late, as the quadrature bench runs it."""
    vectors = " ".join(OUTPUTS)
    lines = ["* model chain runs, the transistors that the model is compared with",
             chain_fixture(header, netlist, F0, NORMAL, AMPLITUDE),
             ".control", "set wr_singlescale", "set wr_vecnames", f"save {vectors}", TRAN,
             f"wrdata chain.dat {vectors}", "destroy all"]
    for name, lag in QUADRATURE.items():
        lines += [f"alterparam q_lag_deg={lag:g}", "reset", f"save {vectors}", TRAN,
                  f"wrdata chain_{name}.dat {vectors}", "destroy all"]
    lines += ["quit", ".endc", "", ".end", ""]
    return "\n".join(lines)


def swing_vectors():
    """What each swing run saves: follower outputs, tap voltages, pin and tap currents, outputs."""
    return ([drive(f"{c}_{s}") for c in INPUTS for s in "pn"]
            + [f"v({net})" for net in TAPS]
            + [f"i(vswing_core_{c}{s})" for c in INPUTS for s in "pn"]
            + [f"i(vswing_tap_{c}{s})" for c in INPUTS for s in "pn"]
            + [f"v(out_{c}_{s})" for c in INPUTS for s in "pn"])


def swing_name(lag, name):
    """Stem of a swing run's folder or table: the lag in whole degrees and the run's name."""
    return f"swing_{int(round(lag)):03d}_{name}"


def swing_file(lag, name):
    return f"{swing_name(lag, name)}.dat"


def swing_delay(phase_deg):
    """Delay in s of a 24 GHz sine, zero until then, that is cos(3 w t + phase_deg) afterwards."""
    return ((-90.0 - phase_deg) % 360.0) / 360.0 / (3 * F0)


def swing_deck(lag, forcings, header, netlist, probe):
    """Inputs at quadrature less the lag, pins and taps forced alike to vdd plus a 24 GHz swing.

    forcings is a list of (name, {channel: (differential amplitude in V, cosine phase in deg)});
    a channel left out is held at vdd, and an empty dict holds both."""
    vectors = " ".join(swing_vectors())
    lines = [f"* model swing runs at Q lag {lag:g} deg: collector pins and coil taps forced alike",
             probe_fixture(header, netlist, probe),
             f".param f_in={F0:g} q_lag_deg={lag:g} amp_i={AMPLITUDE:g} amp_q={AMPLITUDE:g}",
             ".param swing_i=0 swing_i_delay=0 swing_q=0 swing_q_delay=0",
             "",
             *INPUT_SOURCES,
             "",
             "* each source is vdd less its pin, so the pins swing swing_c apart and its current is the",
             "* current into the pin. The phase is a delay, so every source starts at zero: KLU can find no",
             "* operating point with the pins and taps moved off vdd."]
    for c in INPUTS:
        for s, sign in (("p", "-"), ("n", "")):
            wave = f"sin(0 {{{sign}swing_{c}/2}} {{3*f_in}} {{swing_{c}_delay}})"
            lines += [f"vswing_core_{c}{s} vdd collector_{c}_{s} {wave}",
                      f"vswing_tap_{c}{s}  vdd tap_collector_{c}_{s} {wave}"]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    for name, forcing in forcings:
        for c in INPUTS:
            amplitude, phase = forcing.get(c, (0.0, 0.0))
            if not (math.isfinite(amplitude) and math.isfinite(phase) and amplitude >= 0):
                raise BenchError(f"swing of {amplitude!r} V at {phase!r} deg cannot be forced")
            lines += [f"alterparam swing_{c}={amplitude:.9g}", f"alterparam swing_{c}_delay={swing_delay(phase):.9g}"]
        lines += ["reset", f"save {vectors}", TRAN, f"wrdata {swing_file(lag, name)} {vectors}", "destroy all"]
    lines += ["quit", ".endc", "", ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Reading runs
# -----------------------------------------------------------------------------

OUTPUTS = ("v(out_i_p)", "v(out_i_n)", "v(out_q_p)", "v(out_q_n)")


def read_run(path, columns):
    """A transient table with the named columns, refused unless it reaches STOP_TIME."""
    table = read_table(path, ("time", *columns))
    end = table["time"][-1]
    if end < STOP_TIME * (1 - 1e-6):
        raise MeasureError(f"{path}: ends at {end:g} s, before {STOP_TIME:g} s")
    return table


def read_cell_point(path, lag):
    """Source, drive and held-pin phasors of one cell run, in V and A."""
    table = read_run(path, cell_vectors())

    def phasor(positive, negative, k=1):
        return differential_harmonic(table, (positive, negative), F0, k, START, STOP)

    point = {"lag": lag}
    for c in INPUTS:
        point[f"src_{c}"] = phasor(source(f"{c}p"), source(f"{c}n"))
        point[f"drive_{c}"] = phasor(drive(f"{c}_p"), drive(f"{c}_n"))
        for k in (1, 2, 3):
            point[f"cell_{c}{k}"] = phasor(hold(f"{c}p"), hold(f"{c}n"), k)
    applied = math.degrees(np.angle(point["src_i"]) - np.angle(point["src_q"])) % 360.0
    if abs((applied - lag + 180.0) % 360.0 - 180.0) > PHASE_TOLERANCE_DEG:
        raise MeasureError(f"{path}: Q lags I by {applied:.3f} deg at the sources, not {lag:g}")
    return point


def read_transfer(path):
    """Tank and output voltages per ampere of differential cell current, by frequency."""
    table = read_table(path, ("frequency", "out_re", "out_im", "tank_re", "tank_im"))
    result = {}
    for k in (1, 2, 3):
        rows = np.flatnonzero(np.isclose(table["frequency"], k * F0, rtol=1e-6))
        if len(rows) != 1:
            raise MeasureError(f"{path}: no single row at {k * F0:g} Hz")
        row = rows[0]
        # 1 A drawn from p and pushed into n is 2 A of differential cell current
        out = complex(table["out_re"][row], table["out_im"][row]) / 2.0
        tank = complex(table["tank_re"][row], table["tank_im"][row]) / 2.0
        result[k] = (tank, out)
    return result


def chain_outputs(path):
    """Differential 24 GHz output phasor of each channel, in V."""
    table = read_run(path, OUTPUTS)
    return {c: differential_harmonic(table, (f"v(out_{c}_p)", f"v(out_{c}_n)"), F0, 3, START, STOP)
            for c in INPUTS}


def chain_quadrature(paths):
    """The chain's quadrature error at each lag and its error ratio, as the quadrature bench reads them.

    paths maps "normal", "early" and "late" to chain tables."""
    errors = {}
    for name in ("normal", *QUADRATURE):
        errors[name] = quad_error_deg(read_run(paths[name], OUTPUTS), F0, START, STOP)
    return errors, error_ratio(errors["early"], errors["late"], INPUT_ERROR_DEG)


def read_swing_point(path):
    """Drives at 8 GHz, and tap voltages, cell and tank currents and outputs at 24 GHz, in V and A."""
    table = read_run(path, swing_vectors())

    def phasor(positive, negative, k=3):
        return differential_harmonic(table, (positive, negative), F0, k, START, STOP)

    point = {}
    for c in INPUTS:
        point[f"drive_{c}"] = phasor(drive(f"{c}_p"), drive(f"{c}_n"), 1)
        point[f"tap_{c}"] = phasor(f"v(tap_collector_{c}_p)", f"v(tap_collector_{c}_n)")
        point[f"cell_{c}"] = phasor(f"i(vswing_core_{c}p)", f"i(vswing_core_{c}n)")
        point[f"tank_{c}"] = phasor(f"i(vswing_tap_{c}p)", f"i(vswing_tap_{c}n)")
        point[f"out_{c}"] = phasor(f"v(out_{c}_p)", f"v(out_{c}_n)")
    return point


def held_point(point):
    """A cell run's point as the swing's held point: drives at 8 GHz, cell currents at 24 GHz."""
    return {**{f"drive_{c}": point[f"drive_{c}"] for c in INPUTS},
            **{f"cell_{c}": point[f"cell_{c}3"] for c in INPUTS}}


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------

def fit_series(x, y, orders):
    """Least-squares c_n of y = sum c_n x^n, and the residual over the mean |y|."""
    x, y = np.asarray(x, dtype=complex), np.asarray(y, dtype=complex)
    if x.shape != y.shape or x.ndim != 1 or len(x) < len(orders):
        raise MeasureError(f"{len(y)} points cannot fit {len(orders)} terms")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("fit points hold NaN or infinite values")
    basis = np.column_stack([x ** order for order in orders])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, y, rcond=None)
    if rank < len(orders):
        raise MeasureError("fit points do not separate the terms")
    scale = np.mean(np.abs(y))
    residual = float(np.sqrt(np.mean(np.abs(y - basis @ coefficients) ** 2)) / scale) if scale > 0 else math.inf
    return list(coefficients), residual


def cell_products(samples):
    """Products of a cell, referred to its own drive phases, from (point, channel) pairs of the lag runs.

    Pairs of both channels pool the twin cells' points."""
    upper = [CHANNELS[channel][0] for _, channel in samples]
    lower = [CHANNELS[channel][1] for _, channel in samples]
    u = np.array([point[f"drive_{name}"] for (point, _), name in zip(samples, upper)])
    v = np.array([point[f"drive_{name}"] for (point, _), name in zip(samples, lower)])
    x = np.exp(2j * (np.angle(v) - np.angle(u)))
    third = np.array([point[f"cell_{channel}3"] for point, channel in samples])
    first = np.array([point[f"cell_{channel}1"] for point, channel in samples])
    second = np.array([point[f"cell_{channel}2"] for point, channel in samples])

    (fifth, conv, inj, fourth), residual = fit_series(x, third * np.exp(-3j * np.angle(u)), (-1, 0, 1, 2))
    (fund, fund_inj), _ = fit_series(x, first * np.exp(-1j * np.angle(u)), (0, 1))
    return {"conv": conv, "inj": inj, "fourth": fourth, "fifth": fifth, "fund": fund, "fund_inj": fund_inj,
            "second": float(np.sqrt(np.mean(np.abs(second) ** 2))),
            "upper": float(np.mean(np.abs(u))), "lower": float(np.mean(np.abs(v))),
            "residual": residual}


def twin_products(cells):
    """Products of the twin cells at the nominal drives and with the upper or the lower drive stepped.

    cells maps each set to its points; the I cell's upper step is the Q
    cell's lower step, both in the I step run."""
    sets = {"nominal": {c: "nominal" for c in INPUTS}, **STEP_ROLES}
    return {role: cell_products([(point, c) for c in INPUTS for point in cells[by_channel[c]]])
            for role, by_channel in sets.items()}


def db(ratio):
    return 20.0 * math.log10(ratio)


def wrap_deg(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def drive_dependence(nominal, steps):
    """dB and deg per dB of upper and lower drive, for each product.

    nominal and steps hold cell_products() results; the two steps must move
    the drives in different directions."""
    if len(steps) != 2:
        raise MeasureError("drive dependence needs exactly two step runs")
    moves = np.array([[db(step["upper"] / nominal["upper"]), db(step["lower"] / nominal["lower"])]
                      for step in steps])
    if abs(np.linalg.det(moves)) < MIN_DETERMINANT_DB2:
        raise MeasureError(f"step runs move the drives by {moves.tolist()} dB, too alike to separate")
    result = {}
    for product in PRODUCTS:
        base = nominal[product]
        if base == 0:
            raise MeasureError(f"{product} product is zero")
        ratios = [step[product] / base for step in steps]
        am = np.linalg.solve(moves, [db(abs(ratio)) for ratio in ratios])
        pm = np.linalg.solve(moves, [math.degrees(np.angle(ratio)) for ratio in ratios])
        result[product] = (float(am[0]), float(am[1]), float(pm[0]), float(pm[1]))
    return result


def secant_admittance(swings, currents):
    """Y and Y~ of i = Y v + Y~ conj(v) through two forced swings and the currents they add, in S."""
    if len(swings) != 2 or len(currents) != 2:
        raise MeasureError("a secant admittance needs two swings and two currents")
    values = [*swings, *currents]
    if not all(cmath.isfinite(value) for value in values):
        raise MeasureError("swing or current is not finite")
    v0, v1 = swings
    matrix = np.array([[v0, np.conj(v0)], [v1, np.conj(v1)]])
    # two swings at one phase (or opposite phases) leave the conjugate part undetermined
    if abs(np.linalg.det(matrix)) < 0.1 * abs(v0) * abs(v1):
        raise MeasureError(f"swings {v0:.4g} and {v1:.4g} V are too near in phase to separate")
    direct, conjugate = np.linalg.solve(matrix, np.array(currents, dtype=complex))
    return complex(direct), complex(conjugate)


def fit_admittance(phases, values, terms):
    """Coefficients c_k of y = sum c_k exp(j (a_k phi_u + b_k phi_l)), and the residual over the mean |y|.

    phases holds (phi_u, phi_l) in radians for each value; terms the (a_k, b_k)."""
    if len(phases) != len(values) or len(values) < len(terms):
        raise MeasureError(f"{len(values)} points cannot fit {len(terms)} admittance terms")
    values = np.asarray(values, dtype=complex)
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(np.asarray(phases, dtype=float)))):
        raise MeasureError("admittance fit points hold NaN or infinite values")
    basis = np.array([[cmath.exp(1j * (a * upper + b * lower)) for a, b in terms] for upper, lower in phases])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < len(terms):
        raise MeasureError("admittance fit points do not separate the terms")
    scale = np.mean(np.abs(values))
    # an admittance that is zero throughout is fully explained by zero coefficients
    residual = float(np.sqrt(np.mean(np.abs(values - basis @ coefficients) ** 2)) / scale) if scale > 0 else 0.0
    return [complex(value) for value in coefficients], residual


def swing_admittances(swing):
    """Cell admittances under the swing as (phi_u, phi_l, value) points of the twin cells, and each channel's
    tank and buffer, from the held and forced runs.

    swing maps each lag to {"held": point, "forced": {channel: [point, point]}}."""
    result = {**{kind: [] for kind in ADMITTANCES}, "tank": {c: [] for c in INPUTS},
              "buffer": {c: [] for c in INPUTS}}
    for lag in sorted(swing):
        held, forced = swing[lag]["held"], swing[lag]["forced"]
        for c, runs in sorted(forced.items()):
            other = "q" if c == "i" else "i"
            own_phases = (cmath.phase(held[f"drive_{c}"]), cmath.phase(held[f"drive_{other}"]))
            other_phases = own_phases[::-1]
            v = [run[f"tap_{c}"] for run in runs]
            own = secant_admittance(v, [run[f"cell_{c}"] - held[f"cell_{c}"] for run in runs])
            cross = secant_admittance(v, [run[f"cell_{other}"] - held[f"cell_{other}"] for run in runs])
            result["self"].append((*own_phases, own[0]))
            result["self_conj"].append((*own_phases, own[1]))
            # the other cell's current per volt of this tank is a cross term, in the other cell's phases
            result["cross"].append((*other_phases, cross[0]))
            result["cross_conj"].append((*other_phases, cross[1]))
            result["tank"][c].append(secant_admittance(v, [run[f"tank_{c}"] for run in runs])[0])
            result["buffer"][c].append(secant_admittance(v, [run[f"out_{c}"] for run in runs])[0])
    return result


def swing_model(swing):
    """Fitted cell admittances of the twin cells, each channel's tank admittance and buffer gain, and the worst
    fit residual."""
    measured = swing_admittances(swing)
    fitted, worst = {}, 0.0
    for kind, terms in ADMITTANCES.items():
        points = measured[kind]
        fitted[kind], residual = fit_admittance([(upper, lower) for upper, lower, _ in points],
                                                [value for _, _, value in points], terms)
        if residual > SWING_FIT_LIMIT:
            raise MeasureError(f"the {kind} admittance fit leaves {100 * residual:.1f} % of the cells' "
                               f"answer to the swing unexplained")
        worst = max(worst, residual)
    model = {}
    for c in INPUTS:
        if not measured["tank"][c]:
            raise MeasureError(f"no swing run forces the {c} channel")
        model[c] = {**fitted, "tank": complex(np.mean(measured["tank"][c])),
                    "buffer": complex(np.mean(measured["buffer"][c]))}
    return model, worst


def expected_swing(transfer, held):
    """Tap voltage of each channel from its held current through the tank at rest, in V."""
    return {c: transfer[c][3][0] * held[f"cell_{c}"] for c in INPUTS}


def error_ratio_error(model_ratio, chain_ratio):
    """The model's error ratio less the chain's."""
    if not (math.isfinite(model_ratio) and math.isfinite(chain_ratio)) or model_ratio < 0 or chain_ratio < 0:
        raise MeasureError(f"error ratios {model_ratio!r} and {chain_ratio!r} cannot be compared")
    return model_ratio - chain_ratio


def amplitude_errors_db(model_mv, chain_mv):
    """Model over chain per channel in dB, and the one farther from 0 dB."""
    errors = {}
    for channel in INPUTS:
        model, chain = model_mv.get(channel), chain_mv.get(channel)
        if model is None or chain is None:
            raise MeasureError(f"no {channel} output to compare")
        if not (math.isfinite(model) and math.isfinite(chain) and model > 0 and chain > 0):
            raise MeasureError(f"{channel} outputs {model!r} and {chain!r} mV cannot be compared")
        errors[channel] = db(model / chain)
    worst = max(errors.values(), key=abs)
    return errors, worst


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------

def parameters(cells, products, transfer, swings):
    """Model parameters in its units (mV, mA, mS, ohm, deg, dB per dB), with comments.

    cells maps each set to its points, products holds twin_products()."""
    entries = []

    def put(name, value, note=""):
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is not finite")
        entries.append((name, float(value), note))

    # the followers at quadrature, where the chain runs and the sweeps centre
    normal = [point for point in cells["nominal"] if point["lag"] == NORMAL]
    if len(normal) != 1:
        raise MeasureError(f"no single nominal cell run at Q lag {NORMAL:g} deg")
    for c in INPUTS:
        gain = normal[0][f"drive_{c}"] / normal[0][f"src_{c}"]
        put(f"FOLLOW_{c.upper()}_GAIN", abs(gain), "source EMF to follower output, differential")
        put(f"FOLLOW_{c.upper()}_DEG", math.degrees(np.angle(gain)))

    nominal = products["nominal"]
    dependence = drive_dependence(nominal, [products[role] for role in STEP_ROLES])
    for c in INPUTS:
        name = c.upper()
        put(f"{name}_UPPER_MV", 1e3 * nominal["upper"], "upper drive of the fitted point")
        put(f"{name}_LOWER_MV", 1e3 * nominal["lower"], "lower drive of the fitted point")
        for product in PRODUCTS:
            value = nominal[product]
            am_upper, am_lower, pm_upper, pm_lower = dependence[product]
            label = product.upper()
            put(f"{name}_{label}_MA", 1e3 * abs(value))
            put(f"{name}_{label}_DEG", math.degrees(np.angle(value)))
            put(f"{name}_{label}_AM_UPPER", am_upper)
            put(f"{name}_{label}_AM_LOWER", am_lower)
            put(f"{name}_{label}_PM_UPPER", pm_upper)
            put(f"{name}_{label}_PM_LOWER", pm_lower)
        put(f"{name}_FUND_MA", 1e3 * abs(nominal["fund"]))
        put(f"{name}_FUND_DEG", math.degrees(np.angle(nominal["fund"])))
        put(f"{name}_FUND_INJ_MA", 1e3 * abs(nominal["fund_inj"]))
        put(f"{name}_FUND_INJ_DEG", math.degrees(np.angle(nominal["fund_inj"])))
        put(f"{name}_SECOND_MA", 1e3 * nominal["second"])

        swing = swings[c]
        for kind, terms in ADMITTANCES.items():
            for k, ((a, b), value) in enumerate(zip(terms, swing[kind])):
                label = f"{name}_{kind.upper()}{k}"
                put(f"{label}_MS", 1e3 * abs(value), f"term in exp(j ({a} phi_u {b:+d} phi_l))")
                put(f"{label}_DEG", math.degrees(np.angle(value)))
        put(f"{name}_TANK_MS", 1e3 * abs(swing["tank"]), "24 GHz at the taps, core apart, under the swing")
        put(f"{name}_TANK_DEG", math.degrees(np.angle(swing["tank"])))
        put(f"{name}_BUFFER_GAIN", abs(swing["buffer"]), "24 GHz from the taps into the quad, under the swing")
        put(f"{name}_BUFFER_DEG", math.degrees(np.angle(swing["buffer"])))
        put(f"{name}_TRANSFER1_OHM", abs(transfer[c][1][1]), "tank and buffer at 8 GHz, core at rest")
        put(f"{name}_TRANSFER2_OHM", abs(transfer[c][2][1]), "tank and buffer at 16 GHz, core at rest")
    return entries


def parameter_file(entries, run, residuals):
    width = max(len(name) for name, _, _ in entries)
    lines = ["// " + "=" * 77,
             "// quad_tripler_parameters.sv  model parameters of one corner",
             "// " + "=" * 77,
             "",
             f"// Generated by benches/model.py from {run['folder']}, corner {run['corner']}",
             f"// (process {run['process']}, {run['vdd']} V, {run['temp']} C), tripler_core {run['core']}.",
             "// Followers and products: cell runs with the collector pins held at vdd, Q lag",
             f"// {', '.join(f'{lag:g}' for lag in FIT_LAGS_DEG)} deg, in held/, nominal/, i_step/ and q_step/ (I or Q",
             f"// source {STEP_DB:g} dB up), I and Q cells pooled as twins. Cell, tank and buffer under the",
             f"// swing: swing runs in swing_*/ at Q lag {' and '.join(f'{lag:g}' for lag in SWING_LAGS_DEG)} deg, "
             "held points from held/,",
             "// pins and taps forced at the expected swing and 90 deg on.",
             "// Leaks at 8 and 16 GHz: AC runs in transfer/ with the core at rest.",
             f"// Fit residual of the 24 GHz products: {100 * residuals['cells']:.2f} %;",
             f"// of the swing's cross terms, worst {100 * residuals['swing']:.2f} %.",
             "",
             "package quad_tripler_parameters;", ""]
    for name, value, note in entries:
        comment = f"  // {note}" if note else ""
        lines.append(f"  localparam real {name:<{width}} = {value: .9e};{comment}")
    lines += ["", "endpackage", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Model run
# -----------------------------------------------------------------------------

def parse_model_output(text):
    """Figures of the model testbench; fails unless it passed and printed every one."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if MODEL_PASSED not in lines:
        raise BenchError("the model testbench did not pass")
    figures = {}
    for line in lines:
        if line == MODEL_PASSED:
            continue
        name, equals, value = line.partition(" = ")
        if not equals or name not in MODEL_FIGURES:
            raise BenchError(f"unparsed model output line {line!r}")
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"model figure {name} is {value!r}") from None
        if not math.isfinite(figures[name]):
            raise BenchError(f"model figure {name} is not finite")
    if missing := [name for name in MODEL_FIGURES if name not in figures]:
        raise BenchError(f"the model printed no {', '.join(missing)}")
    return figures


def run_model(folder, parameter_path):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    image = folder / "quad_tripler_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(parameter_path), str(MODEL),
                                  str(TESTBENCH)], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed: {(compile_run.stderr or compile_run.stdout).strip()[:400]}")
    model_run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "model.log").write_text(model_run.stdout + model_run.stderr)
    if model_run.returncode != 0:
        raise BenchError(f"the model testbench failed: {(model_run.stdout + model_run.stderr).strip()[-400:]}")
    return parse_model_output(model_run.stdout)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def run_description(base, netlist):
    text = Path(netlist).read_text(errors="replace")
    core = re.search(r"(?ims)^\s*\.subckt\s+tripler_core\b.*?^\s*\.ends", text)
    drawn = core is not None and not re.search(r"(?im)\btripler_cell\s*$", core.group(0))
    try:
        folder = str(base.relative_to(ROOT))
    except ValueError:
        folder = str(base)
    return {"folder": folder, "corner": os.environ.get("SIGNOFF_CORNER", "?"),
            "process": os.environ.get("SIGNOFF_PROCESS", "?"), "vdd": os.environ.get("SIGNOFF_VDD", "?"),
            "temp": os.environ.get("SIGNOFF_TEMP", "?"), "core": "extracted" if drawn else "schematic"}


def check_drive_nets(netlist):
    text = Path(netlist).read_text(errors="replace")
    if missing := [f"drive_{c}_{s}" for c in INPUTS for s in "pn"
                   if not re.search(rf"(?i)\bdrive_{c}_{s}\b", text)]:
        raise BenchError(f"{netlist}: tripler_core has no net {', '.join(missing)}")


def run_stage(jobs):
    workers.run(jobs)
    for folder, _ in jobs:
        workers.check_log(folder)


def cell_path(base, name, lag):
    """Table of the cell run of a set at a lag, in the folder of CELL_RUNS that runs it."""
    for folder, (set_name, lags) in CELL_RUNS.items():
        if set_name == name and lag in lags:
            return base / folder / cell_file(lag)
    raise BenchError(f"no cell run of {name} at Q lag {lag:g} deg")


def simulate(base, header, netlist):
    probe = base / "quad_tripler_probe.spice"
    probe.write_text(probe_top(TOP.read_text()))

    # first the tanks at rest and the cells held at the swing lags, which set the swing to force
    first = "held"
    run_stage([(base / "transfer", transfer_deck(header, netlist, probe)),
               (base / first, cell_deck(*CELL_RUNS[first], header, netlist, probe))])
    transfer = {c: read_transfer(base / "transfer" / f"transfer_{c}.dat") for c in INPUTS}
    held = {lag: held_point(read_cell_point(cell_path(base, "nominal", lag), lag)) for lag in SWING_LAGS_DEG}

    # then the other cell runs, the chain and the forced swings side by side
    jobs = [(base / folder, cell_deck(name, lags, header, netlist, probe))
            for folder, (name, lags) in CELL_RUNS.items() if folder != first and lags]
    jobs.append((base / "chain", chain_deck(header, netlist)))
    forced = {}
    for lag, channels in SWING_FORCED.items():
        expected = expected_swing(transfer, held[lag])
        for c in channels:
            forcings = [(f"{c}{k}", {c: (abs(expected[c]), math.degrees(cmath.phase(expected[c])) + step)})
                        for k, step in enumerate(SWING_STEPS_DEG)]
            folder = base / swing_name(lag, c)
            forced[(lag, c)] = [folder / swing_file(lag, name) for name, _ in forcings]
            jobs.append((folder, swing_deck(lag, forcings, header, netlist, probe)))
    run_stage(jobs)

    cells = {name: [read_cell_point(cell_path(base, name, lag), lag) for lag in FIT_LAGS_DEG] for name in SETS}
    swing = {lag: {"held": held[lag], "forced": {c: [read_swing_point(path) for path in forced[(lag, c)]]
                                                 for c in channels}}
             for lag, channels in SWING_FORCED.items()}
    chain = chain_outputs(base / "chain" / "chain.dat")
    quadrature = chain_quadrature({"normal": base / "chain" / "chain.dat",
                                   **{name: base / "chain" / f"chain_{name}.dat" for name in QUADRATURE}})
    return cells, transfer, swing, chain, quadrature


def bench(base, header, netlist):
    cells, transfer, swing, chain, (chain_errors, chain_ratio) = simulate(base, header, netlist)
    products = twin_products(cells)
    residuals = {"cells": products["nominal"]["residual"]}
    if residuals["cells"] > FIT_LIMIT:
        raise BenchError(f"the product fit leaves {100 * residuals['cells']:.1f} % of the cells' 24 GHz current "
                         f"unexplained")
    swings, residuals["swing"] = swing_model(swing)
    parameter_path = base / "quad_tripler_parameters.sv"
    parameter_path.write_text(parameter_file(parameters(cells, products, transfer, swings),
                                             run_description(base, netlist), residuals))
    model = run_model(base, parameter_path)

    errors, worst = amplitude_errors_db({c: model[f"out_{c}_mv"] for c in INPUTS},
                                        {c: 1e3 * abs(chain[c]) for c in INPUTS})
    return {"amplitude_error_db": worst,
            "amplitude_error_i_db": errors["i"],
            "amplitude_error_q_db": errors["q"],
            "h3_min_mv": model["h3_min_mv"],
            "hrr_min_db": model["hrr_min_db"],
            "quad_error_deg": model["quad_error_deg"],
            "chain_quad_error_deg": chain_errors["normal"],
            "error_ratio": model["error_ratio"],
            "chain_error_ratio": chain_ratio,
            "error_ratio_error": error_ratio_error(model["error_ratio"], chain_ratio),
            "swing_fit_residual": residuals["swing"],
            "off_output_mv": model["off_output_mv"]}


def run(base, header, netlist):
    workers.check_netlist(netlist, SUBCIRCUITS)
    check_drive_nets(netlist)
    return bench(base, header, netlist)


def main():
    return workers.main("model.py", run, (TOP, QUAD_LOAD, MODEL, TESTBENCH))


if __name__ == "__main__":
    sys.exit(main())
