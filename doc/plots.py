#!/usr/bin/env python3
# =============================================================================
# plots.py  datasheet curves from bench run folders
# =============================================================================

import argparse
import math
import os
import re
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from measure import (CHANNELS, MeasureError, column, differential_harmonic,  # noqa: E402
                     period_harmonics, quad_error_deg, read_table, technique_points, wake_time,
                     wrap_deg)
from wake import SETTLE_START, SETTLE_STOP, T_EN as WAKE_EN  # noqa: E402

F0          = 8e9
START       = 2e-9
STOP        = 4e-9
HARMONICS   = (1, 2, 3, 4, 5)
CORNERS     = ("tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold")
QUADRATURE  = (90.0, 270.0)
FLATNESS    = (7.9, 8.1)    # GHz
LIMITS      = ROOT / "signoff" / "tripler.limits.toml"
LOAD_RANGE  = ROOT / "signoff" / "load_range.toml"

SIZE      = (6.4, 4.0)
TALL      = (6.4, 6.0)
DPI       = 90
MAX_BYTES = 100_000

CHAIN_TABLE     = "chain.dat"
RESPONSE_TABLE  = "response_table.dat"
TECHNIQUE_TABLE = "technique_table.dat"
LOAD_TABLE      = "load_table.dat"
WAKE_TABLE      = "wake.dat"

LOAD_COLUMNS = ("c_line_ff", "h3_min_mv", "hrr_min_db")

PHASE_COLUMNS     = ("input_error_deg", "output_error_deg", "error_ratio", "out_i_mv", "out_q_mv")
AMPLITUDE_COLUMNS = ("input_imbalance_db", "output_imbalance_db", "output_error_deg", "out_i_mv", "out_q_mv")

# At zero input error the sweep gives the slope over +-0.1 deg, not a ratio,
# so that point is left off the curve.
RATIO_FLOOR_DEG = 0.5


class PlotError(RuntimeError):
    """An input that cannot give a curve."""


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

def run_folder(path, table):
    """A run folder that holds the named table."""
    folder = Path(path)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    if not (folder / table).is_file():
        raise PlotError(f"{folder}: no {table} in the run folder")
    return folder


def netlist_source(folder):
    """'extracted core' or 'schematic', from the cells that signoff gave the run."""
    cells = Path(folder) / "cells.spice"
    try:
        text = cells.read_text(errors="replace")
    except OSError:
        raise PlotError(f"{cells}: cannot read the run's cells, so the netlist source is unknown") from None
    if re.search(r"(?m)^\*\s*tripler_core, extracted", text):
        return "extracted core"
    if re.search(r"(?im)^\s*\.subckt\s+tripler_core\b", text):
        return "schematic"
    raise PlotError(f"{cells}: holds no tripler_core")


def spec_limit(row, bound, path=LIMITS):
    """A bound of one specification row of the limits file."""
    for entry in configuration(path).get("spec", []):
        if entry.get("name") == row and bound in entry:
            return float(entry[bound])
    raise PlotError(f"{path}: no {bound} on row {row}")


def one_source(folders):
    sources = {netlist_source(folder) for folder in folders}
    if len(sources) != 1:
        raise PlotError(f"the runs mix netlists ({', '.join(sorted(sources))})")
    return sources.pop()


def shown(path):
    """Path relative to the project where it can be."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def configuration(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: cannot read the configuration ({error})") from None


def configured_corner(folder, path=LOAD_RANGE):
    """The folder's name, which must be a corner of the configuration."""
    names = [corner.get("name") for corner in configuration(path).get("corner", [])]
    name = Path(folder).resolve().name
    if name not in names:
        raise PlotError(f"{folder}: folder name {name!r} is not a corner of {shown(path)}")
    return name


def femtofarads(value):
    """A capacitance in fF, from '10f' or from a number in farads."""
    text = str(value).strip().lower()
    try:
        capacitance = float(text[:-1]) if text.endswith("f") else 1e15 * float(text)
    except ValueError:
        raise PlotError(f"capacitance {value!r} is neither NNf nor a number of farads") from None
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise PlotError(f"capacitance {value!r} is not positive")
    return capacitance


def specified_loads(path=LOAD_RANGE):
    """Least and greatest LO-line load of the configuration's rows, in fF."""
    loads = []
    for row in configuration(path).get("spec", []):
        values = row.get("at", {}).get("c_line", [])
        loads += [femtofarads(value) for value in (values if isinstance(values, list) else [values])]
    if not loads:
        raise PlotError(f"{path}: no row sets c_line")
    return min(loads), max(loads)


