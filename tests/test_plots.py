# =============================================================================
# test_plots.py  readers and reductions of the datasheet curves
# =============================================================================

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
import plots     # noqa: E402
import response  # noqa: E402

F0    = 8e9
START = 2e-9
STOP  = 4e-9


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
# Mismatch samples
# -----------------------------------------------------------------------------

EXTRACTED = "* tripler_core, extracted by Magic\n.subckt tripler_core a b\n.ends\n"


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
    assert figures == pytest.approx({"mean": 0.5, "sigma": sigma, "low": 0.5 - 3 * sigma, "high": 0.5 + 3 * sigma})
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
    with pytest.raises(plots.PlotError, match="not 1 to 2"):
        plots.sample_folders(base)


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
