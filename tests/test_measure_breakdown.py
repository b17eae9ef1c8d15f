# =============================================================================
# test_measure_breakdown.py  known-answer tests of the breakdown figure
# =============================================================================

import re
import shutil

import numpy as np
import pytest

from support import CASES, ROOT, assert_failed, run_cli
import measure  # noqa: E402

DECK = ROOT / "benches" / "breakdown.spice"

RUN   = CASES / "breakdown_run.sp"
CELLS = CASES / "breakdown_cells.spice"

F0  = 2e9
VDD = 2.7

# name, collector, emitter and base
DEVICES = [
    ("xdut.xstage_a.xfollow", "vdd",       "xdut.mid",           "in"),
    ("xdut.xstage_a.xsink",   "xdut.mid",  "xdut.xstage_a.tail", "xdut.xstage_a.bias"),
    ("xdut.xstage_b.xfollow", "vdd",       "out",                "xdut.mid"),
    ("xdut.xstage_b.xsink",   "out",       "xdut.xstage_b.tail", "xdut.xstage_b.bias"),
    ("xdut.xdiode",           "xdut.bias", "0",                  "xdut.bias"),
]

# Base, amplitude and phase of each device's VCE, in device order. The second
# device sits far below zero, so a swapped sign would make it the worst.
WAVES = [
    (1.0,  0.2,  0.0),
    (-2.5, 0.1,  0.0),
    (1.1,  0.3,  90.0),
    (0.9,  0.35, 180.0),
    (0.8,  0.1,  270.0),
]


# -----------------------------------------------------------------------------
# Synthetic tables
# -----------------------------------------------------------------------------

def vce_waves(t, waves):
    return [base + amplitude * np.sin(2 * np.pi * F0 * t + np.radians(phase))
            for base, amplitude, phase in waves]


def breakdown_table(waves=WAVES, bare=False):
    """Node voltages that give each device of the case netlist its VCE wave."""
    t = np.linspace(0.0, 1e-9, 2001)
    vce = vce_waves(t, waves)
    nodes = {"vdd": np.full_like(t, VDD)}
    nodes["xdut.mid"]           = VDD - vce[0]
    nodes["xdut.xstage_a.tail"] = nodes["xdut.mid"] - vce[1]
    nodes["out"]                = VDD - vce[2]
    nodes["xdut.xstage_b.tail"] = nodes["out"] - vce[3]
    nodes["xdut.bias"]          = vce[4]

    # bench nodes, both bench devices at 2.7 V, above every IP device
    nodes["xload.tail"] = np.zeros_like(t)
    nodes["in"]         = 0.1 * np.sin(2 * np.pi * F0 * t)

    table = {"time": t}
    for node, values in nodes.items():
        table[node if bare else f"v({node})"] = values
    return table