def corner_of(folder):
    name = Path(folder).resolve().name
    if name not in CORNERS:
        raise PlotError(f"{folder}: folder name {name!r} is not a corner ({', '.join(CORNERS)})")
    return name


# -----------------------------------------------------------------------------
# Reductions
# -----------------------------------------------------------------------------

def spectrum(table, f0=F0, start=START, stop=STOP, harmonics=HARMONICS):
    """Differential peak amplitude of each channel at each harmonic, in V."""
    return {name: np.array([abs(differential_harmonic(table, channel, f0, k, start, stop)) for k in harmonics])
            for name, channel in zip(("I", "Q"), CHANNELS)}


def dbv(volts):
    volts = np.asarray(volts, dtype=float)
    return 20.0 * np.log10(np.maximum(volts, 1e-12))


def response(table):
    """Input frequency in GHz and least per-side third harmonic in mV, by frequency."""
    frequency = column(table, "f_in_hz")
    if np.any(frequency <= 0) or len(set(frequency.tolist())) != frequency.size:
        raise MeasureError("input frequencies must be positive and distinct")
    order = np.argsort(frequency)
    return frequency[order] / 1e9, column(table, "h3_min_mv")[order]


def load_curves(table):
    """Least per-side output in mV and least HRR in dB against LO-line load in fF, by load."""
    capacitance = column(table, "c_line_ff")
    if np.any(capacitance <= 0) or len(set(capacitance.tolist())) != capacitance.size:
        raise MeasureError("LO-line loads must be positive and distinct")
    order = np.argsort(capacitance)
    return {name: column(table, name)[order] for name in LOAD_COLUMNS}


def sample_folders(folder, bench="chain"):
    """Mismatch sample run folders of one bench, by sample number."""
    runs = Path(folder) / "spec" / bench
    samples = {}
    corners = set()
    for path in runs.glob("*_sample_*"):
        match = re.fullmatch(r"(\w+?)_sample_(\d+)", path.name)
        if match and path.is_dir():
            corners.add(match.group(1))
            samples[int(match.group(2))] = path
    if len(corners) > 1:
        raise PlotError(f"{runs}: samples of more than one corner ({', '.join(sorted(corners))})")
    if len(samples) < 2:
        raise PlotError(f"{runs}: {len(samples)} sample run folders, two or more needed")
    first = min(samples)
    if sorted(samples) != list(range(first, first + len(samples))):
        raise PlotError(f"{runs}: sample numbers are not consecutive from {first}")
    return [samples[number] for number in sorted(samples)]


def mismatch_errors(folders, f0=F0, start=START, stop=STOP):
    """Output quadrature error of each sample's chain table, in deg."""
    errors = []
    for folder in folders:
        table = read_table(run_folder(folder, CHAIN_TABLE) / CHAIN_TABLE,
                           ("time", *(pin for channel in CHANNELS for pin in channel)))
        errors.append(quad_error_deg(table, f0, start, stop))
    return np.array(errors)


def statistics(values):
    """Mean, sample standard deviation, the three-sigma bounds, the larger of
    their magnitudes and its standard error."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise PlotError("statistics need two or more finite values")
    count = values.size
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    low, high = mean - 3 * sigma, mean + 3 * sigma

    # The mean's error and three times the deviation's, for a normal draw.
    error = sigma * math.sqrt(1 / count + 9 / (2 * (count - 1)))
    return {"mean": mean, "sigma": sigma, "low": low, "high": high,
            "worst": max(abs(low), abs(high)), "worst_error": error}


def read_sweep(path, columns):
    """A model sweep table, comment lines starting with #, sorted by its first column."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None

    # Comments are blanked rather than dropped, so that read_table's line
    # numbers still point into the original file.
    blanked = "".join("\n" if line.lstrip().startswith("#") else line
                      for line in text.splitlines(keepends=True))
    with tempfile.TemporaryDirectory() as folder:
        copy = os.path.join(folder, path.name)
        with open(copy, "w") as handle:
            handle.write(blanked)
        try:
            table = read_table(copy, columns)
        except MeasureError as error:
            raise PlotError(str(error).replace(copy, str(path))) from None

    order = np.argsort(table[columns[0]])
    if len(set(table[columns[0]].tolist())) != order.size:
        raise PlotError(f"{path}: {columns[0]} repeats")
    return {name: table[name][order] for name in columns}


