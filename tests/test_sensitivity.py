# =============================================================================
# test_sensitivity.py  spread terms and run copies of the sensitivity sweep
# =============================================================================

import math
import sys
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))
sys.path.insert(0, str(ROOT / "benches"))
import sensitivity  # noqa: E402
import workers      # noqa: E402


# -----------------------------------------------------------------------------
# Arithmetic
# -----------------------------------------------------------------------------

# Known answers from the fourth attempt's table of the kept design.
@pytest.mark.parametrize("change, devices, kind, area, term", [
    (1.893, 10, "npn",  None,         2.540),
    (1.016, 4,  "npn",  None,         2.155),
    (3.388, 4,  "cmim", 6.12 * 6.12,  1.174),
])
def test_three_sigma_term_known_answers(change, devices, kind, area, term):
    assert sensitivity.three_sigma_term(change, devices, kind, area) == pytest.approx(term, abs=1e-3)


def test_three_sigma_term_ignores_sign():
    assert sensitivity.three_sigma_term(-0.5, 2, "npn") == pytest.approx(1.5)


def test_three_sigma_term_halves_with_four_times_the_devices():
    assert sensitivity.three_sigma_term(1.0, 8, "npn") == pytest.approx(sensitivity.three_sigma_term(1.0, 2, "npn") / 2)


@pytest.mark.parametrize("change, devices, kind, area", [
    (1.0, 0, "npn", None),
    (1.0, 2, "cmim", None),
    (1.0, 2, "cmim", 0.0),
    (1.0, 2, "load", None),
    (math.nan, 2, "npn", None),
])
def test_three_sigma_term_refuses(change, devices, kind, area):
    with pytest.raises(ValueError):
        sensitivity.three_sigma_term(change, devices, kind, area)


def test_root_sum_square():
    assert sensitivity.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        sensitivity.root_sum_square([])


def test_scale_cmim_adds_one_percent_of_area():
    fields = ["x7", "a", "b", "cap_cmim", "l=6.12u", "w=6.12u"]
    width, length = sensitivity.cmim_geometry(sensitivity.scale_cmim(fields, 1.01))
    assert width * length == pytest.approx(1.01 * 6.12e-6 * 6.12e-6, rel=1e-6)
    assert sensitivity.scale_cmim(fields, 1.01)[:4] == fields[:4]


@pytest.mark.parametrize("text", ["6.12x", "abc", ""])
def test_si_value_refuses_garbage(text):
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.si_value(text)


def test_cmim_without_length_fails():
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.cmim_geometry(["x1", "a", "b", "cap_cmim", "w=2u"])


def two_groups(first, second):
    groups = (sensitivity.Group("a", "group a", "npn", "core", None),
              sensitivity.Group("b", "group b", "npn", "core", None))
    figures = {"base": {"quad_error_deg": 0.1}, "a": {"quad_error_deg": 0.1 + first},
               "b": {"quad_error_deg": 0.1 + second}}
    changes = {"a": (2, None), "b": (2, None)}
    return sensitivity.table_rows(figures, changes, groups)


@pytest.mark.parametrize("first, second", [(1.0, -2.0), (-2.0, 1.0)])
def test_table_puts_the_largest_term_first(first, second):
    rows, total = two_groups(first, second)
    assert [row[3] for row in rows] == pytest.approx([6.0, 3.0])
    assert rows[0][2] == pytest.approx(-2.0)
    assert total == pytest.approx(math.hypot(6.0, 3.0))


# -----------------------------------------------------------------------------
# Copies of a run, with a stand-in kit and ngspice
# -----------------------------------------------------------------------------

KIT_LIB = textwrap.dedent("""\
    .LIB hbt_typ
    .param vbic_cje = 1.0
    .include models.lib
    .ENDL hbt_typ
    """)

KIT_MODELS = textwrap.dedent("""\
    .subckt npn13G2 c b e bn
    .param Nx=1 dtemp=0

    Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1
    .model npn13G2_NX_vbic npn
    + cjc = 1f
    Rt t 0 R = 1e9
    .ends npn13G2
    """)

