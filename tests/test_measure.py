# =============================================================================
# test_measure.py  known-answer tests of the bench figures
# =============================================================================

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from support import CASES, assert_failed, figures, run_cli
import measure  # noqa: E402

F0    = 8e9
START = 1e-9
STOP  = 2e-9
PINS  = measure.PINS
SEED  = 2024


# -----------------------------------------------------------------------------
# Synthetic tables
# -----------------------------------------------------------------------------

def jittered_time(first, last, seed=SEED):
    """Transient-like time points, steps drawn from 0.2 to 0.5 ps."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2e-12, 0.5e-12, int((last - first) / 0.2e-12) + 2)
    t = first + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < last - 0.1e-12], last)


def tone(t, frequency, amplitude, phase_deg=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * t + np.radians(phase_deg))


def output_table(t, f0, pins, supply=-10e-3):
    """Table with each pin a 1.2 V bias plus (k, amplitude, phase) tones."""
    table = {"time": t}
    for pin in PINS:
        table[pin] = 1.2 + sum(tone(t, k * f0, a, p) for k, a, p in pins.get(pin, ()))
    table["i(vdd)"] = np.full_like(t, supply)
    return table


def differential_table(t, f0, channels, common=()):
    """Table from per-channel differential tones plus one common-mode set."""
    pins = {}
    for (positive, negative), tones in zip(measure.CHANNELS, channels):
        pins[positive] = [(k, a / 2, p) for k, a, p in tones] + list(common)
        pins[negative] = [(k, -a / 2, p) for k, a, p in tones] + list(common)
    return output_table(t, f0, pins)


def write_table(path, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    np.savetxt(path, data, fmt="% .10e", header=" " + "  ".join(names), comments="")
    return path








@pytest.fixture(scope="module")
def t_chain():
    return jittered_time(0.0, STOP)


# -----------------------------------------------------------------------------
# Table reader
# -----------------------------------------------------------------------------

def test_read_table_parses_wrdata():
    table = measure.read_table(CASES / "wrdata_example.tbl", ("time", "v(b)", "i(vdd)"))
    assert list(table) == ["time", "v(a)", "v(b)", "i(vdd)"]
    assert table["time"][1] == 1.0e-13
    assert table["v(a)"][1] == 6.2831848938e-04
    assert table["i(vdd)"][4] == -2.52e-3


def test_branch_current_alias(tmp_path):
    path = tmp_path / "branch.tbl"
    path.write_text(" time  vdd#branch\n" + "".join(f" {n}e-13  -{n}e-3\n" for n in range(5)))
    table = measure.read_table(path, ("i(vdd)",))
    assert measure.column(table, "i(vdd)")[3] == -3e-3


GOOD_ROWS = "".join(f" {n}.0e-13  {n}.5e-01  -1.0e-03\n" for n in range(5))

GARBLED = {
    "empty":         "",
    "blank":         "\n  \n",
    "no_header":     GOOD_ROWS,
    "non_numeric":   " time v(a) i(vdd)\n" + GOOD_ROWS + " 6.0e-13  abc  -1.0e-03\n",
    "nan":           " time v(a) i(vdd)\n" + GOOD_ROWS + " 6.0e-13  nan  -1.0e-03\n",
    "inf":           " time v(a) i(vdd)\n" + GOOD_ROWS + " 6.0e-13  -inf  -1.0e-03\n",
    "short_row":     " time v(a) i(vdd)\n" + GOOD_ROWS + " 6.0e-13  1.0e-01\n",
    "long_row":      " time v(a) i(vdd)\n" + GOOD_ROWS + " 6.0e-13  1.0e-01  0.0  0.0\n",
    "few_rows":      " time v(a) i(vdd)\n 0.0e-13 0.0 0.0\n 1.0e-13 0.0 0.0\n",
    "time_repeats":  " time v(a) i(vdd)\n" + GOOD_ROWS + " 4.0e-13  1.0e-01  -1.0e-03\n",
    "time_falls":    " time v(a) i(vdd)\n" + GOOD_ROWS + " 3.0e-13  1.0e-01  -1.0e-03\n",
    "repeated_name": " time v(a) v(a)\n" + GOOD_ROWS,
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_read_table_rejects_garbled(tmp_path, case):
    path = tmp_path / f"{case}.tbl"
    path.write_text(GARBLED[case])
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_read_table_rejects_missing_file_and_column(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_table(tmp_path / "absent.tbl")
    with pytest.raises(measure.MeasureError, match="v\\(out_q_n\\) absent"):
        measure.read_table(CASES / "wrdata_example.tbl", ("time", "v(out_q_n)"))
    with pytest.raises(measure.MeasureError, match="i\\(vquad\\) absent"):
        measure.read_table(CASES / "wrdata_example.tbl", ("i(vquad)",))


@pytest.mark.parametrize("name", ["chain_short_row.tbl", "chain_nan.tbl"])
def test_read_table_rejects_case_files(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / name)


# -----------------------------------------------------------------------------
# Harmonic phasor
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [40.0, -40.0, 170.0])
def test_harmonic_amplitude_and_phase(t_chain, phase):
    v = 1.2 + tone(t_chain, F0, 0.02, -25.0) + tone(t_chain, 2 * F0, 0.05, 10.0) + tone(t_chain, 3 * F0, 0.2, phase)

    h3 = measure.harmonic(t_chain, v, F0, 3, START, STOP)
    assert abs(h3) == pytest.approx(0.2, rel=2e-3)
    assert math.degrees(np.angle(h3)) == pytest.approx(phase, abs=0.1)

    h1 = measure.harmonic(t_chain, v, F0, 1, START, STOP)
    assert abs(h1) == pytest.approx(0.02, rel=2e-3)
    assert math.degrees(np.angle(h1)) == pytest.approx(-25.0, abs=0.1)


def test_harmonic_high_order(t_chain):
    v = tone(t_chain, 9 * F0, 0.1, 30.0)
    h9 = measure.harmonic(t_chain, v, F0, 9, START, STOP)
    assert abs(h9) == pytest.approx(0.1, rel=1e-2)
    assert math.degrees(np.angle(h9)) == pytest.approx(30.0, abs=0.5)


@pytest.mark.parametrize("start, stop, k", [
    (START, START + 7.5 / F0, 3),
    (START, START + 8.001 / F0, 3),
    (START, STOP + 1 / F0, 3),
    (-1 / F0, 7 / F0, 3),
    (STOP, START, 3),
    (START, STOP, 0),
    (START, STOP, 1.5),
])
def test_harmonic_rejects_bad_window(t_chain, start, stop, k):
    with pytest.raises(measure.MeasureError):
        measure.harmonic(t_chain, tone(t_chain, 3 * F0, 0.2), F0, k, start, stop)


def test_harmonic_rejects_bad_waveform(t_chain):
    v = tone(t_chain, 3 * F0, 0.2)
    with pytest.raises(measure.MeasureError):
        measure.harmonic(t_chain, v[:-1], F0, 3, START, STOP)
    with pytest.raises(measure.MeasureError):
        measure.harmonic(t_chain[::-1], v, F0, 3, START, STOP)
    v[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.harmonic(t_chain, v, F0, 3, START, STOP)


# -----------------------------------------------------------------------------
# Chain figures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("least", range(4))
def test_h3_min_takes_least_pin(t_chain, least):
    amplitudes = [0.31, 0.29, 0.33, 0.30]
    amplitudes[least] = 0.25
    pins = {pin: [(1, 0.05, 0.0), (3, a, 45.0 * n)] for n, (pin, a) in enumerate(zip(PINS, amplitudes))}
    table = output_table(t_chain, F0, pins)
    assert measure.h3_min_mv(table, F0, START, STOP) == pytest.approx(250.0, rel=2e-3)


@pytest.mark.parametrize("channels, expected", [
    ([[(3, 0.2, 0.0), (1, 0.02, 30.0), (2, 0.01, 0.0)],
      [(3, 0.2, 90.0), (1, 0.005, -60.0), (2, 0.004, 0.0)]], 20.0),
    ([[(3, 0.2, 0.0), (1, 0.005, 30.0), (2, 0.004, 0.0)],
      [(3, 0.2, 90.0), (1, 0.02, -60.0), (2, 0.01, 0.0)]], 20.0),
    ([[(3, 0.2, 0.0), (1, 0.01, 30.0), (2, 0.004, 0.0)],
      [(3, 0.2, 90.0), (1, 0.005, -60.0), (2, 0.2 / math.sqrt(10), 0.0)]], 10.0),
    ([[(3, 0.2, 0.0), (1, 0.005, 30.0), (2, 0.2 / math.sqrt(10), 0.0)],
      [(3, 0.2, 90.0), (1, 0.01, -60.0), (2, 0.004, 0.0)]], 10.0),
])
def test_hrr_min_takes_worse_ratio_and_channel(t_chain, channels, expected):
    common = [(1, 0.3, 0.0), (2, 0.1, 0.0)]
    table = differential_table(t_chain, F0, channels, common)
    assert measure.hrr_min_db(table, F0, START, STOP) == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("phase_i, error", [(30.0, 3.0), (30.0, -3.0), (300.0, 3.0), (-150.0, -3.0)])
def test_quad_error_sign(t_chain, phase_i, error):
    channels = [[(3, 0.4, phase_i), (1, 0.01, 0.0)],
                [(3, 0.4, phase_i + 90.0 + error), (1, 0.01, -90.0)]]
    table = differential_table(t_chain, F0, channels)
    assert measure.quad_error_deg(table, F0, START, STOP) == pytest.approx(error, abs=0.1)


def test_quad_error_wraps_into_range(t_chain):
    channels = [[(3, 0.4, 0.0)], [(3, 0.4, 280.0)]]
    table = differential_table(t_chain, F0, channels)
    assert measure.quad_error_deg(table, F0, START, STOP) == pytest.approx(-170.0, abs=0.1)


def test_quad_error_rejects_dead_output(t_chain):
    table = differential_table(t_chain, F0, [[(3, 0.4, 0.0)], []])
    with pytest.raises(measure.MeasureError):
        measure.quad_error_deg(table, F0, START, STOP)


def test_idd_counts_only_named_supply(t_chain):
    table = output_table(t_chain, F0, {})
    table["i(vdd)"] = -(10e-3 + 2e-3 * t_chain / STOP) + tone(t_chain, F0, 1e-3)
    table["i(vquad)"] = np.full_like(t_chain, -5e-3)

    assert measure.idd_ma(table, START, STOP) == pytest.approx(11.5, rel=1e-3)
    assert measure.idd_ma(table, START, STOP, "i(vquad)") == pytest.approx(5.0, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.idd_ma(table, START, STOP, "i(vref)")


# -----------------------------------------------------------------------------
# Quadrature error ratio
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("early, late, expected", [
    (10.0, -5.0, 2.0),
    (-10.0, 5.0, 2.0),
    (5.0, 10.0, 2.0),
    (10.0, 5.0, 2.0),
    (-7.5, 2.5, 1.5),
    (2.5, -7.5, 1.5),
])
def test_error_ratio_is_worse_magnitude(early, late, expected):
    assert measure.error_ratio(early, late) == pytest.approx(expected, rel=1e-12)


def test_error_ratio_input_error():
    assert measure.error_ratio(3.0, -6.0, input_error_deg=3.0) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        measure.error_ratio(3.0, 6.0, input_error_deg=0.0)
    with pytest.raises(measure.MeasureError):
        measure.error_ratio(math.nan, 6.0)


# -----------------------------------------------------------------------------
# Flatness
# -----------------------------------------------------------------------------

FLAT_AMPLITUDES = [0.30, 0.25, 0.35, 0.28]


def flatness_runs(t, deviations, start=START, periods=7):
    """Runs at 7.9, 8.0 and 8.1 GHz, each pin offset by deviations[f][pin] dB."""
    runs = []
    for f0 in (7.9e9, 8.0e9, 8.1e9):
        offsets = deviations.get(f0, [0.0] * 4)
        pins = {pin: [(1, 0.05, 0.0), (3, a * 10 ** (d / 20), 20.0)]
                for pin, a, d in zip(PINS, FLAT_AMPLITUDES, offsets)}
        runs.append((f0, output_table(t, f0, pins), start, start + periods / f0))
    return runs


@pytest.mark.parametrize("deviations, expected", [
    ({7.9e9: [0, -4, 0, 0], 8.1e9: [0, 0, 2, 0]}, 4.0),
    ({7.9e9: [0, 0, 2, 0], 8.1e9: [0, -4, 0, 0]}, 4.0),
    ({7.9e9: [-1, 0, 0, 0], 8.1e9: [0, 0, 0, 3]}, 3.0),
    ({7.9e9: [0, 0, 0, 3], 8.1e9: [-1, 0, 0, 0]}, 3.0),
])
def test_flatness_deviation_magnitude(t_chain, deviations, expected):
    runs = flatness_runs(t_chain, deviations)
    assert measure.flatness_deviation_db(runs, 8e9) == pytest.approx(expected, abs=0.02)


def test_flatness_rejects_bad_runs(t_chain):
    runs = flatness_runs(t_chain, {})
    with pytest.raises(measure.MeasureError):
        measure.flatness_deviation_db(runs, 8.05e9)
    with pytest.raises(measure.MeasureError):
        measure.flatness_deviation_db(runs[1:2], 8e9)
    with pytest.raises(measure.MeasureError):
        measure.flatness_deviation_db(runs + runs[:1], 8e9)
    f0, table, start, stop = runs[0]
    with pytest.raises(measure.MeasureError):
        measure.flatness_deviation_db([(f0, table, start, stop + 0.3 / f0)] + runs[1:], 8e9)


# -----------------------------------------------------------------------------
# Ringing
# -----------------------------------------------------------------------------

RING_START = 4e-9
RING_STOP  = 5e-9


def ring_table(amplitudes_mv):
    """I and Q differential and common-mode tones after a 50 mV kick."""
    t = jittered_time(3.5e-9, RING_STOP)
    kick = np.where(t < 3.9e-9, tone(t, 5e9, 0.05), 0.0)
    waves = [tone(t, f, a * 1e-3, 17.0) for f, a in zip((5e9, 6e9, 7e9, 9e9), amplitudes_mv)]
    table = {"time": t}
    for n, (positive, negative) in enumerate(measure.CHANNELS):
        difference, common = waves[2 * n], waves[2 * n + 1]
        table[positive] = 1.2 + kick + common + difference / 2
        table[negative] = 1.2 - kick + common - difference / 2
    return table


@pytest.mark.parametrize("largest", range(4))
def test_ring_takes_largest_waveform(largest):
    amplitudes = [0.4, 0.3, 0.5, 0.2]
    amplitudes[largest] = 0.9
    table = ring_table(amplitudes)
    assert measure.ring_mv(table, RING_START, RING_STOP) == pytest.approx(1.8, rel=2e-3)


def test_ring_window_excludes_kick():
    table = ring_table([0.4, 0.3, 0.5, 0.2])
    assert measure.ring_mv(table, 3.6e-9, RING_STOP) == pytest.approx(200.0, abs=2.0)
    with pytest.raises(measure.MeasureError):
        measure.ring_mv(table, RING_START, 5.5e-9)


# -----------------------------------------------------------------------------
# Technique sweep
# -----------------------------------------------------------------------------

PHASES = np.arange(24) * 15.0


def sweep(peak, minimum):
    h3 = 0.2 + 0.15 * np.cos(np.radians(PHASES - peak))
    h1 = 0.05 - 0.04 * np.cos(np.radians(PHASES - minimum))
    return PHASES, h3, h1


@pytest.mark.parametrize("peak, minimum, peak_offset, minimum_offset", [
    (90.0, 270.0, 0.0, 0.0),
    (270.0, 90.0, 0.0, 0.0),
    (105.0, 60.0, 15.0, 30.0),
    (60.0, 105.0, 30.0, 15.0),
    (285.0, 240.0, 15.0, 30.0),
])
def test_technique_offsets(peak, minimum, peak_offset, minimum_offset):
    result = measure.technique_figures(*sweep(peak, minimum))
    assert result["h3_peak_offset_deg"] == pytest.approx(peak_offset, abs=1e-6)
    assert result["h1_min_offset_deg"] == pytest.approx(minimum_offset, abs=1e-6)


def test_technique_accepts_any_order():
    order = np.random.default_rng(SEED).permutation(24)
    phases, h3, h1 = sweep(105.0, 60.0)
    result = measure.technique_figures(phases[order], h3[order], h1[order])
    assert result == pytest.approx({"h3_peak_offset_deg": 15.0, "h1_min_offset_deg": 30.0}, abs=1e-6)


@pytest.mark.parametrize("peak, offset", [(97.0, 7.0), (83.0, 7.0), (262.5, 7.5), (4.0, 86.0), (352.0, 82.0)])
def test_technique_parabola_refinement(peak, offset):
    distance = np.abs((PHASES - peak + 180.0) % 360.0 - 180.0)
    h3 = 1.0 - (distance / 180.0) ** 2
    h1 = 0.5 + (distance / 180.0) ** 2
    result = measure.technique_figures(PHASES, h3, h1)
    assert result["h3_peak_offset_deg"] == pytest.approx(offset, abs=1e-9)
    assert result["h1_min_offset_deg"] == pytest.approx(offset, abs=1e-9)


def test_technique_vertex_stays_within_half_step():
    h3 = np.zeros(24)
    h3[6], h3[7] = 1.0, 1.0
    result = measure.technique_figures(PHASES, h3, 1.0 - h3)
    assert result["h3_peak_offset_deg"] == pytest.approx(7.5, abs=1e-9)


def garbled_sweeps():
    phases, h3, h1 = sweep(90.0, 90.0)
    duplicate = phases.copy()
    duplicate[23] = 0.0
    off_grid = phases.copy()
    off_grid[5] = 80.0
    wrapped = phases.copy()
    wrapped[0] = 360.0
    not_finite = h3.copy()
    not_finite[3] = np.nan
    return {
        "23_points":   (phases[:-1], h3[:-1], h1[:-1]),
        "duplicate":   (duplicate, h3, h1),
        "off_grid":    (off_grid, h3, h1),
        "wrapped":     (wrapped, h3, h1),
        "short_h1":    (phases, h3, h1[:-1]),
        "not_finite":  (phases, not_finite, h1),
    }


@pytest.mark.parametrize("case", sorted(garbled_sweeps()))
def test_technique_rejects_garbled(case):
    with pytest.raises(measure.MeasureError):
        measure.technique_figures(*garbled_sweeps()[case])


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def chain_file(path, t, error=3.0):
    channels = [[(3, 0.5, 20.0), (1, 0.05, 0.0), (2, 0.01, 0.0)],
                [(3, 0.5, 110.0 + error), (1, 0.05, -90.0), (2, 0.02, 0.0)]]
    table = differential_table(t, F0, channels, [(3, 0.1, 0.0)])
    table["i(vdd)"] = np.full_like(t, -12e-3)
    table["i(vquad)"] = np.full_like(t, -4e-3)
    return write_table(path, table)


def test_cli_chain(tmp_path, t_chain):
    path = chain_file(tmp_path / "chain.tbl", t_chain)
    result = run_cli("chain", path, "--f0", F0, "--start", START, "--stop", STOP, "--supply", "i(vdd)")
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == \
        ["h3_min_mv", "hrr_min_db", "quad_error_deg", "idd_ma"]
    values = figures(result.stdout)
    least = min(abs(sign * 0.25 * np.exp(1j * np.radians(phase)) + 0.1) for phase in (20.0, 113.0) for sign in (1, -1))
    assert values["h3_min_mv"] == pytest.approx(1e3 * least, rel=2e-3)
    assert values["hrr_min_db"] == pytest.approx(20.0, abs=0.02)
    assert values["quad_error_deg"] == pytest.approx(3.0, abs=0.1)
    assert values["idd_ma"] == pytest.approx(12.0, rel=1e-6)


def test_cli_quadrature(tmp_path, t_chain):
    early = chain_file(tmp_path / "early.tbl", t_chain, error=-10.0)
    late = chain_file(tmp_path / "late.tbl", t_chain, error=7.5)
    result = run_cli("quadrature", early, late, "--f0", F0, "--start", START, "--stop", STOP)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"error_ratio": 2.0}, abs=0.02)

    result = run_cli("quadrature", early, tmp_path / "absent.tbl", "--f0", F0, "--start", START, "--stop", STOP)
    assert_failed(result)


def test_cli_flatness(tmp_path, t_chain):
    runs = flatness_runs(t_chain, {7.9e9: [0, -4, 0, 0], 8.1e9: [0, 0, 2, 0]})
    pairs = [f"{f0:g}={write_table(tmp_path / f'{f0:g}.tbl', table)}" for f0, table, _, _ in runs]
    result = run_cli("flatness", "--reference", 8e9, "--start", START, "--periods", 7, *pairs)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"deviation_db": 4.0}, abs=0.02)

    result = run_cli("flatness", "--reference", 8e9, "--start", START, "--periods", 7, pairs[0], pairs[2])
    assert_failed(result)


def test_cli_ring(tmp_path):
    path = write_table(tmp_path / "ring.tbl", ring_table([0.4, 0.3, 0.9, 0.2]))
    result = run_cli("ring", path, "--start", RING_START, "--stop", RING_STOP)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"ring_mv": 1.8}, rel=2e-3)


def test_cli_technique():
    result = run_cli("technique", CASES / "technique_sweep.tbl")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"h3_peak_offset_deg": 15.0, "h1_min_offset_deg": 30.0}, abs=1e-4)


BAD_COMMANDS = {
    "short_row":     ("chain", CASES / "chain_short_row.tbl", "--f0", F0, "--start", 0.0, "--stop", 1e-12),
    "nan":           ("chain", CASES / "chain_nan.tbl", "--f0", F0, "--start", 0.0, "--stop", 1e-12),
    "absent_file":     ("chain", CASES / "absent.tbl", "--f0", F0, "--start", START, "--stop", STOP),
    "absent_pins":     ("chain", CASES / "wrdata_example.tbl", "--f0", F0, "--start", 0.0, "--stop", 1e-12),
    "ring_pins":       ("ring", CASES / "wrdata_example.tbl", "--start", 0.0, "--stop", 1e-12),
    "23_points":       ("technique", CASES / "technique_23_points.tbl"),
    "technique_names": ("technique", CASES / "wrdata_example.tbl"),
    "no_window":       ("chain", CASES / "technique_sweep.tbl", "--f0", F0),
    "flatness_pair":   ("flatness", "--reference", 8e9, "--start", START, "--periods", 7, "8e9"),
}


@pytest.fixture(scope="module")
def bad_results():
    # Run side by side because each command spends most of its time importing numpy
    with ThreadPoolExecutor() as pool:
        runs = {name: pool.submit(run_cli, *arguments) for name, arguments in BAD_COMMANDS.items()}
        return {name: run.result() for name, run in runs.items()}


@pytest.mark.parametrize("case", sorted(BAD_COMMANDS))
def test_cli_rejects_bad_input(bad_results, case):
    assert_failed(bad_results[case])


def test_cli_chain_rejects_partial_window(tmp_path, t_chain):
    path = chain_file(tmp_path / "chain.tbl", t_chain)
    assert_failed(run_cli("chain", path, "--f0", F0, "--start", START, "--stop", STOP - 0.5 / F0))
    assert_failed(run_cli("chain", path, "--f0", F0, "--start", START, "--stop", STOP, "--supply", "i(vref)"))
