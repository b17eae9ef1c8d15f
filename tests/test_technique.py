# =============================================================================
# test_technique.py  the technique bench's own arithmetic, without ngspice
# =============================================================================

import math
import re
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import numpy as np
import pytest

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

sys.path.insert(0, str(BENCHES))
import measure    # noqa: E402
import technique  # noqa: E402
import workers    # noqa: E402


# Stands in for ngspice: runs the deck's alterparam and wrdata lines, and
# writes each table from made-up response curves over the applied Q delay.
# FAKE_MODE: ok, skip (no last table), error (an error line), exit (code 1),
# sleep (never ends in time), lag (applies a wrong delay).
FAKE_NGSPICE = textwrap.dedent("""\
    import math, os, re, sys, time
    import numpy as np
    mode = os.environ.get("FAKE_MODE", "ok")
    deck = open(sys.argv[-1]).read()
    if mode == "sleep":
        time.sleep(60)
    if mode == "exit":
        sys.exit(1)
    lags = [float(x) for x in re.findall(r"(?m)^alterparam q_lag_deg=(\\S+)$", deck)]
    tables = re.findall(r"(?m)^wrdata (\\S+) (.*)$", deck)
    if mode == "skip":
        tables = tables[:-1]
    f0 = 8e9
    w = 2 * math.pi * f0
    t = np.linspace(0, 4e-9, 4001)
    for lag, (name, vectors) in zip(lags, tables):
        delay = lag / 360 / f0
        phase = lag + (7.0 if mode == "lag" else 0.0)
        h3 = 0.30 + 0.10 * math.cos(math.radians(2 * (phase - 80.0)))
        h1 = 0.05 - 0.02 * math.cos(math.radians(2 * (phase - 95.0)))
        out = 0.5 * (h3 * np.cos(3 * w * t + 0.3) + h1 * np.cos(w * t - 0.2))
        columns = {"v(out_i_p)": 1.2 + out, "v(out_i_n)": 1.2 - out,
                   "v(src_ip)": 0.15 * np.sin(w * t),
                   "v(src_qp)": np.where(t < delay, 0.0, 0.15 * np.sin(w * t - math.radians(phase)))}
        data = np.column_stack([t] + [columns[v] for v in vectors.split()])
        np.savetxt(name, data, fmt="%.12e", header="time " + vectors, comments="")
    print("Note: fake ngspice")
    if mode == "error":
        print("Error: unknown subckt: xdut")
    """)