def sweep_corner(path, kind):
    match = re.fullmatch(rf"sweep_{kind}_(\w+)\.txt", Path(path).name)
    if not match:
        raise PlotError(f"{path}: expected a name sweep_{kind}_CORNER.txt")
    return match.group(1)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3,
                         "savefig.dpi": DPI, "figure.dpi": DPI})
    return plt


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, format="png", metadata={"Software": None}, pil_kwargs={"optimize": True})
    pyplot().close(figure)
    size = path.stat().st_size
    if size >= MAX_BYTES:
        path.unlink()
        raise PlotError(f"{path}: {size} bytes, the datasheet takes less than {MAX_BYTES}")
    print(f"plots.py: wrote {shown(path)} ({size} bytes)")


def plot_spectrum(folder, out):
    folder = run_folder(folder, CHAIN_TABLE)
    source = netlist_source(folder)
    table = read_table(folder / CHAIN_TABLE, ("time", *(pin for channel in CHANNELS for pin in channel)))
    amplitudes = spectrum(table)

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    frequencies = np.array(HARMONICS) * F0 / 1e9
    offset = 1.2
    floor = math.floor(min(dbv(values).min() for values in amplitudes.values()) / 10.0) * 10.0 - 10.0
    for (name, values), shift, colour in zip(amplitudes.items(), (-offset, offset), ("C0", "C1")):
        level = dbv(values)
        axes.vlines(frequencies + shift, floor, level, colors=colour, linewidth=5, label=f"out_{name.lower()} differential")
        for x, y in zip(frequencies + shift, level):
            axes.annotate(f"{y:.1f}", (x, y), textcoords="offset points", xytext=(0, 3), ha="center", fontsize=6.5)
    axes.set_ylim(floor, max(dbv(values).max() for values in amplitudes.values()) + 8)
    axes.set_xticks(frequencies)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Peak amplitude (dBV)")
    axes.set_title(f"Output spectrum, 8 GHz I/Q input, {source}, {corner_of(folder)}\n"
                   f"window {START * 1e9:g} to {STOP * 1e9:g} ns, run {shown(folder)}", fontsize=8)
    axes.legend(loc="upper right", fontsize=8)
    save(figure, out)


def curves_by_corner(folders, corner_name, curve):
    """One curve a corner, each corner given once."""
    curves = {}
    for folder in folders:
        corner = corner_name(folder)
        if corner in curves:
            raise PlotError(f"{folder}: corner {corner} given twice")
        curves[corner] = curve(folder)
    return curves


def plot_response(folders, out):
    folders = [run_folder(folder, RESPONSE_TABLE) for folder in folders]
    source = one_source(folders)
    curves = curves_by_corner(folders, corner_of,
                              lambda folder: response(read_table(folder / RESPONSE_TABLE, ("f_in_hz", "h3_min_mv"))))

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in (name for name in CORNERS if name in curves):
        frequency, h3 = curves[corner]
        axes.plot(frequency, h3, marker="o", markersize=3, label=corner)
    least = spec_limit("third_harmonic", "min")
    axes.axvspan(*FLATNESS, color="0.9", label="flatness band")
    axes.axhline(least, color="k", linestyle="--", linewidth=0.8, label=f"third_harmonic, {least:g} mV at 8 GHz")
    axes.set_xlabel("Input frequency (GHz)")
    axes.set_ylabel("Least per-side third harmonic (mV peak)")
    parent = Path(shown(folders[0])).parent
    axes.set_title(f"Output amplitude against input frequency, {source}\nruns {parent}/CORNER", fontsize=8)
    axes.legend(fontsize=8, ncol=3)
    save(figure, out)


def plot_load(folders, out):
    folders = [run_folder(folder, LOAD_TABLE) for folder in folders]
    source = one_source(folders)
    curves = curves_by_corner(folders, configured_corner,
                              lambda folder: load_curves(read_table(folder / LOAD_TABLE, LOAD_COLUMNS)))
    low, high = specified_loads()
    panels = [("h3_min_mv", "Least per-side output (mV peak)", spec_limit("third_harmonic", "min"), "mV"),
              ("hrr_min_db", "Least HRR (dB)", spec_limit("harmonic_rejection", "min"), "dB")]

    plt = pyplot()
    figure, axes = plt.subplots(len(panels), 1, figsize=TALL, sharex=True)
    for panel, (name, label, limit, unit) in zip(axes, panels):
        panel.axvspan(low, high, color="0.9", label=f"specified load, {low:g} to {high:g} fF")
        for corner, curve in curves.items():
            panel.plot(curve["c_line_ff"], curve[name], marker="o", markersize=3, label=corner)
        panel.axhline(limit, color="k", linestyle="--", linewidth=0.8, label=f"limit {limit:g} {unit}")
        panel.set_ylabel(label)
        panel.legend(fontsize=7)
    axes[-1].set_xlabel("LO-line capacitance per side (fF)")
    parent = Path(shown(folders[0])).parent
    axes[0].set_title(f"Output and rejection against LO-line load, {source}\nruns {parent}/CORNER", fontsize=8)
    save(figure, out)


