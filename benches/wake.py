#!/usr/bin/env python3
# =============================================================================
# wake.py  wake time and conducting V_CE over en steps
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402
from measure import (GROUPS, PINS, VBE_ON, MeasureError, group_peaks, node_voltage, npn_devices,  # noqa: E402
                     read_netlist, read_table, wake_time)
from workers import INPUTS, LOADS, SOLVER, chain_fixture  # noqa: E402
import workers  # noqa: E402

# -----------------------------------------------------------------------------
# Run settings
# -----------------------------------------------------------------------------

F0           = 8e9
AMPLITUDE    = 0.15         # V peak per side, as in benches/chain.spice
NORMAL       = 90.0         # deg, the chain's own Q lag
EN_HIGH      = 0.9          # V, the least high level, as in benches/en_high.spice
EDGE         = 0.1e-9
STEP         = "3p"

# wake run, en rising from the off state
# The outputs come up when the precharge ends and vupper is released, 22 to
# 43 ns after en over the corners, and the settled window stands 10 ns clear
# of the slowest. The level still creeps by 0.6 dB over the next 60 ns at
# slow_hot, which moved the wake time there by one input period against a
# window at 106 to 111 ns.
T_EN         = 1e-9
SETTLE_START = 55e-9
SETTLE_STOP  = 58e-9
WAKE_STOP    = SETTLE_STOP

# turn-off run, en falling from the running state
# The run starts from the operating point with en high, which the chain bench
# finds settled within 2 ns. The input followers conduct longest, 16.5 ns
# after en falls at slow_hot, so the run goes on for 25 ns and fails if a
# device is still active in its last input period.
T_OFF        = 2e-9
OFF_STOP     = T_OFF + 25e-9

SUBCIRCUITS = ("bias_mirror", "tripler_core", "output_buffer")
DECK        = "worker.sp"
WAKE_TABLE  = "wake.dat"
OFF_TABLE   = "turn_off.dat"
OFF_FOLDER  = "turn_off"
PER_LINE    = 8


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def nanoseconds(seconds):
    return f"{seconds * 1e9:.6g}n"


def en_source(t_step, rising):
    """en held at one level, stepped to the other at t_step."""
    before, after = (0.0, EN_HIGH) if rising else (EN_HIGH, 0.0)
    points = f"0 {before:g} {nanoseconds(t_step)} {before:g} {nanoseconds(t_step + EDGE)} {after:g}"
    return f"ven en 0 pwl({points})"


def saved_vectors(devices):
    """The four outputs, then every terminal node of the devices once, ground left out."""
    nodes = [pin[2:-1] for pin in PINS]
    for device in devices:
        for node in (device.collector, device.base, device.emitter):
            if node != "0" and node not in nodes:
                nodes.append(node)
    return [f"v({node})" for node in nodes]


def control(vectors, stop, table):
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    lines += ["save " + " ".join(vectors[first:first + PER_LINE]) for first in range(0, len(vectors), PER_LINE)]
    lines += [f"tran {STEP} {nanoseconds(stop)} 0 {STEP}", f"wrdata {table} {' '.join(vectors)}", "quit", ".endc"]
    return "\n".join(lines)


def deck(header, netlist, vectors=(), rising=True):
    """The chain with en stepped up (wake) or down (turn-off), with its control block once the vectors are known."""
    if rising:
        title = f"* wake: en rises at {T_EN * 1e9:g} ns, inputs running"
        source, stop, table = en_source(T_EN, True), WAKE_STOP, WAKE_TABLE
    else:
        title = f"* turn-off: en falls at {T_OFF * 1e9:g} ns, inputs running"
        source, stop, table = en_source(T_OFF, False), OFF_STOP, OFF_TABLE
    text = f"{title}\n{chain_fixture(header, netlist, F0, NORMAL, AMPLITUDE, en_high=False, solver=SOLVER)}\n{source}\n"
    if vectors:
        text += f"\n{control(vectors, stop, table)}\n"
    return text + "\n.end\n"


