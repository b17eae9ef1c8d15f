#!/usr/bin/env python3
# =============================================================================
# technique.py  Q input phase sweep of the chain, command bench
# =============================================================================

# The sweep is cut into four shares, each one ngspice run in its own folder
# under $SIGNOFF_DIR, run as many at once as the bench's cores allow
# (benches/workers.py); any fault fails the bench with no figure printed.

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, harmonic, read_table, technique_figures  # noqa: E402
from workers import INPUTS, LOADS, SOLVER, BenchError, chain_fixture  # noqa: E402
import workers  # noqa: E402

F0        = 8e9
AMPLITUDE = 0.15          # V peak per side, as in benches/chain.spice
NORMAL    = 90.0          # deg, the chain's own Q lag
STEP_DEG  = 15.0
POINTS    = 24
WORKERS   = 4
TRAN      = "tran 0.5p 4n 0 1p"
STOP_TIME = 4e-9
START     = 2e-9          # window of 16 input periods after settling
STOP      = 4e-9

# Each point checks that the applied Q delay is the asked phase, so a loop
# whose alterparam did not take cannot pass as a sweep.
PHASE_TOLERANCE_DEG = 0.5
# A dead output has no peak to place.
DEAD_V = 1e-6

# The cells that quad_tripler instantiates, all from $SIGNOFF_NETLIST. The deck
# reaches nothing inside tripler_core, so a flat extracted core serves as well
# as the schematic.
SUBCIRCUITS = ("bias_mirror", "tripler_core", "output_buffer")

OUTPUTS = ("v(out_i_p)", "v(out_i_n)")
SOURCES = ("v(src_ip)", "v(src_qp)")
TABLE   = "technique_table.dat"


# -----------------------------------------------------------------------------
# Points and workers
# -----------------------------------------------------------------------------

def phases_deg():
    """The 24 Q lags, 0 to 345 degrees."""
    return [STEP_DEG * index for index in range(POINTS)]


def split(points, workers=WORKERS):
    """Contiguous, nearly equal shares of the points, one per worker, in order."""
    points = list(points)
    if workers < 1 or len(points) < workers:
        raise BenchError(f"{len(points)} points cannot be shared over {workers} workers")
    size, extra = divmod(len(points), workers)
    shares, first = [], 0
    for worker in range(workers):
        last = first + size + (worker < extra)
        shares.append(points[first:last])
        first = last
    return shares


def point_file(phase_deg):
    return f"point_{int(round(phase_deg)):03d}.dat"


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def fixture(header, netlist):
    return chain_fixture(header, netlist, F0, NORMAL, AMPLITUDE, solver=SOLVER)


def control(phases):
    """One transient and one table per phase, the Q lag set by alterparam and reset."""
    vectors = " ".join(OUTPUTS + SOURCES)
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for phase in phases:
        lines += [f"alterparam q_lag_deg={phase:g}",
                  "reset",
                  f"save {vectors}",
                  TRAN,
                  f"wrdata {point_file(phase)} {vectors}",
                  "destroy all"]
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def worker_deck(worker, phases, header, netlist):
    return (f"* technique worker {worker}: Q lags {', '.join(f'{p:g}' for p in phases)} deg\n"
            f"{fixture(header, netlist)}\n{control(phases)}\n\n.end\n")


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def check_netlist(path):
    workers.check_netlist(path, SUBCIRCUITS)


def run_workers(base, shares, header, netlist):
    """Run one ngspice per share side by side; the worker folders, in order."""
    folders = [base / f"worker{index}" for index in range(len(shares))]
    jobs = [(folder, worker_deck(index, share, header, netlist))
            for index, (folder, share) in enumerate(zip(folders, shares))]
    workers.run(jobs, clean="point_*.dat")
    return folders


def applied_phase_deg(table):
    """How far Q lags I at the sources, from their fundamentals, in [0, 360)."""
    t = table["time"]
    i_phasor = harmonic(t, table["v(src_ip)"], F0, 1, START, STOP)
    q_phasor = harmonic(t, table["v(src_qp)"], F0, 1, START, STOP)
    return math.degrees(np.angle(i_phasor) - np.angle(q_phasor)) % 360.0


def read_point(path, phase_deg):
    """(h3, h1): I output amplitudes, differential, at 3 f0 and f0 in volts."""
    table = read_table(path, ("time", *OUTPUTS, *SOURCES))
    t = table["time"]
    if t[-1] < STOP_TIME * (1 - 1e-6):
        raise MeasureError(f"{path}: ends at {t[-1]:g} s, before {STOP_TIME:g} s")
    lag = applied_phase_deg(table)
    miss = (lag - phase_deg + 180.0) % 360.0 - 180.0
    if abs(miss) > PHASE_TOLERANCE_DEG:
        raise MeasureError(f"{path}: Q lags I by {lag:.3f} deg at the sources, not {phase_deg:g}")
    difference = table["v(out_i_p)"] - table["v(out_i_n)"]
    return tuple(abs(harmonic(t, difference, F0, k, START, STOP)) for k in (3, 1))


def collect(folders, shares):
    """[(phase, h3, h1)] over every share, checked point by point."""
    rows = []
    for folder, share in zip(folders, shares):
        workers.check_log(folder)
        for phase in share:
            path = folder / point_file(phase)
            if not path.is_file():
                raise BenchError(f"{path}: missing, the worker wrote no table for {phase:g} deg")
            rows.append((phase, *read_point(path, phase)))
    if len(rows) != POINTS:
        raise BenchError(f"{len(rows)} points, the sweep needs {POINTS}")
    if max(h3 for _, h3, _ in rows) < DEAD_V:
        raise BenchError("the third harmonic is below 1 uV at every phase: the I channel is dead")
    return rows


def write_table(path, rows):
    lines = [f"{'phase_deg':>9}  {'h3':>16}  {'h1':>16}"]
    lines += [f"{phase:9.1f}  {h3:16.9e}  {h1:16.9e}" for phase, h3, h1 in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def sweep(base, header, netlist):
    shares = split(phases_deg(), WORKERS)
    folders = run_workers(base, shares, header, netlist)
    rows = collect(folders, shares)
    write_table(base / TABLE, rows)
    phases, h3, h1 = (np.array(column) for column in zip(*rows))
    return technique_figures(phases, h3, h1)


def run(base, header, netlist):
    check_netlist(netlist)
    return sweep(base, header, netlist)


def main():
    return workers.main("technique.py", run, (LOADS, INPUTS))


if __name__ == "__main__":
    sys.exit(main())