def write_table(path, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    np.savetxt(path, data, fmt="% .10e", header=" " + "  ".join(names), comments="")
    return path


def edited_netlist(folder, file, old, new):
    """Copies of the case netlist with every old replaced by new in one file."""
    for case in (RUN, CELLS):
        shutil.copy(case, folder / case.name)
    target = folder / file.name
    text = target.read_text()
    assert old in text, f"{old!r} not in {file.name}"
    target.write_text(text.replace(old, new))
    return folder / RUN.name






@pytest.fixture(scope="module")
def devices():
    return measure.npn_devices(measure.read_netlist(RUN))


# -----------------------------------------------------------------------------
# Flattening
# -----------------------------------------------------------------------------

def test_flattening_maps_ports_to_parent_nets(devices):
    assert [tuple(device) for device in devices] == DEVICES


def test_flattening_skips_bench_devices(devices):
    names = [device.name for device in devices]
    assert "xbench" not in names
    assert not any(name.startswith("xload") for name in names)


def test_flattening_other_dut():
    devices = measure.npn_devices(measure.read_netlist(RUN), "xload")
    assert [tuple(device) for device in devices] == [("xload.xquad", "vdd", "xload.tail", "out")]


def test_global_nodes_keep_their_name(tmp_path):
    run = edited_netlist(tmp_path, RUN, ".include breakdown_cells.spice",
                          ".global bias\n.include breakdown_cells.spice")
    devices = measure.npn_devices(measure.read_netlist(run))
    assert tuple(devices[-1]) == ("xdut.xdiode", "bias", "0", "bias")


def test_deck_writes_every_node_of_the_drawn_chain(tmp_path):
    top = tmp_path / "chain.sp"
    top.write_text("* drawn cells and the breakdown deck\n"
                   + "".join(f".include {ROOT / 'circuits' / cell}.spice\n"
                             for cell in ("bias_mirror", "tripler_core", "output_buffer"))
                   + f".include {DECK}\n")
    devices = measure.npn_devices(measure.read_netlist(top))
    assert len(devices) == 109

    # allv writes every node under its bare name, so an extracted core's own
    # net names reach the table as well
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc")].lower().split("\n")
    assert any(line.split() == ["wrdata", "breakdown.dat", "allv"] for line in control)


GARBLED = {
    "unknown_card":     (CELLS, "xdeg    tail", "zbad    a b c\nxdeg    tail"),
    "unknown_command":  (CELLS, ".param unit=1", ".foo unit=1"),
    "no_ends":          (CELLS, ".ends ip", ""),
    "wrong_ends":       (CELLS, ".ends ip", ".ends stage"),
    "stray_ends":       (RUN, ".end\n", ".ends\n.end\n"),
    "nested":           (CELLS, ".param unit=1", ".subckt inner a\n.ends inner"),
    "twice_defined":    (CELLS, ".subckt ip", ".subckt stage a\n.ends stage\n.subckt ip"),
    "port_count":       (CELLS, "xstage_b vdd gnd mid out", "xstage_b vdd gnd out"),
    "undefined_cell":   (CELLS, "rsil", "nokit_res"),
    "npn_nodes":        (CELLS, "xdiode   bias bias gnd gnd", "xdiode   bias bias gnd"),
    "after_parameters": (CELLS, "rppd w=1u l=1u", "rppd w=1u l=1u tail"),
    "unbalanced":       (CELLS, "l={2 * 1u}", "l={2 * 1u"),
    "short_element":    (CELLS, "cload   out gnd cap_cmim w=5u l=5u", "cload   out"),
    "no_subcircuit":    (CELLS, "xdeg    tail gnd gnd rppd", "xdeg    w=1"),
    "bare_bipolar":     (CELLS, "xdeg    tail", "qbare   out in tail qmodel\nxdeg    tail"),
    "self_instance":    (CELLS, "xdeg    tail", "xloop   vcc gnd in out stage\nxdeg    tail"),
    "first_continued":  (CELLS, "* ===", "+ vcc\n* ==="),
    "open_control":     (RUN, ".endc", ""),
    "missing_include":  (RUN, "breakdown_cells.spice", "breakdown_absent.spice"),
    "no_dut":           (RUN, "xdut   vdd", "xother vdd"),
    "no_npn":           (CELLS, "npn13G2", "rppd"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_netlist_fails(tmp_path, case):
    run = edited_netlist(tmp_path, *GARBLED[case])
    with pytest.raises(measure.MeasureError):
        measure.npn_devices(measure.read_netlist(run))


def test_kit_files_are_not_read(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "models.lib").write_text(".params size=80u\n")
    run = edited_netlist(tmp_path, RUN, ".include breakdown_cells.spice",
                          f".include breakdown_cells.spice\n.include {kit / 'models.lib'}")

    monkeypatch.setenv("PDK_ROOT", str(kit))
    assert len(measure.npn_devices(measure.read_netlist(run))) == 5
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "elsewhere"))
    with pytest.raises(measure.MeasureError, match="unknown command .params"):
        measure.read_netlist(run)


# -----------------------------------------------------------------------------
# Peak collector-emitter voltage
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("override, peak, worst, time", [
    ({},                       1.4, "xdut.xstage_b.xfollow", 0.0),
    ({0: (1.0, 0.7, 0.0)},     1.7, "xdut.xstage_a.xfollow", 125e-12),
    ({4: (1.5, 0.3, 270.0)},   1.8, "xdut.xdiode",           250e-12),
])
def test_worst_device_in_any_order(devices, override, peak, worst, time):
    waves = [override.get(index, wave) for index, wave in enumerate(WAVES)]
    value, at, device = measure.worst_vce(breakdown_table(waves), devices)
    assert value == pytest.approx(peak, abs=1e-9)
    assert device.name == worst
    assert at == pytest.approx(time, abs=1e-15)


def test_peaks_of_every_device(devices):
    peaks = [peak for peak, _, _ in measure.vce_peaks(breakdown_table(), devices)]
    assert peaks == pytest.approx([1.2, -2.4, 1.4, 1.25, 0.9], abs=1e-9)


def test_bare_vector_names(devices):
    value, _, device = measure.worst_vce(breakdown_table(bare=True), devices)
    assert value == pytest.approx(1.4, abs=1e-9)
    assert device.name == "xdut.xstage_b.xfollow"


def test_bench_devices_need_no_column(devices):
    table = breakdown_table()
    del table["v(xload.tail)"]
    assert measure.worst_vce(table, devices)[0] == pytest.approx(1.4, abs=1e-9)


@pytest.mark.parametrize("node", ["v(xdut.xstage_a.tail)", "v(out)", "v(xdut.bias)"])
def test_missing_node_fails(devices, node):
    table = breakdown_table()
    del table[node]
    with pytest.raises(measure.MeasureError, match=re.escape(node)):
        measure.vce_peaks(table, devices)


def test_missing_nodes_are_all_named(devices):
    table = breakdown_table()
    del table["v(xdut.mid)"], table["v(xdut.bias)"]
    with pytest.raises(measure.MeasureError, match=r"2 node voltages .* v\(xdut.bias\) v\(xdut.mid\)$"):
        measure.vce_peaks(table, devices)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_cli_breakdown(tmp_path):
    path = write_table(tmp_path / "breakdown.dat", breakdown_table())
    result = run_cli("breakdown", path, "--netlist", RUN)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "vce_peak_v = 1.4\n"
    assert "xdut.xstage_b.xfollow" in result.stderr


def test_cli_breakdown_rejects_bad_input(tmp_path):
    table = breakdown_table()
    good = write_table(tmp_path / "good.dat", table)
    del table["v(xdut.mid)"]
    short = write_table(tmp_path / "short.dat", table)
    garbled = edited_netlist(tmp_path, CELLS, "xdeg    tail", "zbad    a b c\nxdeg    tail")

    assert_failed(run_cli("breakdown", short, "--netlist", RUN))
    assert_failed(run_cli("breakdown", good, "--netlist", garbled))
    assert_failed(run_cli("breakdown", good, "--netlist", tmp_path / "absent.sp"))
    assert_failed(run_cli("breakdown", tmp_path / "absent.dat", "--netlist", RUN))
    assert_failed(run_cli("breakdown", good, "--netlist", RUN, "--dut", "xnone"))