def compose(folder, header, netlist):
    """Devices, saved vectors and both decks' text, the devices read back from the wake deck written in folder."""
    # The deck goes out without its control block first, since the vectors
    # that it saves come from reading it back. The run rewrites it whole.
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / DECK
    path.write_text(deck(header, netlist))
    devices = npn_devices(read_netlist(path))
    vectors = saved_vectors(devices)
    return devices, vectors, deck(header, netlist, vectors), deck(header, netlist, vectors, rising=False)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def read_run(path, stop):
    table = read_table(path, ("time", *PINS))
    if table["time"][-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: ends at {table['time'][-1]:g} s, before {stop:g} s")
    return table


def still_active(table, devices, span=1 / F0):
    """Devices that conduct with their collector above their base in the last span of the table."""
    t = table["time"]
    last = t >= t[-1] - span
    active = []
    for device in devices:
        emitter = node_voltage(table, device.emitter)[last]
        vbe = node_voltage(table, device.base)[last] - emitter
        vce = node_voltage(table, device.collector)[last] - emitter
        if np.any((vbe >= VBE_ON) & (vce > vbe)):
            active.append(device)
    return active


def worst_groups(runs, devices):
    """Worst conducting V_CE of each device group over the runs, as {group: (vce, vbe, time, device, run)}."""
    worst = {}
    for name, table in runs.items():
        for group, peak in group_peaks(table, devices).items():
            if group not in worst:
                worst[group] = None
            if peak is not None and (worst[group] is None or peak[0] > worst[group][0]):
                worst[group] = (*peak, name)
    if all(peak is None for peak in worst.values()):
        raise MeasureError(f"none of {len(devices)} npn13G2 reaches a V_BE of 0.5 V, nothing to judge")
    return worst


def report(wake, worst, count):
    lines = [f"wake.py: settled 24 GHz output I {1e3 * wake.amplitude_i:.4g} mV, Q {1e3 * wake.amplitude_q:.4g} mV, "
             f"Q over I {wake.quadrature_deg:.4g} deg",
             f"wake.py: worst V_CE while conducting (V_BE 0.5 V or more) of {count} npn13G2, by group:"]
    for group in GROUPS:
        if group not in worst:
            continue
        peak = worst[group]
        if peak is None:
            lines.append(f"wake.py:   {group:21s} never conducts")
            continue
        vce, vbe, time, device, run = peak
        lines.append(f"wake.py:   {group:21s} {vce:.4f} V at V_BE {vbe:.3f} V, {run} run {time * 1e9:.2f} ns, "
                     f"{device.name} (c {device.collector}, b {device.base}, e {device.emitter})")
    return "\n".join(lines)


def figures(wake_table, off_table, devices):
    wake = wake_time(wake_table, F0, T_EN, SETTLE_START, SETTLE_STOP)
    if active := still_active(off_table, devices):
        raise MeasureError(f"{len(active)} npn13G2 still active at the end of the turn-off run, "
                           f"{active[0].name} first: the run is too short to judge the turn-off")
    worst = worst_groups({"wake": wake_table, "turn-off": off_table}, devices)
    print(report(wake, worst, len(devices)), file=sys.stderr)
    return {"wake_time_ns": 1e9 * wake.time,
            "vce_on_peak_v": max(peak[0] for peak in worst.values() if peak is not None)}


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def run(base, header, netlist):
    workers.check_netlist(netlist, SUBCIRCUITS)
    devices, _, wake_text, off_text = compose(base, header, netlist)
    off = base / OFF_FOLDER
    workers.run([(base, wake_text), (off, off_text)])
    for folder in (base, off):
        workers.check_log(folder)
    return figures(read_run(base / WAKE_TABLE, WAKE_STOP), read_run(off / OFF_TABLE, OFF_STOP), devices)


def main():
    return workers.main("wake.py", run, (LOADS, INPUTS))


if __name__ == "__main__":
    sys.exit(main())