def plot_technique(folder, out):
    folder = run_folder(folder, TECHNIQUE_TABLE)
    source = netlist_source(folder)
    table = read_table(folder / TECHNIQUE_TABLE, ("phase_deg", "h3", "h1"))
    phases, h3, h1 = technique_points(column(table, "phase_deg"), column(table, "h3"), column(table, "h1"))

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    closed = np.append(phases, 360.0)
    axes.plot(closed, 1e3 * np.append(h3, h3[0]), marker="o", markersize=3, label="third harmonic (24 GHz)")
    axes.plot(closed, 1e3 * np.append(h1, h1[0]), marker="s", markersize=3, label="fundamental (8 GHz)")
    for index, phase in enumerate(QUADRATURE):
        axes.axvline(phase, color="k", linestyle="--", linewidth=0.8, label="quadrature" if index == 0 else None)
    axes.set_xticks(np.arange(0, 361, 45))
    axes.set_xlim(0, 360)
    axes.set_xlabel("Q input lag (deg)")
    axes.set_ylabel("out_i differential amplitude (mV peak)")
    axes.set_title(f"Technique sweep, I output against Q lag, {source}, {corner_of(folder)}\nrun {shown(folder)}",
                   fontsize=8)
    axes.legend(fontsize=8)
    save(figure, out)


def plot_mismatch(folder, out):
    samples = sample_folders(folder)
    source = one_source(samples)
    errors = mismatch_errors(samples)
    figures = statistics(errors)

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(errors, bins=24, color="C0", edgecolor="white", linewidth=0.5)
    axes.axvline(figures["mean"], color="k", linewidth=1.0, label=f"mean {figures['mean']:.2f} deg")
    for bound in ("low", "high"):
        axes.axvline(figures[bound], color="C3", linestyle="--", linewidth=1.0,
                     label=f"mean \u00b1 3 sigma ({figures['low']:.2f}, {figures['high']:.2f} deg)" if bound == "low" else None)
    limits = (spec_limit("quadrature_mismatch", "min"), spec_limit("quadrature_mismatch", "max"))
    for index, limit in enumerate(limits):
        axes.axvline(limit, color="k", linestyle=":", linewidth=1.0,
                     label=f"limits {limits[0]:g} and {limits[1]:g} deg" if index == 0 else None)
    axes.set_xlabel("Output quadrature error at 24 GHz (deg)")
    axes.set_ylabel("Samples")
    corner = samples[0].name.split("_sample_")[0]
    axes.set_title(f"Quadrature error over {errors.size} mismatch samples at {corner}, "
                   f"{figures['worst']:.2f} +/- {figures['worst_error']:.2f} deg, sigma {figures['sigma']:.2f} deg, "
                   f"{source}\nrun {shown(folder)}", fontsize=8)
    axes.legend(fontsize=7, loc="upper left")
    save(figure, out)


def sweep_tables(folder, kind):
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder")
    paths = sorted(folder.glob(f"sweep_{kind}_*.txt"))
    if not paths:
        raise PlotError(f"{folder}: no sweep_{kind}_CORNER.txt tables")
    return paths


def sweep_figure(paths, kind, columns, x_label, panels, title):
    tables = {}
    for path in paths:
        corner = sweep_corner(path, kind)
        if corner in tables:
            raise PlotError(f"{path}: corner {corner} given twice")
        tables[corner] = read_sweep(path, columns)
    order = [name for name in CORNERS if name in tables] + sorted(set(tables) - set(CORNERS))

    plt = pyplot()
    figure, axes = plt.subplots(len(panels), 1, figsize=TALL, sharex=True)
    x_name = columns[0]
    for panel, (y_name, y_label, floor) in zip(axes, panels):
        for corner in order:
            x, y = tables[corner][x_name], tables[corner][y_name]
            kept = np.abs(x) >= floor
            panel.plot(x[kept], y[kept], marker="o", markersize=2.5, label=corner)
        panel.set_ylabel(y_label)
    axes[-1].set_xlabel(x_label)
    axes[0].legend(fontsize=8, ncol=3)
    folders = sorted({shown(Path(path).parent) for path in paths})
    axes[0].set_title(f"{title}, model\ntables {', '.join(folders)}", fontsize=8)
    return figure