CELLS = textwrap.dedent("""\
    .subckt tripler_core vdd gnd tank_i_p tank_i_n collector_i_p collector_i_n
    X1 collector_i_p xcell_i_base_p xcell_i_x gnd npn13g2 nx=1
    X2 collector_i_p xcell_i_base_p xcell_i_x gnd npn13g2 nx=1
    X3 collector_i_n xcell_i_base_n xcell_i_x gnd npn13g2 nx=1
    X4 collector_i_n xcell_i_base_n xcell_i_x gnd npn13g2 nx=1
    X5 xcell_i_x drive_q_p emitter gnd npn13g2 nx=1
    X6 tank_i_p xcell_i_middle_a cap_cmim l=6.12u w=6.12u
    X7 xcell_i_middle_a tank_i_n cap_cmim l=6.12u w=6.12u
    .ends tripler_core
    .subckt output_buffer vdd gnd in_p in_n out_p out_n vsink on
    xstop_p in_p base_p gnd rsil w=1u l=8u
    xfollow_p vdd base_p out_p gnd npn13G2 nx=1
    xfollow_n vdd base_n out_n gnd npn13G2 nx=1
    xsink_p1 out_p vsink esink_p1 gnd npn13G2 nx=1
    .ends output_buffer
    """)

DECK = textwrap.dedent("""\
    * run at tt, 2.5 V, 27 C
    .lib {lib} hbt_typ
    .include cells.spice
    .subckt quad_tripler vdd gnd out_i_p out_i_n out_q_p out_q_n
    xbuffer_i vdd gnd tank_i_p tank_i_n out_i_p out_i_n vsink_buffer on output_buffer
    xbuffer_q vdd gnd tank_q_p tank_q_n out_q_p out_q_n vsink_buffer on output_buffer
    xtrap_cip out_i_p trap_i_p cap_cmim w=16.6u l=16.6u
    .ends quad_tripler
    .subckt mixer_quad_load lo_p lo_n vquad gnd
    xquad1 if_p lo_p tail_a gnd npn13G2 Nx=1
    xquad2 if_n lo_n tail_a gnd npn13G2 Nx=1
    .ends mixer_quad_load
    xload_i out_i_p out_i_n vquad 0 mixer_quad_load
    xload_q out_q_p out_q_n vquad 0 mixer_quad_load
    .control
    wrdata chain.dat v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) i(vdd)
    .endc
    .end
    """)

