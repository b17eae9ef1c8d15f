#!/usr/bin/env python3
# =============================================================================
# cpu_table.py  CPU time of every bench and fault in a CI run
# =============================================================================

# Process accounting gives each finished process's CPU time, its start to the
# second and its elapsed time. An ngspice run's folder gives its start and end
# (the command file or deck written before it starts, and the log written
# while it runs), so each ngspice process under a step's timer is matched to
# the folder whose log ends when it does. Everything else a step ran (signoff's own
# work, the scripts, DRC, LVS and extraction) stays in the step's rest.

import argparse
import ctypes
import math
import os
import struct
import sys
from dataclasses import dataclass
from pathlib import Path

RECORD      = struct.Struct("<BBHIIIIIIfHHHHHHHH16s")
VERSION     = 3
TICKS_S     = 100.0       # AHZ, the accounting clock
START_SLACK = 2.0         # s, the record's start is whole seconds
END_SLACK   = 1.0         # s, between a run's last log line and its record's end


class TableError(RuntimeError):
    """Input that gives no table."""


@dataclass
class Process:
    pid: int
    ppid: int
    command: str
    start: float
    elapsed: float
    cpu: float


@dataclass
class Run:
    step: str
    group: str
    command: str
    start: float
    end: float
    folder: Path


@dataclass
class Step:
    name: str
    start: float
    wall: float
    cpu: float


# -----------------------------------------------------------------------------
# Accounting file
# -----------------------------------------------------------------------------

def comp_t(value):
    """The kernel's 13-bit mantissa, 3-bit octal exponent."""
    return (value & 0x1FFF) << (3 * (value >> 13))


def read_accounting(path):
    data = Path(path).read_bytes()
    if len(data) % RECORD.size:
        raise TableError(f"{path}: {len(data)} bytes, not whole {RECORD.size}-byte records")
    processes = []
    for offset in range(0, len(data), RECORD.size):
        fields = RECORD.unpack_from(data, offset)
        version = fields[1] & 0x7F
        if version != VERSION:
            raise TableError(f"{path}: record {offset // RECORD.size} is version {version}, not {VERSION}")
        pid, ppid, start, elapsed, user, system = fields[6], fields[7], fields[8], fields[9], fields[10], fields[11]
        if not math.isfinite(elapsed) or elapsed < 0:
            raise TableError(f"{path}: record {offset // RECORD.size} has elapsed time {elapsed}")
        command = fields[-1].split(b"\0", 1)[0].decode(errors="replace")
        processes.append(Process(pid, ppid, command, float(start), elapsed / TICKS_S,
                                 (comp_t(user) + comp_t(system)) / TICKS_S))
    return processes


def switch_accounting(path):
    """Accounting into path, or off when path is None."""
    libc = ctypes.CDLL(None, use_errno=True)
    if path is not None:
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_bytes(b"")
        argument = os.fsencode(Path(path).resolve())
    else:
        argument = None
    if libc.acct(argument) != 0:
        raise TableError(f"acct: {os.strerror(ctypes.get_errno())}")


# -----------------------------------------------------------------------------
# Steps and run folders
# -----------------------------------------------------------------------------

def read_steps(path):
    """Lines of 'name start wall user system' from the CI script's timer."""
    steps = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("Command exited"):
            continue
        words = line.split()
        try:
            name, start, wall, user, system = words[0], *map(float, words[1:5])
        except (ValueError, IndexError):
            raise TableError(f"{path}:{number}: unparsed line {line!r}") from None
        if len(words) != 5 or min(wall, user, system) < 0:
            raise TableError(f"{path}:{number}: unparsed line {line!r}")
        steps.append(Step(name, start, wall, user + system))
    if not steps:
        raise TableError(f"{path}: no step")
    return steps


def program(command):
    """The program name that accounting keeps for a logged command line."""
    words = command.split("&&")[-1].split()
    while words and (words[0] in ("stdbuf", "env", "exec") or words[0].startswith("-") or "=" in words[0]):
        words.pop(0)
    if not words:
        raise TableError(f"no program in {command!r}")
    return Path(words[0]).name[:15]


def group_of(path, config_folder):
    parts = path.relative_to(config_folder).parts
    if parts[0] == "faults" and len(parts) > 1:
        return f"fault {parts[1]}"
    if "spec" in parts and parts.index("spec") + 1 < len(parts):
        return parts[parts.index("spec") + 1]
    raise TableError(f"{path}: an ngspice run outside spec/ and faults/")


def find_runs(config_folder, step):
    """Every logged process of one configuration's folder."""
    runs = []
    for command_file in sorted(config_folder.rglob("*.log.cmd")):
        log = command_file.with_suffix("")
        if not log.is_file():
            continue
        command = command_file.read_text(errors="replace").strip()
        if program(command) != "ngspice":
            continue
        runs.append(Run(step, group_of(command_file.parent, config_folder), "ngspice",
                        command_file.stat().st_mtime, log.stat().st_mtime, command_file.parent))
    for deck in sorted(config_folder.rglob("worker.sp")):
        log = deck.with_name("worker.log")
        if log.is_file():
            runs.append(Run(step, group_of(deck.parent, config_folder), "ngspice",
                            deck.stat().st_mtime, log.stat().st_mtime, deck.parent))
    return runs