def plot_model_phase(folder, out):
    figure = sweep_figure(
        sweep_tables(folder, "phase"), "phase", PHASE_COLUMNS, "Input quadrature error (deg)",
        [("output_error_deg", "Output quadrature error (deg)", 0.0),
         ("error_ratio", "Output over input error", RATIO_FLOOR_DEG)],
        "Input phase error sweep")
    save(figure, out)


def plot_model_amplitude(folder, out):
    figure = sweep_figure(
        sweep_tables(folder, "amplitude"), "amplitude", AMPLITUDE_COLUMNS, "Input I/Q imbalance (dB)",
        [("output_imbalance_db", "Output I/Q imbalance (dB)", 0.0),
         ("output_error_deg", "Output quadrature error (deg)", 0.0)],
        "Input amplitude imbalance sweep")
    save(figure, out)


def plot_wake(folder, out):
    folder = run_folder(folder, WAKE_TABLE)
    source = netlist_source(folder)
    table = read_table(folder / WAKE_TABLE, ("time", *(pin for channel in CHANNELS for pin in channel)))
    wake = wake_time(table, F0, WAKE_EN, SETTLE_START, SETTLE_STOP)

    # one point an input period, from en rising to the end of the settled window
    count = int(round((SETTLE_STOP - WAKE_EN) * F0))
    times = (WAKE_EN + (np.arange(count) + 0.5) / F0) * 1e9
    phasors = [period_harmonics(column(table, "time"), column(table, positive) - column(table, negative),
                                F0, 3, WAKE_EN, count) for positive, negative in CHANNELS]
    quadrature = np.degrees(np.angle(phasors[1] * np.conj(phasors[0])))

    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=TALL, sharex=True)
    for phasor, name, colour in zip(phasors, ("I", "Q"), ("C0", "C1")):
        upper.plot(times, 1e3 * np.abs(phasor) / 2, colour, linewidth=1, label=f"out_{name.lower()}, per side")
    end = (WAKE_EN + wake.time) * 1e9
    for axes in (upper, lower):
        axes.axvline(end, color="k", linestyle="--", linewidth=0.8)
    upper.set_ylabel("24 GHz amplitude (mV)")
    upper.legend(loc="lower right", fontsize=8)
    upper.set_title(f"Wake, en rising at {WAKE_EN * 1e9:g} ns, inputs running, {source}, {corner_of(folder)}\n"
                    f"wake time {wake.time * 1e9:.1f} ns (dashed), run {shown(folder)}", fontsize=8)
    # the phase of an output still near zero is noise
    shown_points = (np.abs(phasors[0]) > 0.1 * wake.amplitude_i) & (np.abs(phasors[1]) > 0.1 * wake.amplitude_q)
    lower.plot(times[shown_points], wrap_deg(quadrature[shown_points] - wake.quadrature_deg), "C2", linewidth=1)
    lower.set_ylim(-10, 10)
    lower.set_ylabel("Quadrature from settled (deg)")
    lower.set_xlabel("Time (ns)")
    save(figure, out)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def build_parser():
    parser = argparse.ArgumentParser(prog="plots.py", description="Datasheet curves from bench run folders.")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, help_text, run, many=False):
        sub = commands.add_parser(name, help=help_text)
        sub.add_argument("folder", nargs="+" if many else None)
        sub.add_argument("--out", required=True, help="PNG file")
        sub.set_defaults(run=run)

    command("spectrum", "output spectrum from a chain run folder", plot_spectrum)
    command("response", "least output against input frequency from response run folders", plot_response, many=True)
    command("load", "least output and HRR against LO-line load from load run folders", plot_load, many=True)
    command("technique", "I output against Q lag from a technique run folder", plot_technique)
    command("mismatch", "quadrature error histogram from a signoff sim --out folder", plot_mismatch)
    command("model-phase", "model phase sweep from a folder of sweep_phase_CORNER.txt", plot_model_phase)
    command("model-amplitude", "model amplitude sweep from a folder of sweep_amplitude_CORNER.txt",
            plot_model_amplitude)
    command("wake", "output amplitude and quadrature through a wake, from a wake run folder", plot_wake)
    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        arguments.run(arguments.folder, arguments.out)
    except (PlotError, MeasureError) as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