# Stands in for ngspice: the Q output lags by 0.5 deg for each instance of the
# scaled npn13G2, 0.25 deg for each rescaled cap_cmim and 2 deg for the tank
# loads. FAKE_MODE: ok, exit (code 1), garble (a table without numbers).
FAKE_NGSPICE = textwrap.dedent("""\
    import os, re, sys
    import numpy as np
    mode = os.environ.get("FAKE_MODE", "ok")
    if mode == "exit":
        sys.exit(1)
    text = open(sys.argv[-1]).read() + open("cells.spice").read()
    cards = [line.split() for line in text.lower().splitlines() if line.startswith(("x", "X"))]
    scaled = sum(1 for card in cards if "npn13g2_sensitivity" in card)
    plates = sum(1 for card in cards if "cap_cmim" in card and re.search(r"w=\\d+\\.\\d{6}u", " ".join(card)))
    shift = np.radians(0.5 * scaled + 0.25 * plates + (2.0 if "csensitivity_0" in text else 0.0))
    if mode == "garble":
        open("chain.dat", "w").write("time v(out_i_p)\\nnot numbers\\n")
        sys.exit(0)
    t = np.arange(0, 4.1e-9, 1 / (8e9 * 512))
    w = 2 * np.pi * 8e9
    def pin(sign, phase):
        return 1.5 + sign * (0.2 * np.sin(3 * w * t + phase) + 0.002 * np.sin(w * t) + 0.001 * np.sin(2 * w * t))
    columns = [t, pin(1, 0), pin(-1, 0), pin(1, np.pi / 2 + shift), pin(-1, np.pi / 2 + shift), -0.024 + 0 * t]
    with open("chain.dat", "w") as handle:
        handle.write("time v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) i(vdd)\\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\\n")
    """)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "cornerHBT.lib").write_text(KIT_LIB)
    (kit / "models.lib").write_text(KIT_MODELS)
    out = tmp_path / "run"
    folder = out / "spec" / "chain" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(DECK.format(lib=kit / "cornerHBT.lib"))
    (folder / "cells.spice").write_text(CELLS)
    (out / "spice").mkdir()
    (out / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    fake = tmp_path / "fake_ngspice.py"
    fake.write_text(FAKE_NGSPICE)
    monkeypatch.setattr(workers, "NGSPICE", [sys.executable, str(fake)])
    monkeypatch.setenv("FAKE_MODE", "ok")
    return out


def group(name):
    return next(group for group in sensitivity.GROUPS if group.name == name)


def test_scaled_npn_takes_the_area():
    lines = sensitivity.scaled_npn(KIT_MODELS.splitlines(), 1.1)
    assert lines[0].split()[1] == sensitivity.SCALED_NPN
    assert lines[-1] == f".ends {sensitivity.SCALED_NPN}"
    assert [line for line in lines if line.startswith("Q")][0].endswith("area=1.1")


def test_scaled_npn_scales_a_drawn_area():
    kit = KIT_MODELS.replace("m=1\n", "m=1 area=qarea\n").splitlines()
    transistor = [line for line in sensitivity.scaled_npn(kit, 1.1) if line.startswith("Q")][0]
    assert "area='1.1*(qarea)'" in transistor


def test_upper_group_changes_only_the_collector_units(run_folder):
    run = sensitivity.find_run(run_folder)
    deck, cells, devices, area = sensitivity.changed_copy(run, group("upper"))
    changed = [line.split()[0] for line in cells if line.split()[-2:-1] == [sensitivity.SCALED_NPN]]
    assert devices == 4 and area is None
    assert changed == ["X1", "X2", "X3", "X4"]
    assert any(line.startswith(f".subckt {sensitivity.SCALED_NPN}") for line in cells)


def test_buffer_group_changes_the_i_instance_alone(run_folder):
    run = sensitivity.find_run(run_folder)
    deck, cells, devices, _ = sensitivity.changed_copy(run, group("buffer_follower"))
    assert devices == 2
    assert [line.split()[-1] for line in deck if line.startswith("xbuffer_")] == [sensitivity.BUFFER_COPY, "output_buffer"]
    original = cells[sensitivity.subckt_span(cells, "output_buffer")[0]:sensitivity.subckt_span(cells, "output_buffer")[1]]
    assert not any(sensitivity.SCALED_NPN in line for line in original)


def test_tank_capacitor_group_reports_its_plate(run_folder):
    run = sensitivity.find_run(run_folder)
    _, _, devices, area = sensitivity.changed_copy(run, group("tank_cap"))
    assert devices == 2
    assert area == pytest.approx(6.12 * 6.12)


def test_group_without_devices_fails(run_folder):
    run = sensitivity.find_run(run_folder)
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.changed_copy(run, group("follower"))


def test_main_prints_the_table(run_folder, tmp_path, capsys):
    table = tmp_path / "table.txt"
    code = sensitivity.main([str(run_folder), "--work", str(tmp_path / "work"), "--jobs", "2",
                             "--table", str(table), "--groups", "upper", "tank_cap", "tank_load"])
    captured = capsys.readouterr()
    out = captured.out
    assert code == 0, captured.err
    lines = {line[:30].strip(): line[30:].split() for line in out.splitlines() if line[:30].strip()}
    assert lines["upper pair"] == ["4", "+2.000", "4.243"]
    assert lines["tank cap_cmim"][:2] == ["2", "+0.500"]
    assert float(lines["tank cap_cmim"][2]) == pytest.approx(3 * 0.5 / 6.12, abs=1e-3)
    assert lines["1 fF on each tank end"] == ["2", "+2.000"]
    assert float(lines["root sum square"][0]) == pytest.approx(math.hypot(4.243, 0.245), abs=2e-3)
    assert table.read_text().strip() == out.strip()


@pytest.mark.parametrize("mode", ["exit", "garble"])
def test_main_fails_on_a_broken_run(run_folder, tmp_path, capsys, monkeypatch, mode):
    monkeypatch.setenv("FAKE_MODE", mode)
    code = sensitivity.main([str(run_folder), "--work", str(tmp_path / "work"), "--groups", "upper"])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert "error" in captured.err


def test_main_fails_without_a_run(tmp_path, capsys):
    assert sensitivity.main([str(tmp_path / "nothing"), "--work", str(tmp_path / "work")]) == 1
    assert "found 0" in capsys.readouterr().err


@pytest.mark.parametrize("cut", [".include cells.spice\n", "xbuffer_i vdd gnd tank_i_p tank_i_n out_i_p out_i_n vsink_buffer on output_buffer\n"])
def test_garbled_deck_fails(run_folder, tmp_path, capsys, cut):
    deck = run_folder / "spec" / "chain" / "tt" / "run.sp"
    deck.write_text(deck.read_text().replace(cut, ""))
    groups = ["upper"] if cut.startswith(".include") else ["buffer_follower"]
    assert sensitivity.main([str(run_folder), "--work", str(tmp_path / "work"), "--groups", *groups]) == 1
    assert "error" in capsys.readouterr().err
