#!/usr/bin/env python3
# =============================================================================
# wake.py  wake time and conducting V_CE over en steps
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import PINS, MeasureError, npn_devices, read_netlist, read_table, wake_time, worst_vce_on  # noqa: E402
from workers import INPUTS, LOADS, chain_fixture  # noqa: E402
import workers  # noqa: E402

# -----------------------------------------------------------------------------
# Run settings
# -----------------------------------------------------------------------------

F0           = 8e9
AMPLITUDE    = 0.15         # V peak per side, as in benches/chain.spice
NORMAL       = 90.0         # deg, the chain's own Q lag
EN_HIGH      = 0.9          # V, the least high level, as in benches/en_high.spice
T_EN         = 1e-9         # en rises
T_OFF        = 111e-9       # en falls
EDGE         = 0.1e-9
SETTLE_START = 106e-9
SETTLE_STOP  = 111e-9
STOP_TIME    = 126e-9
TRAN         = "tran 3p 126n 0 3p"

SUBCIRCUITS = ("bias_mirror", "tripler_core", "output_buffer")
DECK        = "worker.sp"
TABLE       = "wake.dat"
PER_LINE    = 8


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def nanoseconds(seconds):
    return f"{seconds * 1e9:.6g}n"


def en_source():
    times = (0.0, T_EN, T_EN + EDGE, T_OFF, T_OFF + EDGE)
    levels = (0.0, 0.0, EN_HIGH, EN_HIGH, 0.0)
    points = " ".join(f"{'0' if time == 0 else nanoseconds(time)} {level:g}" for time, level in zip(times, levels))
    return f"ven en 0 pwl({points})"


def saved_vectors(devices):
    """The four outputs, then every terminal node of the devices once, ground left out."""
    nodes = [pin[2:-1] for pin in PINS]
    for device in devices:
        for node in (device.collector, device.base, device.emitter):
            if node != "0" and node not in nodes:
                nodes.append(node)
    return [f"v({node})" for node in nodes]


def control(vectors):
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    lines += ["save " + " ".join(vectors[first:first + PER_LINE]) for first in range(0, len(vectors), PER_LINE)]
    lines += [TRAN, f"wrdata {TABLE} {' '.join(vectors)}", "quit", ".endc"]
    return "\n".join(lines)


def deck(header, netlist, vectors=()):
    """The chain with en stepped up and down, and the control block once the vectors are known."""
    text = (f"* wake: en rises at {T_EN * 1e9:g} ns and falls at {T_OFF * 1e9:g} ns, inputs running\n"
            f"{chain_fixture(header, netlist, F0, NORMAL, AMPLITUDE, en_high=False)}\n{en_source()}\n")
    if vectors:
        text += f"\n{control(vectors)}\n"
    return text + "\n.end\n"


def compose(folder, header, netlist):
    """Devices, saved vectors and deck text, the devices read back from the deck written in folder."""
    # The deck goes out without its control block first, since the vectors
    # that it saves come from reading it back. The run rewrites it whole.
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / DECK
    path.write_text(deck(header, netlist))
    devices = npn_devices(read_netlist(path))
    vectors = saved_vectors(devices)
    return devices, vectors, deck(header, netlist, vectors)


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def read_run(path):
    table = read_table(path, ("time", *PINS))
    if table["time"][-1] < STOP_TIME * (1 - 1e-6):
        raise MeasureError(f"{path}: ends at {table['time'][-1]:g} s, before {STOP_TIME:g} s")
    return table


def figures(table, devices):
    wake = wake_time(table, F0, T_EN, SETTLE_START, SETTLE_STOP)
    vce, vbe, time, device = worst_vce_on(table, devices)
    print(f"wake.py: settled 24 GHz output I {1e3 * wake.amplitude_i:.4g} mV, Q {1e3 * wake.amplitude_q:.4g} mV, "
          f"Q over I {wake.quadrature_deg:.4g} deg", file=sys.stderr)
    print(f"wake.py: worst of {len(devices)} npn13G2 while conducting is {device.name} "
          f"(c {device.collector}, b {device.base}, e {device.emitter}), "
          f"V_CE {vce:.6g} V at V_BE {vbe:.4g} V, {time:.6g} s", file=sys.stderr)
    return {"wake_time_ns": 1e9 * wake.time, "vce_on_peak_v": vce}


def run(base, header, netlist):
    workers.check_netlist(netlist, SUBCIRCUITS)
    devices, _, text = compose(base, header, netlist)
    workers.run([(base, text)], clean=TABLE)
    workers.check_log(base)
    return figures(read_run(base / TABLE), devices)


def main():
    return workers.main("wake.py", run, (LOADS, INPUTS))


if __name__ == "__main__":
    sys.exit(main())