# -----------------------------------------------------------------------------
# Matching
# -----------------------------------------------------------------------------

def parent_map(processes):
    """{id(record): its parent's record or None}, pids being reused over a long run."""
    by_pid = {}
    for process in processes:
        by_pid.setdefault(process.pid, []).append(process)
    parents = {}
    for process in processes:
        best = None
        for other in by_pid.get(process.ppid, ()):
            if other is process:
                continue
            if other.start <= process.start + 1.0 and process.start <= other.start + other.elapsed + 1.0:
                if best is None or other.start > best.start:
                    best = other
        parents[id(process)] = best
    return parents


def step_processes(step, processes, parents=None):
    """The processes under the step's timer, the 'time' process that starts with it."""
    timers = [p for p in processes if p.command == "time" and abs(p.start - step.start) <= START_SLACK]
    if not timers:
        raise TableError(f"step {step.name}: no timer process in the accounting")
    timer = min(timers, key=lambda p: abs(p.start - step.start))
    if parents is None:
        parents = parent_map(processes)
    owned = []
    for process in processes:
        ancestor, hops = parents[id(process)], 0
        while ancestor is not None and ancestor is not timer and hops < 64:
            ancestor, hops = parents[id(ancestor)], hops + 1
        if ancestor is timer:
            owned.append(process)
    return owned


def match(runs, processes):
    """{run index: process} by program and end, the closest end first.

    A record's start is whole seconds, so its end is known within one second;
    a run's log is written to its last line, and its command file or deck
    before it starts.
    """
    pairs = []
    for r, run in enumerate(runs):
        for p, process in enumerate(processes):
            if process.command != run.command or process.start + 1.0 < run.start - START_SLACK:
                continue
            miss = abs(run.end - (process.start + 0.5 + process.elapsed))
            if miss <= END_SLACK:
                pairs.append((miss, r, p))
    matched, used = {}, set()
    for miss, r, p in sorted(pairs):
        if r in matched or p in used:
            continue
        matched[r] = processes[p]
        used.add(p)
    return matched


def table(steps, runs, processes):
    """Rows (step, group, runs, cpu seconds), each step closed by its remainder."""
    rows, unmatched = [], []
    parents = parent_map(processes)
    for step in steps:
        own_runs = [run for run in runs if run.step == step.name]
        matched = match(own_runs, step_processes(step, processes, parents)) if own_runs else {}
        groups = {}
        for r, run in enumerate(own_runs):
            if r in matched:
                count, cpu = groups.get(run.group, (0, 0.0))
                groups[run.group] = (count + 1, cpu + matched[r].cpu)
            else:
                unmatched.append(run)
        claimed = sum(cpu for _, cpu in groups.values())
        for group in sorted(groups, key=lambda name: (name.startswith("fault"), name)):
            rows.append((step.name, group, groups[group][0], groups[group][1]))
        rows.append((step.name, "rest of the step" if groups else "whole step", None, step.cpu - claimed))
    return rows, unmatched


def markdown(rows, steps):
    walls = {step.name: step.wall for step in steps}
    lines = ["| Step | Bench or fault | Runs | CPU-minutes | Step's wall time |",
             "|---|---|---|---|---|"]
    shown = set()
    for step, group, count, cpu in rows:
        wall = "" if step in shown else f"{walls[step] / 60:.1f} min"
        shown.add(step)
        lines.append(f"| {step} | {group} | {'' if count is None else count} | {cpu / 60:.2f} | {wall} |")
    total = sum(cpu for *_, cpu in rows)
    lines.append(f"| all steps | | | {total / 60:.2f} | {sum(walls.values()) / 60:.1f} min |")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of every bench and fault in a CI run")
    sub = parser.add_subparsers(dest="action", required=True)
    on = sub.add_parser("on", help="start process accounting into FILE")
    on.add_argument("file")
    sub.add_parser("off", help="stop process accounting")
    make = sub.add_parser("table", help="the table of a finished run")
    make.add_argument("--accounting", required=True)
    make.add_argument("--times", required=True)
    make.add_argument("--runs", required=True, help="signoff's output folders, one per step")
    make.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        if args.action == "on":
            switch_accounting(args.file)
            return 0
        if args.action == "off":
            switch_accounting(None)
            return 0
        steps = read_steps(args.times)
        processes = read_accounting(args.accounting)
        runs = []
        for step in steps:
            folder = Path(args.runs) / step.name
            if folder.is_dir():
                runs += find_runs(folder, step.name)
        rows, unmatched = table(steps, runs, processes)
    except (TableError, OSError) as error:
        print(f"cpu_table.py: error: {error}", file=sys.stderr)
        return 1
    text = markdown(rows, steps)
    if args.out:
        Path(args.out).write_text(text)
    print(text, end="")
    if unmatched:
        print(f"cpu_table.py: {len(unmatched)} logged runs had no accounted process, "
              f"their time is in their step's rest; first: {unmatched[0].folder}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
