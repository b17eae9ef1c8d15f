# =============================================================================
# test_plots.py  readers and reductions of the datasheet curves
# =============================================================================

import argparse
import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from support import CASES, ROOT
import measure  # noqa: E402

sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "sweeps"))
import plots                # noqa: E402
import response             # noqa: E402
import load as load_sweep   # noqa: E402
import coil as coil_sweep   # noqa: E402

F0    = 8e9
START = 2e-9
STOP  = 4e-9

EXTRACTED = "* tripler_core, extracted by Magic\n.subckt tripler_core a b\n.ends\n"


def tone_table(t, tones):
    """Output pins at 1.2 V plus (k, differential peak, phase) tones on each channel."""
    table = {"time": t}
    for (positive, negative), channel in zip(measure.CHANNELS, tones):
        wave = sum(a / 2 * np.cos(2 * np.pi * k * F0 * t + np.radians(p)) for k, a, p in channel)
        table[positive] = 1.2 + wave
        table[negative] = 1.2 - wave
    return table


def write_table(path, table):
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), fmt="% .10e",
               header=" " + "  ".join(names), comments="")
    return path


def run_plots(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


# -----------------------------------------------------------------------------
# Spectrum and response
# -----------------------------------------------------------------------------

def test_spectrum_known_tones():
    t = np.linspace(0, STOP, 8001)
    table = tone_table(t, [[(1, 0.02, 10), (3, 0.6, 0)], [(3, 0.5, 90), (5, 0.01, 0)]])
    amplitudes = plots.spectrum(table)
    assert amplitudes["I"] == pytest.approx([0.02, 0, 0.6, 0, 0], abs=1e-3)
    assert amplitudes["Q"] == pytest.approx([0, 0, 0.5, 0, 0.01], abs=1e-3)
    assert plots.dbv(amplitudes["I"])[2] == pytest.approx(20 * math.log10(0.6), abs=0.01)


def test_whole_window_ends_at_stop():
    for f0 in np.arange(7.6e9, 8.45e9, 0.1e9):
        start, periods = response.whole_window(f0, START, STOP)
        assert START <= start < START + 1 / f0
        assert (STOP - start) * f0 == pytest.approx(periods, abs=1e-9)
    assert response.whole_window(8e9, START, STOP) == (pytest.approx(START), 16)
    assert response.whole_window(7.6e9, START, STOP)[1] == 15
    with pytest.raises(measure.MeasureError):
        response.whole_window(0.4e9, START, STOP)


def test_response_rows_and_table(tmp_path):
    t = np.linspace(0, STOP, 8001)
    runs = []
    for f0, amplitude in ((8.2e9, 0.5), (7.6e9, 0.7), (8.4e9, 0.4), (8e9, 0.6)):
        table = {"time": t}
        for index, pin in enumerate(measure.PINS):
            table[pin] = 1.2 + (amplitude - 0.01 * index) * np.cos(2 * np.pi * 3 * f0 * t)
        runs.append((f0, write_table(tmp_path / f"run_{f0:.0f}.dat", table)))
    rows = response.response_rows(runs, START, STOP)
    assert [row[0] for row in rows] == [7.6e9, 8e9, 8.2e9, 8.4e9]
    assert [row[2] for row in rows] == [15, 16, 16, 16]
    assert [row[3] for row in rows] == pytest.approx([670, 570, 470, 370], abs=0.5)

    path = tmp_path / plots.RESPONSE_TABLE
    response.write_table(path, rows)
    frequency, h3 = plots.response(measure.read_table(path))
    assert frequency.tolist() == pytest.approx([7.6, 8.0, 8.2, 8.4])
    assert h3 == pytest.approx([670, 570, 470, 370], abs=0.5)


def test_response_too_few_rows(tmp_path):
    path = tmp_path / plots.RESPONSE_TABLE
    path.write_text("f_in_hz start_s periods h3_min_mv\n8e9 2e-9 16 300\n")
    with pytest.raises(measure.MeasureError, match="data rows"):
        measure.read_table(path)


# -----------------------------------------------------------------------------
# LO-line load
# -----------------------------------------------------------------------------

# At load c the I channel's HRR1 is 18 + 0.2 c dB and the Q channel's HRR2 a
# fixed 25 dB, so the lesser changes channel between 30 and 40 fF.
LOADS_FF = (30.0, 10.0, 40.0, 20.0)


def load_tones(c_line_ff):
    h3 = 0.7 - 0.01 * c_line_ff
    h1 = h3 / 10 ** ((18 + 0.2 * c_line_ff) / 20)
    h2 = h3 / 10 ** (25 / 20)
    return [[(1, h1, 0), (3, h3, 0)], [(2, h2, 0), (3, h3, 90 + c_line_ff / 10)]]


def load_runs(folder):
    t = np.linspace(0, STOP, 8001)
    return [(c_line_ff, write_table(folder / f"load_{c_line_ff:g}f.dat", tone_table(t, load_tones(c_line_ff))))
            for c_line_ff in LOADS_FF]


def test_load_rows_known_answer(tmp_path):
    rows = load_sweep.load_rows(load_runs(tmp_path), F0, START, STOP)
    capacitance, h3, hrr, error = (list(values) for values in zip(*rows))
    assert capacitance == [10.0, 20.0, 30.0, 40.0]
    assert h3 == pytest.approx([300, 250, 200, 150], abs=0.5)
    assert hrr == pytest.approx([20, 22, 24, 25], abs=0.05)
    assert error == pytest.approx([1, 2, 3, 4], abs=0.01)

    path = tmp_path / plots.LOAD_TABLE
    load_sweep.write_table(path, rows)
    curves = plots.load_curves(measure.read_table(path))
    assert curves["c_line_ff"].tolist() == [10.0, 20.0, 30.0, 40.0]
    assert curves["h3_min_mv"] == pytest.approx([300, 250, 200, 150], abs=0.5)
    assert curves["hrr_min_db"] == pytest.approx([20, 22, 24, 25], abs=0.05)


def test_load_figures_printed(tmp_path, capsys):
    runs = [f"{c_line_ff:g}={path}" for c_line_ff, path in load_runs(tmp_path)]
    table = tmp_path / plots.LOAD_TABLE
    assert load_sweep.main(["--f0", "8e9", "--start", "2e-9", "--stop", "4e-9", "--table", str(table), *runs]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert len(printed) == 12
    assert float(printed["h3_min_mv_40f"]) == pytest.approx(150, abs=0.5)
    assert float(printed["hrr_min_db_10f"]) == pytest.approx(20, abs=0.05)
    assert float(printed["quad_error_deg_30f"]) == pytest.approx(3, abs=0.01)


def test_load_rows_missing_and_garbled(tmp_path):
    runs = load_runs(tmp_path)
    garbled = runs[1][1]
    garbled.write_text(garbled.read_text().replace("e-", "x-", 1))
    with pytest.raises(measure.MeasureError, match="non-numeric"):
        load_sweep.load_rows(runs, F0, START, STOP)
    garbled.unlink()
    with pytest.raises(measure.MeasureError, match="cannot read"):
        load_sweep.load_rows(runs, F0, START, STOP)
    with pytest.raises(measure.MeasureError, match="distinct"):
        load_sweep.load_rows([runs[0], runs[0]], F0, START, STOP)

    table = tmp_path / plots.LOAD_TABLE
    arguments = ["--f0", "8e9", "--start", "2e-9", "--stop", "4e-9", "--table", str(table)]
    assert load_sweep.main(arguments + [f"{c:g}={path}" for c, path in runs]) == 1
    assert not table.exists()


def test_load_file_argument():
    assert load_sweep.load_file("25=run/load_25f.dat") == (25.0, "run/load_25f.dat")
    for text in ("x=a.dat", "0=a.dat", "-5=a.dat", "nan=a.dat", "25=", "25"):
        with pytest.raises(argparse.ArgumentTypeError, match="C=FILE"):
            load_sweep.load_file(text)


def test_femtofarads_and_specified_loads(tmp_path):
    assert plots.femtofarads("10f") == 10.0
    assert plots.femtofarads("3e-14") == pytest.approx(30.0)
    for value in ("10p", "-5f", "f"):
        with pytest.raises(plots.PlotError):
            plots.femtofarads(value)

    path = tmp_path / "range.toml"
    path.write_text('[[spec]]\nname = "a"\nat = {c_line = ["30f", "10f"]}\n'
                    '[[spec]]\nname = "b"\nat = {vdd = 2.7, c_line = "15f"}\n[[spec]]\nname = "c"\n')
    assert plots.specified_loads(path) == (10.0, 30.0)
    path.write_text('[[spec]]\nname = "a"\nat = {vdd = 2.7}\n')
    with pytest.raises(plots.PlotError, match="no row sets c_line"):
        plots.specified_loads(path)


def load_folder(base, corner, table=None):
    folder = base / corner
    folder.mkdir(parents=True)
    rows = [(c, 320 - 2 * c, 24 - 0.1 * c, 0.03) for c in (10, 15, 20, 25, 30, 35, 40)]
    if table is None:
        load_sweep.write_table(folder / plots.LOAD_TABLE, rows)
    else:
        (folder / plots.LOAD_TABLE).write_text(table)
    (folder / "cells.spice").write_text(EXTRACTED)
    return folder


def test_load_plot(tmp_path):
    out = tmp_path / "load_range.png"
    folders = [load_folder(tmp_path / "runs", corner) for corner in ("slow_hot", "fasthbt_slowrc_hot_low")]
    result = run_plots("load", *folders, "--out", out)
    assert result.returncode == 0, result.stderr
    assert 0 < out.stat().st_size < plots.MAX_BYTES


def test_load_plot_missing_garbled_and_unknown_corner(tmp_path):
    out = tmp_path / "load_range.png"
    result = run_plots("load", tmp_path / "slow_hot", "--out", out)
    assert result.returncode != 0
    assert "no such run folder" in result.stderr

    text = "c_line_ff h3_min_mv hrr_min_db quad_error_deg\n" + "".join(
        f"{c} {300 - c} 22 0.1\n" for c in (10, 20, 30)) + "40 nan 22 0.1\n"
    result = run_plots("load", load_folder(tmp_path, "slow_hot", text), "--out", out)
    assert result.returncode != 0
    assert "NaN" in result.stderr

    result = run_plots("load", load_folder(tmp_path, "ss_hot"), "--out", out)
    assert result.returncode != 0
    assert "is not a corner" in result.stderr
    assert not out.exists()


def test_curves_by_corner_refuses_a_corner_twice(tmp_path):
    folder = load_folder(tmp_path / "runs", "slow_hot")
    curves = plots.curves_by_corner([folder], plots.configured_corner, lambda path: path.name)
    assert curves == {"slow_hot": "slow_hot"}
    with pytest.raises(plots.PlotError, match="given twice"):
        plots.curves_by_corner([folder, folder], plots.configured_corner, lambda path: path.name)


# -----------------------------------------------------------------------------
# Coil capacitance
# -----------------------------------------------------------------------------

# The tank coil costs 1 mV of output a percent of its estimate and the trap
# coil 0.5 mV. The I channel's HRR1 falls from 30 dB by 0.05 dB a percent, so
# it becomes the lesser past the Q channel's fixed 25 dB HRR2 at 100%.
def coil_tones(name, percent):
    h3 = 0.7 - (0.002 if name == "tank" else 0.001) * percent
    hrr1 = 30 - 0.05 * percent
    h1 = h3 / 10 ** (hrr1 / 20)
    h2 = h3 / 10 ** (25 / 20)
    return [[(1, h1, 0), (3, h3, 0)], [(2, h2, 0), (3, h3, 90 + percent / 100)]]


def coil_runs(folder, percents=(100, 0, 200)):
    t = np.linspace(0, STOP, 8001)
    return [(name, percent, write_table(folder / f"coil_{name}_{percent:g}.dat", tone_table(t, coil_tones(name, percent))))
            for name in ("trap", "tank") for percent in percents]


def test_coil_rows_known_answer(tmp_path):
    rows = coil_sweep.coil_rows(coil_runs(tmp_path), F0, START, STOP)
    index, percent, h3, hrr, error = (list(values) for values in zip(*rows))
    assert index == [0, 0, 0, 1, 1, 1]
    assert percent == [0, 100, 200, 0, 100, 200]
    assert h3 == pytest.approx([350, 250, 150, 350, 300, 250], abs=0.5)
    assert hrr == pytest.approx([25, 25, 20, 25, 25, 20], abs=0.05)
    assert error == pytest.approx([0, 1, 2, 0, 1, 2], abs=0.01)


def test_coil_figures_printed(tmp_path, capsys):
    runs = [f"{name}:{percent:g}={path}" for name, percent, path in coil_runs(tmp_path)]
    table = tmp_path / coil_sweep.TABLE
    assert coil_sweep.main(["--f0", "8e9", "--start", "2e-9", "--stop", "4e-9", "--table", str(table), *runs]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert len(printed) == 18
    assert float(printed["h3_min_mv_tank_200pct"]) == pytest.approx(150, abs=0.5)
    assert float(printed["h3_min_mv_trap_200pct"]) == pytest.approx(250, abs=0.5)
    assert float(printed["hrr_min_db_tank_200pct"]) == pytest.approx(20, abs=0.05)
    assert measure.read_table(table)["scale_pct"].tolist() == [0, 100, 200, 0, 100, 200]


def test_coil_rows_missing_and_garbled(tmp_path):
    runs = coil_runs(tmp_path)
    garbled = runs[1][2]
    garbled.write_text(garbled.read_text().replace("e-", "x-", 1))
    with pytest.raises(measure.MeasureError, match="non-numeric"):
        coil_sweep.coil_rows(runs, F0, START, STOP)
    garbled.unlink()
    with pytest.raises(measure.MeasureError, match="cannot read"):
        coil_sweep.coil_rows(runs, F0, START, STOP)
    with pytest.raises(measure.MeasureError, match="tank coil"):
        coil_sweep.coil_rows(runs[:3] + [runs[3], runs[3]], F0, START, STOP)
    with pytest.raises(measure.MeasureError, match="trap coil"):
        coil_sweep.coil_rows(runs[3:], F0, START, STOP)

    table = tmp_path / coil_sweep.TABLE
    arguments = ["--f0", "8e9", "--start", "2e-9", "--stop", "4e-9", "--table", str(table)]
    assert coil_sweep.main(arguments + [f"{name}:{percent:g}={path}" for name, percent, path in runs]) == 1
    assert not table.exists()


def test_coil_file_argument():
    assert coil_sweep.coil_file("tank:0=run/coil_tank_0.dat") == ("tank", 0.0, "run/coil_tank_0.dat")
    assert coil_sweep.coil_file("trap:150=a.dat") == ("trap", 150.0, "a.dat")
    for text in ("coil:50=a.dat", "tank=a.dat", "tank:-5=a.dat", "tank:x=a.dat", "tank:nan=a.dat", "tank:50=", "50=a.dat"):
        with pytest.raises(argparse.ArgumentTypeError, match="COIL:PERCENT=FILE"):
            coil_sweep.coil_file(text)


# -----------------------------------------------------------------------------
# Mismatch samples
# -----------------------------------------------------------------------------

def sample_runs(base, errors):
    """A signoff sim folder whose samples give the listed quadrature errors."""
    t = np.linspace(0, STOP, 8001)
    runs = base / "spec" / "chain"
    for index, error in enumerate([0.0, *errors]):
        folder = runs / ("tt" if index == 0 else f"tt_sample_{index}")
        folder.mkdir(parents=True)
        write_table(folder / plots.CHAIN_TABLE, tone_table(t, [[(3, 0.6, 0)], [(3, 0.6, 90 + error)]]))
        (folder / "cells.spice").write_text(EXTRACTED)
    return base


def test_statistics_known_answer():
    figures = plots.statistics([-2.0, 0.0, 1.0, 3.0])
    sigma = math.sqrt(13 / 3)
    assert figures == pytest.approx({"mean": 0.5, "sigma": sigma, "low": 0.5 - 3 * sigma, "high": 0.5 + 3 * sigma,
                                     "worst": 0.5 + 3 * sigma, "worst_error": sigma * math.sqrt(1 / 4 + 9 / 6)})
    # the worst bound is the larger magnitude, whichever side it lies on
    assert plots.statistics([2.0, 0.0, -1.0, -3.0])["worst"] == pytest.approx(0.5 + 3 * sigma)
    with pytest.raises(plots.PlotError):
        plots.statistics([1.0])


def test_mismatch_samples(tmp_path):
    values = [-2.0, 0.0, 1.0, 3.0]
    folders = plots.sample_folders(sample_runs(tmp_path, values))
    assert [folder.name for folder in folders] == [f"tt_sample_{index}" for index in range(1, 5)]
    assert plots.one_source(folders) == "extracted core"
    assert plots.mismatch_errors(folders) == pytest.approx(values, abs=2e-3)


def test_mismatch_missing_and_garbled(tmp_path):
    base = sample_runs(tmp_path, [1.0, 2.0, 3.0])
    table = base / "spec" / "chain" / "tt_sample_2" / plots.CHAIN_TABLE
    table.write_text(table.read_text().replace("e-", "x-", 1))
    with pytest.raises(measure.MeasureError, match="non-numeric"):
        plots.mismatch_errors(plots.sample_folders(base))
    table.unlink()
    with pytest.raises(plots.PlotError, match="no chain.dat"):
        plots.mismatch_errors(plots.sample_folders(base))
    shutil.rmtree(table.parent)
    with pytest.raises(plots.PlotError, match="not consecutive from 1"):
        plots.sample_folders(base)


def test_mismatch_samples_of_a_seed(tmp_path):
    base = sample_runs(tmp_path, [1.0, 2.0])
    runs = base / "spec" / "chain"
    for index in (1, 2):
        (runs / f"tt_sample_{index}").rename(runs / f"tt_sample_{20000 + index}")
    folders = plots.sample_folders(base)
    assert [folder.name for folder in folders] == ["tt_sample_20001", "tt_sample_20002"]


# -----------------------------------------------------------------------------
# Model sweeps
# -----------------------------------------------------------------------------

def test_model_sweep_example():
    table = plots.read_sweep(CASES / "sweep_phase_example.txt", plots.PHASE_COLUMNS)
    assert table["input_error_deg"].tolist() == list(range(-10, 11))
    assert table["output_error_deg"][15] == pytest.approx(4.0)
    table = plots.read_sweep(CASES / "sweep_amplitude_example.txt", plots.AMPLITUDE_COLUMNS)
    assert table["input_imbalance_db"][0] == pytest.approx(-1.0)
    assert plots.sweep_corner(CASES / "sweep_amplitude_example.txt", "amplitude") == "example"


def test_model_sweep_garbled_keeps_line_number(tmp_path):
    path = tmp_path / "sweep_phase_tt.txt"
    lines = (CASES / "sweep_phase_example.txt").read_text().splitlines()
    lines[6] = lines[6].replace("0.8", "O.8", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError, match=rf"{path}:7: non-numeric"):
        plots.read_sweep(path, plots.PHASE_COLUMNS)


def test_model_sweep_folder_without_tables(tmp_path):
    with pytest.raises(plots.PlotError, match="no sweep_phase_CORNER.txt"):
        plots.sweep_tables(tmp_path, "phase")
    with pytest.raises(plots.PlotError, match="no such folder"):
        plots.sweep_tables(tmp_path / "absent", "phase")


def test_spec_limit(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "a"\nmin = -4\nmax = 4\n[[spec]]\nname = "b"\nmin = 150\n')
    assert plots.spec_limit("a", "max", path) == 4.0
    assert plots.spec_limit("b", "min", path) == 150.0
    with pytest.raises(plots.PlotError, match="no max on row b"):
        plots.spec_limit("b", "max", path)
    for broken in (tmp_path / "absent.toml", tmp_path / "garbled.toml"):
        if broken.name == "garbled.toml":
            broken.write_text("[[spec]\nname = \"a\"\n")
        with pytest.raises(plots.PlotError, match="cannot read the configuration"):
            plots.spec_limit("a", "max", broken)


def test_model_sweep_missing_column(tmp_path):
    path = tmp_path / "sweep_phase_tt.txt"
    path.write_text((CASES / "sweep_phase_example.txt").read_text().replace("error_ratio", "ratio"))
    with pytest.raises(plots.PlotError, match="error_ratio absent"):
        plots.read_sweep(path, plots.PHASE_COLUMNS)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_missing_run_folder_fails(tmp_path):
    result = run_plots("spectrum", tmp_path / "absent", "--out", tmp_path / "spectrum.png")
    assert result.returncode != 0
    assert "no such run folder" in result.stderr
    assert not (tmp_path / "spectrum.png").exists()


def test_garbled_chain_table_fails(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    shutil.copy(CASES / "chain_nan.tbl", folder / plots.CHAIN_TABLE)
    (folder / "cells.spice").write_text("* tripler_core, extracted by Magic\n.subckt tripler_core a b\n.ends\n")
    result = run_plots("spectrum", folder, "--out", tmp_path / "spectrum.png")
    assert result.returncode != 0
    assert "NaN" in result.stderr
    assert not (tmp_path / "spectrum.png").exists()


def test_model_phase_plot_from_example(tmp_path):
    out = tmp_path / "model_phase_sweep.png"
    shutil.copy(CASES / "sweep_phase_example.txt", tmp_path / "sweep_phase_tt.txt")
    shutil.copy(CASES / "sweep_phase_example.txt", tmp_path / "sweep_phase_slow_hot.txt")
    result = run_plots("model-phase", tmp_path, "--out", out)
    assert result.returncode == 0, result.stderr
    assert 0 < out.stat().st_size < plots.MAX_BYTES


# -----------------------------------------------------------------------------
# Wake
# -----------------------------------------------------------------------------

def wake_folder(base, tau=5e-9):
    """A wake run whose third harmonic rises as 1 - exp(-(t - t_en) / tau) from en."""
    folder = base / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    t = np.arange(0.0, 126e-9, 2e-12)
    envelope = np.clip(1.0 - np.exp(-(t - plots.WAKE_EN) / tau), 0.0, None)
    table = {"time": t}
    for (positive, negative), phase in zip(measure.CHANNELS, (0.0, 270.0)):
        wave = 0.3 * envelope * np.cos(2 * np.pi * 3 * F0 * t + np.radians(phase))
        table[positive] = 1.8 + wave
        table[negative] = 1.8 - wave
    write_table(folder / plots.WAKE_TABLE, table)
    return folder


def test_wake_plot(tmp_path):
    folder = wake_folder(tmp_path)
    result = run_plots("wake", folder, "--out", tmp_path / "wake.png")
    assert result.returncode == 0, result.stderr
    assert 0 < (tmp_path / "wake.png").stat().st_size < plots.MAX_BYTES


def test_wake_plot_missing_and_garbled(tmp_path):
    folder = wake_folder(tmp_path)
    (folder / plots.WAKE_TABLE).write_text("time v(out_i_p)\n0 1\n1e-9 oops\n")
    result = run_plots("wake", folder, "--out", tmp_path / "wake.png")
    assert result.returncode == 1 and not (tmp_path / "wake.png").exists()
    (folder / plots.WAKE_TABLE).unlink()
    result = run_plots("wake", folder, "--out", tmp_path / "wake.png")
    assert result.returncode == 1 and "no wake.dat" in result.stderr
