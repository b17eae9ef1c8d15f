# =============================================================================
# workers.py  side-by-side ngspice runs for command benches
# =============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from measure import MeasureError, print_figures

ROOT   = Path(__file__).resolve().parents[1]
LOADS  = ROOT / "benches" / "dut_loads.spice"
INPUTS = ROOT / "benches" / "sine_inputs.spice"
EN_HIGH = ROOT / "benches" / "en_high.spice"

NGSPICE = ["ngspice", "-b"]

# The wake and technique benches solve with KLU, in about half the time of
# the configuration's Sparse; each of their runs found its operating point
# with it at every corner, the teraohm shunt giving one to nodes that float
# while the IP is off (design notes, section 8.7).
SOLVER  = ".option klu rshunt=1e12"
POLL_S  = 0.2          # how often a full pool looks for a finished run; no time-out

# ngspice log lines that void a run
ERROR = re.compile(
    r"^\s*(error|fatal)\b|aborted|interrupted|timestep too small|no such (vector|command)|"
    r"undefined parameter|unable to open|can't open|too (few|many) parameters|unknown subckt|"
    r"warning: (upper|lower) limit",
    re.IGNORECASE)


class BenchError(RuntimeError):
    """A bench run that gives no figure."""


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"${name} is not set: run this through signoff sim or signoff run")
    return value


def check_netlist(path, cells):
    """Fail unless the netlist defines every named cell."""
    text = Path(path).read_text(errors="replace")
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    if missing := [name for name in cells if name not in defined]:
        listed = ", ".join(f'"{name}"' for name in cells)
        raise BenchError(f"{path} defines no {', '.join(missing)}: give the [[bench]] cell = [{listed}]")


def chain_fixture(header, netlist, f0, q_lag_deg, amplitude, en_high=True, solver=""):
    """The whole chain into its quad loads, as benches/chain.spice builds it, en held high unless the caller drives it.

    solver is an .option line after the header's, SOLVER where the bench wants KLU.
    """
    en = f'.include "{EN_HIGH}"\n' if en_high else ""
    options = f"{solver}\n" if solver else ""
    return f"""\
.include "{header}"
{options}.include "{netlist}"

.param f_in={f0:g} q_lag_deg={q_lag_deg:g} in_amp={amplitude:g}

vdd vdd 0 {{vdd}}
.include "{LOADS}"
{en}.include "{INPUTS}"
"""


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def log_errors(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip()[:200] for line in text.splitlines() if ERROR.search(line)]


def start(folder, deck_text, clean="*.dat"):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob(clean):
        old.unlink()
    deck = folder / "worker.sp"
    deck.write_text(deck_text)
    command = ([shutil.which("stdbuf"), "-oL"] if shutil.which("stdbuf") else []) + NGSPICE + [str(deck)]
    environment = os.environ | {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    with open(folder / "worker.log", "wb") as log:
        return subprocess.Popen(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT)


def stop(processes):
    for process in processes:
        if process.poll() is None:
            process.kill()
    for process in processes:
        process.wait()


def cores():
    """How many ngspice runs a bench may have at once.

    signoff runs benches side by side on the cores of its own -j, so a command
    bench takes one core unless $BENCH_CORES gives it more, and never more
    than this process may run on.
    """
    text = os.environ.get("BENCH_CORES", "") or "1"
    try:
        wanted = int(text)
    except ValueError:
        raise BenchError(f"$BENCH_CORES is {text!r}, not a count of cores") from None
    if wanted < 1:
        raise BenchError(f"$BENCH_CORES is {wanted}, at least 1 is needed")
    return max(1, min(wanted, len(os.sched_getaffinity(0))))


def run(jobs, clean="*.dat", limit=None):
    """Run one ngspice per (folder, deck text), at most limit (else cores()) at once.

    No run is given a time of its own: signoff's minutes bound the bench.
    """
    limit = cores() if limit is None else limit
    if limit < 1:
        raise BenchError(f"{limit} cores: at least one is needed")
    waiting = list(jobs)
    running = []
    try:
        while waiting or running:
            while waiting and len(running) < limit:
                folder, deck_text = waiting.pop(0)
                running.append((folder, start(folder, deck_text, clean)))
            done = [entry for entry in running if entry[1].poll() is not None]
            if not done:
                time.sleep(POLL_S)
                continue
            for folder, process in done:
                running.remove((folder, process))
                if process.returncode != 0:
                    raise BenchError(f"ngspice exited with {process.returncode}; see {folder}/worker.log")
    finally:
        stop([process for _, process in running])


def check_log(folder):
    try:
        text = (folder / "worker.log").read_text(errors="replace")
    except OSError:
        raise BenchError(f"{folder}: no ngspice log") from None
    if found := log_errors(text):
        raise BenchError(f"ngspice: {found[0]}; see {folder}/worker.log")


# -----------------------------------------------------------------------------
# Command bench
# -----------------------------------------------------------------------------

def main(program, run, files=()):
    """Run a command bench under signoff; run(base, header, netlist) gives its figures."""
    try:
        base = Path(setting("SIGNOFF_DIR")).resolve()
        header = Path(setting("SIGNOFF_HEADER")).resolve()
        netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
        for path in (header, netlist, *files):
            if not Path(path).is_file():
                raise BenchError(f"{path}: no such file")
        figures = run(base, header, netlist)
    except (BenchError, MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{program}: error: {name} is not finite", file=sys.stderr)
            return 1
    print_figures(figures)
    return 0