def expected_curves(phases):
    phases = np.asarray(phases)
    h3 = 0.30 + 0.10 * np.cos(np.radians(2 * (phases - 80.0)))
    h1 = 0.05 - 0.02 * np.cos(np.radians(2 * (phases - 95.0)))
    return h3, h1


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A signoff-like environment with the fake ngspice in place."""
    fake = tmp_path / "fake_ngspice.py"
    fake.write_text(FAKE_NGSPICE)
    monkeypatch.setattr(workers, "NGSPICE", [sys.executable, str(fake)])
    header, netlist, folder = tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run"
    header.write_text(".param vdd=2.5\n")
    netlist.write_text("".join(f".subckt {name} a b\n.ends {name}\n" for name in technique.SUBCIRCUITS))
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("FAKE_MODE", "ok")
    return folder


# -----------------------------------------------------------------------------
# Points, delays and workers
# -----------------------------------------------------------------------------

def test_phases_are_the_grid():
    phases = technique.phases_deg()
    assert phases == [15.0 * index for index in range(24)]
    assert phases[0] == 0.0 and phases[-1] == 345.0


def test_split_24_over_4():
    shares = technique.split(technique.phases_deg(), 4)
    assert [len(share) for share in shares] == [6, 6, 6, 6]
    assert sum(shares, []) == technique.phases_deg()
    assert shares[1] == [90.0, 105.0, 120.0, 135.0, 150.0, 165.0]


def test_split_uneven_and_impossible():
    assert [len(share) for share in technique.split(range(10), 4)] == [3, 3, 2, 2]
    with pytest.raises(technique.BenchError):
        technique.split(range(3), 4)
    with pytest.raises(technique.BenchError):
        technique.split(range(3), 0)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def test_control_steps_each_phase():
    text = technique.control([0.0, 90.0])
    lines = text.splitlines()
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert "alterparam q_lag_deg=0" in lines
    assert "alterparam q_lag_deg=90" in lines
    assert lines.count("reset") == 2 and lines.count(technique.TRAN) == 2
    assert technique.TRAN == "tran 0.5p 4n 0 1p"
    assert "wrdata point_090.dat v(out_i_p) v(out_i_n) v(src_ip) v(src_qp)" in lines
    # each point's lag is set and reset before its transient
    first = lines.index("alterparam q_lag_deg=90")
    assert lines[first + 1] == "reset" and technique.TRAN in lines[first + 2:first + 4]


def test_deck_builds_the_whole_chain():
    deck = technique.worker_deck(1, [90.0], "/h/header.spice", "/n/cells.spice")
    assert deck.startswith("* technique worker 1")
    assert deck.rstrip().endswith(".end")
    includes = re.findall(r'(?m)^\.include "(.*)"$', deck)
    assert includes == ["/h/header.spice", "/n/cells.spice", str(technique.LOADS), str(workers.EN_HIGH),
                        str(technique.INPUTS)]
    assert all(Path(path).is_absolute() for path in includes)
    assert technique.LOADS == BENCHES / "dut_loads.spice"
    assert technique.INPUTS == BENCHES / "sine_inputs.spice"
    assert "vdd vdd 0 {vdd}" in deck
    assert ".param f_in=8e+09 q_lag_deg=90 in_amp=0.15" in deck


def test_deck_reaches_nothing_inside_the_core():
    deck = technique.worker_deck(0, technique.phases_deg(), "/h/header.spice", "/n/cells.spice")
    for name in ("input_follower", "tripler_cell", "xcore", "drive_", "tank_"):
        assert name not in deck
    # dut_loads.spice places every instance
    assert not re.search(r"(?m)^x", deck)
    assert set(re.findall(r"v\((\S+?)\)", deck)) == {"out_i_p", "out_i_n", "src_ip", "src_qp"}


def test_chain_parts_match_the_chain_bench():
    chain = (BENCHES / "chain.spice").read_text()
    assert ".include dut_loads.spice" in chain and ".include sine_inputs.spice" in chain
    assert ".param f_in=8g q_lag_deg=90 in_amp=0.15" in chain
    assert "vdd vdd 0 {vdd}" in chain
    assert technique.TRAN in chain


def test_netlist_must_hold_the_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt input_follower a\n.ends\n.SUBCKT tripler_core a\n.ends\n")
    with pytest.raises(technique.BenchError, match="bias_mirror, output_buffer"):
        technique.check_netlist(netlist)
    # a flat extracted core holds neither input_follower nor tripler_cell
    netlist.write_text("".join(f".subckt {name} a\n.ends\n" for name in technique.SUBCIRCUITS))
    technique.check_netlist(netlist)


# Stand-ins for the kit's devices and the three cells, so that real ngspice
# resolves the relative includes below dut_loads.spice from a worker folder.
STAND_IN_KIT = textwrap.dedent("""\
    .param vdd=2.5
    .subckt npn13G2 c b e bn Nx=1
    rce c e 1k
    rbase b bn 1g
    .ends npn13G2
    .subckt rppd a b bn w=1u l=1u
    r1 a b 1k
    .ends rppd
    .subckt rsil a b bn w=1u l=1u
    r1 a b 7
    .ends rsil
    .subckt cparasitic a b c=1f
    c1 a b {c}
    .ends cparasitic
    .subckt cap_cmim a b w=1u l=1u
    c1 a b 1p
    .ends cap_cmim
    """)

STAND_IN_CELLS = textwrap.dedent("""\
    .subckt bias_mirror vdd gnd iref en vsink vupper vfollow vsink_buffer on
    r1 iref gnd 10k
    r6 en gnd 100k
    r2 vdd vsink 10k
    r3 vdd vupper 10k
    r4 vdd vfollow 10k
    r5 vdd vsink_buffer 10k
    .ends bias_mirror
    .subckt tripler_core vdd gnd in_i_p in_i_n in_q_p in_q_n tank_i_p tank_i_n tank_q_p tank_q_n
    + collector_i_p collector_i_n collector_q_p collector_q_n vupper vfollow vsink
    r1 in_i_p gnd 10k
    r2 in_i_n gnd 10k
    r3 in_q_p gnd 10k
    r4 in_q_n gnd 10k
    r5 vupper gnd 10k
    r6 vfollow gnd 10k
    r7 vsink gnd 10k
    .ends tripler_core
    .subckt output_buffer vdd gnd in_p in_n out_p out_n vsink on
    r1 in_p out_p 100
    r2 in_n out_n 100
    r3 out_p gnd 1k
    r4 out_n gnd 1k
    r5 vsink gnd 10k
    .ends output_buffer
    """)


def run_stand_in(tmp_path, cells):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(STAND_IN_KIT)
    netlist.write_text(cells)
    folder = tmp_path / "worker0"
    folder.mkdir()
    deck = folder / "worker.sp"
    deck.write_text("* include check\n" + technique.fixture(header, netlist)
                    + ".control\nop\nprint v(out_i_p) v(in_q_p)\nquit\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def test_deck_includes_resolve_in_ngspice(tmp_path):
    code, log = run_stand_in(tmp_path, STAND_IN_CELLS)
    assert code == 0, log
    assert workers.log_errors(log) == [], log
    # vdd through the centre-tap resistor (7 ohm, carrying both sides), half
    # the tank coil's loss (w L / Q of a 165.3 pH half with k = 0.5), 100 ohm
    # and 1k to ground
    level = float(re.search(r"(?m)^v\(out_i_p\) = (\S+)", log).group(1))
    half_loss = 2 * 3.14159265 * 24e9 * 165.3e-12 * 1.5 / 10
    assert level == pytest.approx(2.5 * 1000 / (1100 + half_loss + 2 * 7), rel=1e-4)


def test_deck_without_a_cell_is_an_error_in_ngspice(tmp_path):
    cells = STAND_IN_CELLS[:STAND_IN_CELLS.index(".subckt output_buffer")]
    code, log = run_stand_in(tmp_path, cells)
    assert code != 0
    assert any("unknown subckt" in line for line in workers.log_errors(log)), log


@pytest.mark.parametrize("line", ["Error: unknown subckt: xbias vdd 0 bias_mirror", "doAnalyses: TRAN:  Timestep too small",
                                  "ERROR: (internal)", "tran simulation(s) aborted", "Unable to open input file",
                                  "Warning: lower limit of x", "Too few parameters for subcircuit type"])
def test_log_errors_found(line):
    assert workers.log_errors(f"Note: No compatibility mode selected!\n{line}\n")


def test_log_errors_clean():
    assert workers.log_errors("Note: No compatibility mode selected!\nNo. of Data Rows : 4009\n") == []


# -----------------------------------------------------------------------------
# Points read back
# -----------------------------------------------------------------------------

def write_point(path, phase, applied=None, stop=4e-9, h3=0.4, h1=0.03):
    w = 2 * math.pi * technique.F0
    t = np.linspace(0, stop, int(round(stop / 1e-12)) + 1)
    applied = phase if applied is None else applied
    out = 0.5 * (h3 * np.cos(3 * w * t + 1.0) + h1 * np.cos(w * t))
    data = np.column_stack([t, 1.2 + out, 1.2 - out, 0.15 * np.sin(w * t), 0.15 * np.sin(w * t - math.radians(applied))])
    np.savetxt(path, data, fmt="%.12e", header="time v(out_i_p) v(out_i_n) v(src_ip) v(src_qp)", comments="")
    return path


@pytest.mark.parametrize("phase", [0.0, 90.0, 345.0])
def test_read_point_amplitudes(tmp_path, phase):
    h3, h1 = technique.read_point(write_point(tmp_path / "p.dat", phase), phase)
    # linear interpolation of 1 ps samples loses 0.2% at 24 GHz, alike at every phase
    assert h3 == pytest.approx(0.4, rel=5e-3) and h1 == pytest.approx(0.03, rel=1e-3)


def test_read_point_rejects_wrong_applied_phase(tmp_path):
    with pytest.raises(measure.MeasureError, match="lags I by"):
        technique.read_point(write_point(tmp_path / "p.dat", 90.0, applied=100.0), 90.0)


def test_read_point_rejects_short_run(tmp_path):
    with pytest.raises(measure.MeasureError, match="ends at"):
        technique.read_point(write_point(tmp_path / "p.dat", 90.0, stop=3e-9), 90.0)


def worker_folder(tmp_path, log):
    folder = tmp_path / "worker0"
    folder.mkdir()
    (folder / "worker.log").write_text(log)
    return folder


def test_collect_fails_on_missing_point(tmp_path):
    folder = worker_folder(tmp_path, "No. of Data Rows : 4009\n")
    write_point(folder / "point_000.dat", 0.0)
    with pytest.raises(technique.BenchError, match="point_015.dat: missing"):
        technique.collect([folder], [[0.0, 15.0]])


def test_collect_fails_on_garbled_point(tmp_path):
    folder = worker_folder(tmp_path, "")
    (folder / "point_000.dat").write_text("time v(out_i_p)\n0 1\n1e-12 nan\n")
    with pytest.raises(measure.MeasureError):
        technique.collect([folder], [[0.0]])


def test_collect_fails_on_log_error(tmp_path):
    folder = worker_folder(tmp_path, "Error: unknown subckt\n")
    write_point(folder / "point_000.dat", 0.0)
    with pytest.raises(technique.BenchError, match="unknown subckt"):
        technique.collect([folder], [[0.0]])


def test_collect_fails_short_of_24(tmp_path):
    folder = worker_folder(tmp_path, "")
    write_point(folder / "point_000.dat", 0.0)
    with pytest.raises(technique.BenchError, match="1 points"):
        technique.collect([folder], [[0.0]])


def test_table_reads_back_through_measure(tmp_path):
    phases = technique.phases_deg()
    h3, h1 = expected_curves(phases)
    technique.write_table(tmp_path / "t.dat", list(zip(phases, h3, h1)))
    assert measure.main(["technique", str(tmp_path / "t.dat")]) == 0
    table = measure.read_table(tmp_path / "t.dat", ("phase_deg", "h3", "h1"))
    assert np.allclose(table["h3"], h3, rtol=1e-8)


# -----------------------------------------------------------------------------
# Whole bench, fake ngspice
# -----------------------------------------------------------------------------

def test_main_prints_two_figures(bench, capsys):
    assert technique.main() == 0
    out = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in out] == ["h3_peak_offset_deg", "h1_min_offset_deg"]
    printed = {name: float(value) for name, value in (line.split(" = ") for line in out)}
    expected = measure.technique_figures(technique.phases_deg(), *expected_curves(technique.phases_deg()))
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, abs=1e-3)
    assert sorted(path.name for path in bench.iterdir()) == [technique.TABLE, "worker0", "worker1", "worker2", "worker3"]
    assert len(list((bench / "worker2").glob("point_*.dat"))) == 6
    assert (bench / "worker1" / "worker.sp").read_text().count("alterparam") == 6


@pytest.mark.parametrize("mode, says", [("skip", "missing"), ("error", "unknown subckt"),
                                        ("exit", "exited with 1"), ("lag", "lags I by")])
def test_main_fails_without_figures(bench, capsys, monkeypatch, mode, says):
    monkeypatch.setenv("FAKE_MODE", mode)
    assert technique.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert says in captured.err
    assert not (bench / technique.TABLE).exists()


def test_main_fails_without_signoff(bench, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert technique.main() == 1
    assert capsys.readouterr().out == ""


# A fake ngspice that notes its start and end in a shared log, for the pool.
POOL_NGSPICE = textwrap.dedent("""\
    import os, sys, time
    log = os.environ["POOL_LOG"]
    with open(log, "a") as f:
        f.write(f"start {os.getcwd()}\\n")
    time.sleep(0.3)
    with open(log, "a") as f:
        f.write(f"end {os.getcwd()}\\n")
    sys.exit(1 if os.path.basename(os.getcwd()) == os.environ.get("POOL_FAIL", "") else 0)
    """)


def most_at_once(log):
    running, most = 0, 0
    for line in log.read_text().splitlines():
        running += 1 if line.startswith("start") else -1
        most = max(most, running)
    return most


@pytest.fixture
def pool(tmp_path, monkeypatch):
    fake = tmp_path / "pool_ngspice.py"
    fake.write_text(POOL_NGSPICE)
    monkeypatch.setattr(workers, "NGSPICE", [sys.executable, str(fake)])
    log = tmp_path / "pool.log"
    monkeypatch.setenv("POOL_LOG", str(log))
    monkeypatch.delenv("BENCH_CORES", raising=False)
    return tmp_path, log


@pytest.mark.parametrize("cores, expected", [(None, 1), ("2", 2), ("3", 3)])
def test_pool_runs_no_more_than_its_cores(pool, monkeypatch, cores, expected):
    tmp_path, log = pool
    if cores is not None:
        monkeypatch.setenv("BENCH_CORES", cores)
    monkeypatch.setattr(workers.os, "sched_getaffinity", lambda pid: set(range(8)))
    workers.run([(tmp_path / f"w{k}", "* deck\n") for k in range(6)])
    assert most_at_once(log) == expected
    assert log.read_text().count("end") == 6


def test_pool_never_exceeds_the_machine(pool, monkeypatch):
    tmp_path, log = pool
    monkeypatch.setenv("BENCH_CORES", "6")
    monkeypatch.setattr(workers.os, "sched_getaffinity", lambda pid: {0, 1})
    assert workers.cores() == 2
    workers.run([(tmp_path / f"w{k}", "* deck\n") for k in range(4)])
    assert most_at_once(log) == 2


@pytest.mark.parametrize("value", ["two", "0", "-1", "1.5"])
def test_pool_refuses_a_garbled_core_count(monkeypatch, value):
    monkeypatch.setenv("BENCH_CORES", value)
    with pytest.raises(workers.BenchError, match="BENCH_CORES"):
        workers.cores()


def test_pool_fails_on_a_failed_run_and_stops_the_rest(pool, monkeypatch):
    tmp_path, log = pool
    monkeypatch.setenv("BENCH_CORES", "2")
    monkeypatch.setenv("POOL_FAIL", "w1")
    with pytest.raises(workers.BenchError, match="exited with 1"):
        workers.run([(tmp_path / f"w{k}", "* deck\n") for k in range(5)])
    # w4 never starts: the pool stops at the failure
    assert "w4" not in log.read_text()
