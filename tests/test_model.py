# =============================================================================
# test_model.py  model bench fits, parameters and the model itself
# =============================================================================

import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MODEL   = ROOT / "model"

sys.path.insert(0, str(BENCHES))
import model      # noqa: E402
from measure import MeasureError  # noqa: E402


# -----------------------------------------------------------------------------
# Synthetic cells
# -----------------------------------------------------------------------------

# products in A, referred to the cell's own drive phases
PRODUCTS = {
    "i": {"fifth": 0.1e-3 * cmath.exp(0.3j), "conv": 1.2e-3 * cmath.exp(3.0j), "inj": 2.0e-3 * cmath.exp(0.1j),
          "fourth": 0.25e-3 * cmath.exp(1.9j), "fund": 6e-3 * cmath.exp(0.05j), "fund_inj": 2.2e-3 * cmath.exp(0.15j),
          "second": 20e-6},
    "q": {"fifth": 0.2e-3 * cmath.exp(-0.4j), "conv": 0.9e-3 * cmath.exp(2.5j), "inj": 2.5e-3 * cmath.exp(-0.2j),
          "fourth": 0.35e-3 * cmath.exp(1.2j), "fund": 5e-3 * cmath.exp(-0.1j), "fund_inj": 1.8e-3 * cmath.exp(0.3j),
          "second": 10e-6},
}
# dB and deg per dB of upper and lower drive
DEPENDENCE = {"conv": (0.9, 0.0, 0.26, -0.03), "inj": (0.15, 1.0, 0.07, 0.4),
              "fourth": (0.05, 1.5, -2.8, -4.6), "fifth": (2.7, 0.1, -3.2, 2.9)}
GAIN = {"i": 0.94 * cmath.exp(-0.30j), "q": 0.90 * cmath.exp(-0.28j)}
# twin cells: the I cell's products in both
TWIN = {c: PRODUCTS["i"] for c in "iq"}
# five lags, as a single cell needs
LAGS_DEG = (18.0, 54.0, 90.0, 126.0, 162.0)


def synthetic_point(lag, amplitude_i, amplitude_q, dependence=DEPENDENCE, reference=(0.3, 0.3), cells=PRODUCTS):
    point = {"lag": lag,
             "src_i": 2 * amplitude_i * cmath.exp(-0.5j * math.pi),
             "src_q": 2 * amplitude_q * cmath.exp(-0.5j * math.pi - 1j * math.radians(lag))}
    for c in model.INPUTS:
        point[f"drive_{c}"] = GAIN[c] * point[f"src_{c}"]
    for c, (upper, lower) in model.CHANNELS.items():
        u, v = point[f"drive_{upper}"], point[f"drive_{lower}"]
        du = 20 * math.log10(abs(u) / (abs(GAIN[upper]) * reference[0]))
        dl = 20 * math.log10(abs(v) / (abs(GAIN[lower]) * reference[1]))
        x = cmath.exp(2j * (cmath.phase(v) - cmath.phase(u)))
        products = {}
        for name, orders in (("fifth", -1), ("conv", 0), ("inj", 1), ("fourth", 2)):
            am_u, am_l, pm_u, pm_l = dependence[name]
            scale = 10 ** ((am_u * du + am_l * dl) / 20) * cmath.exp(1j * math.radians(pm_u * du + pm_l * dl))
            products[name] = cells[c][name] * scale * x ** orders
        point[f"cell_{c}3"] = cmath.exp(3j * cmath.phase(u)) * sum(products.values())
        point[f"cell_{c}1"] = cmath.exp(1j * cmath.phase(u)) * (cells[c]["fund"] + cells[c]["fund_inj"] * x)
        point[f"cell_{c}2"] = cmath.exp(2j * cmath.phase(u)) * cells[c]["second"]
    return point


def synthetic_cells(dependence=DEPENDENCE, cells=TWIN, lags=model.FIT_LAGS_DEG):
    """Points of every set at the fit lags, as simulate() reads them."""
    return {name: [synthetic_point(lag, amplitude_i, amplitude_q, dependence, cells=cells) for lag in lags]
            for name, (amplitude_i, amplitude_q) in model.SETS.items()}


def one_cell(points, channel):
    return model.cell_products([(point, channel) for point in points])


# fitted swing model: coefficients in S, tank admittance in S, buffer gain
SWINGS = {c: {"self": [4.9e-3 * cmath.exp(1.35j), 0.1e-3 * cmath.exp(0.2j), 0.05e-3 * cmath.exp(-1.0j)],
              "self_conj": [0.08e-3 * cmath.exp(2.0j), 0.02e-3, 0.01e-3],
              "cross": [0.2e-3 * cmath.exp(-2.7j), 0.05e-3 * cmath.exp(0.4j)],
              "cross_conj": [0.03e-3 * cmath.exp(2.4j), 0.0, 0.0],
              "tank": (8.5e-3 if c == "i" else 8.4e-3) * cmath.exp(-0.38j),
              "buffer": 1.73 * cmath.exp(-0.07j)} for c in "iq"}

TRANSFER = {c: {1: (5.0 * cmath.exp(1.5j), 4.0 * cmath.exp(1.4j)),
                2: (20.0 * cmath.exp(1.7j), 18.0 * cmath.exp(1.5j)),
                3: (160.0 * cmath.exp(3.1j), 150.0 * cmath.exp(2.8j))} for c in model.INPUTS}


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------

def test_fit_series_known_answer():
    x = np.exp(2j * np.radians(np.array(LAGS_DEG)))
    truth = [0.1 + 0.2j, -1.0 + 0.5j, 2.0 - 0.1j, 0.3j]
    y = sum(c * x ** n for c, n in zip(truth, (-1, 0, 1, 2)))
    found, residual = model.fit_series(x, y, (-1, 0, 1, 2))
    assert np.allclose(found, truth, atol=1e-12)
    assert residual < 1e-12


def test_fit_series_reports_an_unmodelled_term():
    x = np.exp(2j * np.radians(np.array(LAGS_DEG)))
    y = 1.0 + 0.5 * x + 0.2 * x ** 3
    _, residual = model.fit_series(x, y, (-1, 0, 1, 2))
    assert 0.05 < residual < 0.5


@pytest.mark.parametrize("x, y, orders", [([1, 1j], [1, 2], (0, 1, 2)), ([1, 1, 1], [1, 2, 3], (0, 1)),
                                          ([1, 1j, -1], [1, math.nan, 3], (0, 1)), ([1, 2], [1, 2, 3], (0,))])
def test_fit_series_refuses_bad_points(x, y, orders):
    with pytest.raises(MeasureError):
        model.fit_series(x, y, orders)


@pytest.mark.parametrize("channel", ["i", "q"])
def test_cell_products_known_answer(channel):
    points = [synthetic_point(lag, 0.15, 0.15) for lag in LAGS_DEG]
    found = one_cell(points, channel)
    for name in ("fifth", "conv", "inj", "fourth", "fund", "fund_inj"):
        assert abs(found[name] - PRODUCTS[channel][name]) < 1e-9, name
    assert found["second"] == pytest.approx(PRODUCTS[channel]["second"])
    upper, lower = model.CHANNELS[channel]
    assert found["upper"] == pytest.approx(0.3 * abs(GAIN[upper]))
    assert found["lower"] == pytest.approx(0.3 * abs(GAIN[lower]))
    assert found["residual"] < 1e-9


def test_cells_take_their_own_upper_and_lower_inputs():
    points = [synthetic_point(lag, 0.15, 0.15) for lag in LAGS_DEG]
    i_cell, q_cell = one_cell(points, "i"), one_cell(points, "q")
    assert abs(i_cell["inj"] - PRODUCTS["i"]["inj"]) < 1e-9
    assert abs(q_cell["inj"] - PRODUCTS["q"]["inj"]) < 1e-9
    assert i_cell["upper"] == pytest.approx(q_cell["lower"])
    assert i_cell["upper"] != pytest.approx(i_cell["lower"])


def test_one_cell_at_the_fit_lags_alone_cannot_be_fitted():
    points = synthetic_cells()["nominal"]
    with pytest.raises(MeasureError):
        one_cell(points, "i")


def test_twin_products_pool_both_cells_at_the_fit_lags():
    products = model.twin_products(synthetic_cells())
    for name in ("fifth", "conv", "inj", "fourth", "fund", "fund_inj"):
        assert abs(products["nominal"][name] - TWIN["i"][name]) < 1e-9, name
    assert products["nominal"]["residual"] < 1e-9
    # the Q cell at 180 deg less each fit lag fills in the I cell's missing lags
    lags = set(model.FIT_LAGS_DEG)
    assert lags | {180.0 - lag for lag in lags} == set(LAGS_DEG)


def test_twin_products_show_cells_that_are_not_twins():
    # the I and Q cells' own products differ, so the pooled points fit no single cell
    products = model.twin_products(synthetic_cells(cells=PRODUCTS))
    assert products["nominal"]["residual"] > model.FIT_LIMIT


def test_twin_steps_take_the_upper_step_of_one_cell_and_the_lower_of_the_other():
    products = model.twin_products(synthetic_cells())
    nominal, upper, lower = (products[role] for role in ("nominal", "upper", "lower"))
    assert model.db(upper["upper"] / nominal["upper"]) == pytest.approx(1.0)
    assert model.db(upper["lower"] / nominal["lower"]) == pytest.approx(0.0, abs=1e-12)
    assert model.db(lower["lower"] / nominal["lower"]) == pytest.approx(1.0)
    assert model.db(lower["upper"] / nominal["upper"]) == pytest.approx(0.0, abs=1e-12)


def test_drive_dependence_known_answer():
    products = model.twin_products(synthetic_cells())
    found = model.drive_dependence(products["nominal"], [products["upper"], products["lower"]])
    for product, expected in DEPENDENCE.items():
        assert found[product] == pytest.approx(expected, abs=1e-6), product


def test_drive_dependence_does_not_care_for_the_order_of_the_steps():
    products = model.twin_products(synthetic_cells())
    forward = model.drive_dependence(products["nominal"], [products["upper"], products["lower"]])
    backward = model.drive_dependence(products["nominal"], [products["lower"], products["upper"]])
    for product in forward:
        assert forward[product] == pytest.approx(backward[product])


def test_drive_dependence_refuses_alike_steps():
    products = model.twin_products(synthetic_cells())
    step = products["upper"]
    with pytest.raises(MeasureError, match="too alike"):
        model.drive_dependence(products["nominal"], [step, step])
    with pytest.raises(MeasureError, match="two step runs"):
        model.drive_dependence(products["nominal"], [step])


# -----------------------------------------------------------------------------
# Amplitude error
# -----------------------------------------------------------------------------

def test_amplitude_error_known_answer():
    errors, worst = model.amplitude_errors_db({"i": 200.0, "q": 100.0}, {"i": 100.0, "q": 100.0})
    assert errors["i"] == pytest.approx(6.0206, abs=1e-4)
    assert errors["q"] == 0.0
    assert worst == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("model_mv, expected", [({"i": 90.0, "q": 120.0}, 20 * math.log10(1.2)),
                                                ({"i": 120.0, "q": 90.0}, 20 * math.log10(1.2)),
                                                ({"i": 80.0, "q": 110.0}, 20 * math.log10(0.8)),
                                                ({"i": 110.0, "q": 80.0}, 20 * math.log10(0.8))])
def test_amplitude_error_keeps_the_farther_with_its_sign(model_mv, expected):
    _, worst = model.amplitude_errors_db(model_mv, {"i": 100.0, "q": 100.0})
    assert worst == pytest.approx(expected)


@pytest.mark.parametrize("model_mv, chain_mv", [({"i": 100.0}, {"i": 100.0, "q": 100.0}),
                                                ({"i": 100.0, "q": math.nan}, {"i": 100.0, "q": 100.0}),
                                                ({"i": 100.0, "q": 100.0}, {"i": 0.0, "q": 100.0})])
def test_amplitude_error_refuses_missing_or_bad_values(model_mv, chain_mv):
    with pytest.raises(MeasureError):
        model.amplitude_errors_db(model_mv, chain_mv)


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def write_cell_table(path, lag, end=model.STOP_TIME):
    w = 2 * math.pi * model.F0
    t = np.linspace(0, end, int(round(end / 0.5e-12)) + 1)
    lag_rad = math.radians(lag)
    columns = {}
    waves = {"i": (0.15, 0.0), "q": (0.15, -lag_rad)}
    for c, (amplitude, phase) in waves.items():
        columns[model.source(f"{c}p")] = amplitude * np.sin(w * t + phase)
        columns[model.source(f"{c}n")] = -amplitude * np.sin(w * t + phase)
        columns[model.drive(f"{c}_p")] = 1.2 + 0.13 * np.sin(w * t + phase - 0.3)
        columns[model.drive(f"{c}_n")] = 1.2 - 0.13 * np.sin(w * t + phase - 0.3)
        third = 2e-3 * np.cos(3 * w * t + 0.7)
        columns[model.hold(f"{c}p")] = 2.5e-3 + third / 2 + 1e-3 * np.cos(w * t)
        columns[model.hold(f"{c}n")] = 2.5e-3 - third / 2 - 1e-3 * np.cos(w * t)
    names = ["time", *columns]
    data = np.column_stack([t, *columns.values()])
    np.savetxt(path, data, header=" ".join(names), comments="")


def test_read_cell_point_known_answer(tmp_path):
    path = tmp_path / "cell_090.dat"
    write_cell_table(path, 90.0)
    point = model.read_cell_point(path, 90.0)
    assert abs(point["src_i"]) == pytest.approx(0.3, rel=1e-4)
    assert abs(point["drive_q"]) == pytest.approx(0.26, rel=1e-4)
    assert math.degrees(cmath.phase(point["drive_i"] / point["src_i"])) == pytest.approx(-17.19, abs=0.05)
    assert point["cell_i3"] == pytest.approx(2e-3 * cmath.exp(0.7j), rel=1e-3)
    assert abs(point["cell_q1"]) == pytest.approx(2e-3, rel=1e-3)
    assert abs(point["cell_q2"]) < 1e-7


def test_read_cell_point_checks_the_lag(tmp_path):
    path = tmp_path / "cell_090.dat"
    write_cell_table(path, 90.0)
    with pytest.raises(MeasureError, match="lags I by"):
        model.read_cell_point(path, 54.0)


def test_read_cell_point_refuses_short_and_garbled_tables(tmp_path):
    short = tmp_path / "short.dat"
    write_cell_table(short, 90.0, end=model.STOP_TIME - 0.5e-9)
    with pytest.raises(MeasureError):
        model.read_cell_point(short, 90.0)
    garbled = tmp_path / "garbled.dat"
    write_cell_table(garbled, 90.0)
    lines = garbled.read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[3], "abc")
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        model.read_cell_point(garbled, 90.0)
    with pytest.raises(MeasureError):
        model.read_cell_point(tmp_path / "missing.dat", 90.0)


def write_transfer(path, frequencies=(8e9, 16e9, 24e9, 32e9)):
    lines = ["frequency out_re out_im tank_re tank_im"]
    for f in frequencies:
        k = round(f / 8e9)
        lines.append(f"{f:.8e} {-300.0 * k:.6e} {40.0 * k:.6e} {-320.0 * k:.6e} {10.0:.6e}")
    path.write_text("\n".join(lines) + "\n")


def test_read_transfer_known_answer(tmp_path):
    path = tmp_path / "transfer_i.dat"
    write_transfer(path)
    result = model.read_transfer(path)
    tank, out = result[3]
    assert tank == pytest.approx(complex(-480.0, 5.0))
    assert out == pytest.approx(complex(-450.0, 60.0))
    assert set(result) == {1, 2, 3}


def test_read_transfer_needs_every_harmonic(tmp_path):
    path = tmp_path / "transfer_i.dat"
    write_transfer(path, (8e9, 16e9, 20e9, 32e9))
    with pytest.raises(MeasureError, match="2.4e"):
        model.read_transfer(path)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def test_probe_top_brings_out_the_collectors():
    text = model.TOP.read_text()
    probe = model.probe_top(text)
    header = re.search(r"(?ms)^\.subckt quad_tripler_probe (.*?)\n(?!\+)", probe).group(1).replace("\n+", " ").split()
    original = re.search(r"(?ms)^\.subckt quad_tripler (.*?)\n(?!\+)", text).group(1).replace("\n+", " ").split()
    collectors = ["collector_i_p", "collector_i_n", "collector_q_p", "collector_q_n"]
    assert header == original + collectors + [f"tap_{net}" for net in collectors]
    assert probe.rstrip().endswith(".ends quad_tripler_probe")
    body = lambda deck, name: deck[deck.index("* bias"):deck.index(f".ends {name}")]  # noqa: E731
    # the coils alone move to the tap nets
    assert body(probe, "quad_tripler_probe") == re.sub(r"(?m)^(xcoil_\S+ \S+ \S+ )(collector_\w+) (collector_\w+)",
                                                        r"\1tap_\2 tap_\3", body(text, "quad_tripler"))
    assert len(re.findall(r"(?m)^xcoil_\w+ .*tap_collector_", probe)) == 2
    for coil in ("center_tap_coil.spice", "tank_coil.spice"):
        assert f'.include "{(ROOT / "circuits" / coil).resolve()}"' in probe


def test_probe_top_refuses_another_top():
    with pytest.raises(model.BenchError):
        model.probe_top(".subckt other a b\nr1 a b 1\n.ends other\n")


def test_probe_top_refuses_a_top_whose_coils_are_not_on_the_collectors():
    text = model.TOP.read_text().replace("xcoil_q tank_q_p tank_q_n collector_q_p collector_q_n",
                                         "xcoil_q tank_q_p tank_q_n tank_q_p tank_q_n")
    with pytest.raises(model.BenchError, match="collector_q_p"):
        model.probe_top(text)


def test_cell_deck_holds_the_collectors_and_taps_and_sets_the_amplitudes():
    deck = model.cell_deck("q_step", (18.0, 54.0), "/h.spice", "/n.spice", Path("/p/probe.spice"))
    for pin in ("collector_i_p", "collector_i_n", "collector_q_p", "collector_q_n"):
        assert re.search(rf"(?m)^vhold_\w+ vdd {pin} 0$", deck)
        assert re.search(rf"(?m)^vtap_\w+ +vdd tap_{pin} 0$", deck)
    assert "amp_i=0.15 " in deck
    assert f"amp_q={0.15 * 10 ** 0.05:.9g}" in deck
    assert re.findall(r"alterparam q_lag_deg=(\S+)", deck) == ["18", "54"]
    assert "wrdata cell_054.dat" in deck
    assert deck.count(model.TRAN) == 2
    assert deck.rstrip().endswith(".end")


def test_cell_runs_cover_every_set_at_every_fit_lag_and_hold_the_swing_lags_first():
    for name in model.SETS:
        for lag in model.FIT_LAGS_DEG:
            assert model.cell_path(Path("/b"), name, lag).parent.parent == Path("/b")
    assert model.cell_path(Path("/b"), "nominal", 90.0) == Path("/b/held/cell_090.dat")
    assert model.cell_path(Path("/b"), "nominal", 72.0) == Path("/b/held/cell_072.dat")
    assert model.cell_path(Path("/b"), "nominal", 18.0) == Path("/b/nominal/cell_018.dat")
    assert model.cell_path(Path("/b"), "i_step", 90.0) == Path("/b/i_step/cell_090.dat")
    with pytest.raises(model.BenchError):
        model.cell_path(Path("/b"), "i_step", 72.0)
    runs = [(name, lag) for name, lags in model.CELL_RUNS.values() for lag in lags]
    assert len(runs) == len(set(runs))


def test_held_point_takes_the_drives_and_the_third_harmonic():
    point = synthetic_point(90.0, 0.15, 0.15)
    held = model.held_point(point)
    assert held == {"drive_i": point["drive_i"], "drive_q": point["drive_q"],
                    "cell_i": point["cell_i3"], "cell_q": point["cell_q3"]}


def test_transfer_deck_drives_one_tank_at_a_time():
    deck = model.transfer_deck("/h.spice", "/n.spice", Path("/p/probe.spice"))
    assert "iac_i collector_i_p collector_i_n dc 0 ac 1" in deck
    for net in ("collector_i_p", "collector_i_n", "collector_q_p", "collector_q_n"):
        assert re.search(rf"(?m)^vjoin_\w+ tap_{net} {net} 0$", deck)
    first, second = deck.split("ac lin 4 8g 32g")[:2], deck.split("ac lin 4 8g 32g")[1]
    assert "alter @iac_i[acmag] = 1" in first[0] and "alter @iac_q[acmag] = 0" in first[0]
    assert "alter @iac_q[acmag] = 1" in second and "alter @iac_i[acmag] = 0" in second


def test_main_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_DIR" in captured.err


# -----------------------------------------------------------------------------
# Parameters and the model in Icarus
# -----------------------------------------------------------------------------

RUN = {"folder": "tests", "corner": "tt", "process": "tt", "vdd": "2.5", "temp": "27", "core": "extracted"}


def synthetic_parameters():
    cells = synthetic_cells()
    return model.parameters(cells, model.twin_products(cells), TRANSFER, SWINGS)


def test_parameters_match_the_model_names():
    entries = synthetic_parameters()
    written = {name for name, _, _ in entries}
    used = set(re.findall(r"\b((?:FOLLOW_[IQ]|[IQ])_[A-Z0-9_]+)\b", (MODEL / "quad_tripler.sv").read_text()))
    assert written == used
    assert len(written) == len(entries)


def test_parameters_known_values():
    entries = {name: value for name, value, _ in synthetic_parameters()}
    assert entries["FOLLOW_Q_GAIN"] == pytest.approx(0.90)
    assert entries["FOLLOW_Q_DEG"] == pytest.approx(math.degrees(-0.28))
    assert entries["FOLLOW_I_GAIN"] == pytest.approx(0.94)
    assert entries["I_INJ_MA"] == pytest.approx(2.0)
    assert entries["Q_INJ_MA"] == pytest.approx(2.0)
    assert entries["Q_CONV_DEG"] == pytest.approx(math.degrees(3.0))
    assert entries["Q_FIFTH_AM_UPPER"] == pytest.approx(2.7, abs=1e-6)
    assert entries["I_FOURTH_PM_LOWER"] == pytest.approx(-4.6, abs=1e-6)
    assert entries["I_UPPER_MV"] == pytest.approx(1e3 * 0.3 * (0.94 + 0.90) / 2)
    assert entries["I_TANK_MS"] == pytest.approx(8.5)
    assert entries["Q_TANK_MS"] == pytest.approx(8.4)
    assert entries["I_TANK_DEG"] == pytest.approx(math.degrees(-0.38))
    assert entries["I_BUFFER_GAIN"] == pytest.approx(1.73)
    assert entries["I_SELF0_MS"] == pytest.approx(4.9)
    assert entries["Q_SELF0_DEG"] == pytest.approx(math.degrees(1.35))
    assert entries["I_CROSS0_MS"] == pytest.approx(0.2)
    assert entries["I_CROSS1_DEG"] == pytest.approx(math.degrees(0.4))
    assert entries["Q_CROSS_CONJ0_MS"] == pytest.approx(0.03)
    assert entries["Q_TRANSFER2_OHM"] == pytest.approx(18.0)


def test_followers_are_taken_at_quadrature():
    cells = synthetic_cells()
    products = model.twin_products(cells)
    for point in cells["nominal"]:
        if point["lag"] != model.NORMAL:
            point["drive_i"] *= 1.1
    entries = {name: value for name, value, _ in model.parameters(cells, products, TRANSFER, SWINGS)}
    assert entries["FOLLOW_I_GAIN"] == pytest.approx(0.94)
    cells["nominal"] = [point for point in cells["nominal"] if point["lag"] != model.NORMAL]
    with pytest.raises(MeasureError, match="nominal cell run"):
        model.parameters(cells, products, TRANSFER, SWINGS)


def model_parameters(**values):
    """A parameter file with every product off unless given, unit follower and tank."""
    names = sorted(set(re.findall(r"\b((?:FOLLOW_[IQ]|[IQ])_[A-Z0-9_]+)\b", (MODEL / "quad_tripler.sv").read_text())))
    base = {name: 0.0 for name in names}
    for c in "IQ":
        base |= {f"FOLLOW_{c}_GAIN": 1.0, f"{c}_UPPER_MV": 300.0, f"{c}_LOWER_MV": 300.0,
                 f"{c}_TANK_MS": 10.0, f"{c}_BUFFER_GAIN": 1.0, f"{c}_TRANSFER1_OHM": 100.0,
                 f"{c}_TRANSFER2_OHM": 100.0, f"{c}_FUND_MA": 0.1, f"{c}_SECOND_MA": 0.01}
    base |= values
    return model.parameter_file([(name, value, "") for name, value in base.items()], RUN,
                                {"cells": 0.0, "swing": 0.0})


def run_testbench(tmp_path, parameters, testbench=model.TESTBENCH, *plusargs):
    path = tmp_path / "parameters.sv"
    path.write_text(parameters)
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(path), str(model.MODEL), str(testbench)],
                   check=True, capture_output=True, text=True, timeout=60)
    return subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=60)


def test_model_conventional_product_triples_the_error(tmp_path):
    result = run_testbench(tmp_path, model_parameters(I_CONV_MA=1.0, Q_CONV_MA=1.0))
    assert result.returncode == 0, result.stdout + result.stderr
    figures = model.parse_model_output(result.stdout)
    assert figures["out_i_mv"] == pytest.approx(100.0)
    assert figures["h3_min_mv"] == pytest.approx(50.0)
    assert figures["quad_error_deg"] == pytest.approx(0.0, abs=1e-9)
    assert figures["error_ratio"] == pytest.approx(3.0)
    assert figures["hrr_min_db"] == pytest.approx(20.0)


def test_model_injected_product_follows_the_input_error(tmp_path):
    result = run_testbench(tmp_path, model_parameters(I_INJ_MA=1.0, Q_INJ_MA=2.0))
    figures = model.parse_model_output(result.stdout)
    assert figures["error_ratio"] == pytest.approx(1.0)
    assert figures["out_q_mv"] == pytest.approx(200.0)
    assert figures["h3_min_mv"] == pytest.approx(50.0)


def test_model_sweeps_known_answers(tmp_path):
    parameters = model_parameters(I_CONV_MA=1.0, Q_CONV_MA=1.0, I_CONV_AM_UPPER=1.0, Q_CONV_AM_UPPER=1.0)
    sweep = MODEL / "quad_tripler_sweep.sv"
    phase = run_testbench(tmp_path, parameters, sweep, "+sweep=phase", "+corner=test")
    assert phase.returncode == 0, phase.stdout + phase.stderr
    rows = [line.split() for line in phase.stdout.splitlines() if line and not line.startswith(("#", "input"))]
    assert len(rows) == 21
    for row in rows:
        assert float(row[1]) == pytest.approx(3 * float(row[0]), abs=1e-6)
    amplitude = run_testbench(tmp_path, parameters, sweep, "+sweep=amplitude")
    rows = [line.split() for line in amplitude.stdout.splitlines() if line and not line.startswith(("#", "input"))]
    assert [float(row[0]) for row in rows] == pytest.approx([0.1 * step for step in range(-10, 11)])
    for row in rows:
        assert float(row[1]) == pytest.approx(float(row[0]), abs=1e-6)


def test_model_testbench_fails_on_a_non_finite_output(tmp_path):
    result = run_testbench(tmp_path, model_parameters(I_CONV_MA=1.0, Q_CONV_MA=1.0, I_UPPER_MV=0.0))
    assert result.returncode != 0
    with pytest.raises(model.BenchError):
        model.parse_model_output(result.stdout)


def test_sweep_needs_a_sweep_name(tmp_path):
    result = run_testbench(tmp_path, model_parameters(I_CONV_MA=1.0, Q_CONV_MA=1.0), MODEL / "quad_tripler_sweep.sv")
    assert result.returncode != 0


@pytest.mark.parametrize("text", ["out_i_mv = 1\n",
                                  "out_i_mv = 1\nout_q_mv = 1\nh3_min_mv = 1\nhrr_min_db = 1\nquad_error_deg = 1\n"
                                  "error_ratio = nan\nmodel testbench passed\n",
                                  "out_i_mv = 1\nout_q_mv = 1\nh3_min_mv = 1\nhrr_min_db = 1\nquad_error_deg = 1\n"
                                  "error_ratio = 1\nstray line\nmodel testbench passed\n",
                                  "out_i_mv = 1\nout_q_mv = 1\nh3_min_mv = 1\nhrr_min_db = 1\nquad_error_deg = 1\n"
                                  "model testbench passed\n"])
def test_parse_model_output_refuses_garbled_output(text):
    with pytest.raises(model.BenchError):
        model.parse_model_output(text)


# -----------------------------------------------------------------------------
# The cells under the swing
# -----------------------------------------------------------------------------

def test_secant_admittance_known_answer():
    direct, conjugate = 4.9e-3 * cmath.exp(1.35j), 0.3e-3 * cmath.exp(-2.0j)
    swings = [0.35 * cmath.exp(0.4j), 0.35 * cmath.exp(0.4j + 0.5j * math.pi)]
    currents = [direct * v + conjugate * v.conjugate() for v in swings]
    found = model.secant_admittance(swings, currents)
    assert found[0] == pytest.approx(direct, rel=1e-9)
    assert found[1] == pytest.approx(conjugate, rel=1e-9)
    # the same currents in the other order give the same admittances
    assert model.secant_admittance(swings[::-1], currents[::-1])[0] == pytest.approx(direct, rel=1e-9)


@pytest.mark.parametrize("swings, currents", [
    ([0.3, 0.3], [1e-3, 1e-3]),                   # one phase: conjugate part undetermined
    ([0.3, -0.3], [1e-3, -1e-3]),                 # opposite phases: likewise
    ([0.3, 0.3j], [1e-3, complex("nan")]),
    ([0.3], [1e-3]),
])
def test_secant_admittance_refuses_swings_that_cannot_separate(swings, currents):
    with pytest.raises(MeasureError):
        model.secant_admittance(swings, currents)


def test_fit_admittance_known_answer_and_residual():
    terms = model.ADMITTANCES["cross"]
    phases = [(math.radians(lag) - 0.3, -0.3) for lag in (72.0, 90.0, 108.0)]
    truth = [0.2e-3 * cmath.exp(-2.7j), 0.05e-3 * cmath.exp(0.4j)]
    values = [sum(c * cmath.exp(1j * (a * u + b * l)) for c, (a, b) in zip(truth, terms)) for u, l in phases]
    found, residual = model.fit_admittance(phases, values, terms)
    assert found == pytest.approx(truth, rel=1e-9)
    assert residual < 1e-9
    # a term the basis lacks shows as residual
    spoiled = [value + 0.05e-3 * cmath.exp(3j * u) for value, (u, _) in zip(values, phases)]
    assert model.fit_admittance(phases, spoiled, terms)[1] > 0.02


def test_fit_admittance_refuses_too_few_or_bad_points():
    with pytest.raises(MeasureError):
        model.fit_admittance([(0.0, 0.0), (0.1, 0.0)], [1.0, 1.0], model.ADMITTANCES["self"])
    with pytest.raises(MeasureError):
        model.fit_admittance([(0.0, 0.0), (0.3, 0.0), (0.6, 0.0)], [1.0, complex("nan"), 1.0],
                             model.ADMITTANCES["cross"])


def synthetic_swing(own, cross, tank, buffer, conjugate=0.0, forced=model.SWING_FORCED):
    """Held and forced points of the twin cells at each swing lag.

    own and cross are admittances in S, or functions of the cell's own drive
    phases (phi_u, phi_l); tank and buffer are dicts by channel."""
    def value(admittance, phases):
        return admittance(*phases) if callable(admittance) else admittance

    swing = {}
    for lag, channels in forced.items():
        held = {"drive_i": 0.28 * cmath.exp(-1.8j), "drive_q": 0.28 * cmath.exp(-1.8j - 1j * math.radians(lag))}
        for c in "iq":
            held |= {f"cell_{c}": 3.5e-3 * cmath.exp(2.5j if c == "i" else -1.0j), f"tap_{c}": 0j,
                     f"tank_{c}": 0j, f"out_{c}": 0j}
        runs_by_channel = {}
        for c in channels:
            other = "q" if c == "i" else "i"
            phases = (cmath.phase(held[f"drive_{c}"]), cmath.phase(held[f"drive_{other}"]))
            runs = []
            for step in (0.0, 0.5 * math.pi):
                v = 0.35 * cmath.exp(0.4j + 1j * step)
                run = dict(held)
                run[f"tap_{c}"] = v
                run[f"cell_{c}"] = held[f"cell_{c}"] + value(own, phases) * v + conjugate * v.conjugate()
                run[f"cell_{other}"] = held[f"cell_{other}"] + value(cross, phases[::-1]) * v
                run[f"tank_{c}"] = tank[c] * v
                run[f"out_{c}"] = buffer[c] * v
                runs.append(run)
            runs_by_channel[c] = runs
        swing[lag] = {"held": held, "forced": runs_by_channel}
    return swing


def series(kind, coefficients):
    """An admittance as a function of (phi_u, phi_l) from its coefficients on the bench's terms."""
    return lambda upper, lower: sum(value * cmath.exp(1j * (a * upper + b * lower))
                                    for value, (a, b) in zip(coefficients, model.ADMITTANCES[kind]))


TANK   = {"i": 8.5e-3 * cmath.exp(-0.38j), "q": 8.2e-3 * cmath.exp(-0.40j)}
BUFFER = {"i": 1.73, "q": 1.60 * cmath.exp(-0.1j)}


def test_swing_admittances_pool_the_twin_cells_in_their_own_phases():
    own, cross = 4.9e-3 * cmath.exp(1.35j), 0.2e-3 * cmath.exp(-2.7j)
    found = model.swing_admittances(synthetic_swing(own, cross, TANK, BUFFER, 0.1e-3))
    assert [value for _, _, value in found["self"]] == pytest.approx([own] * 3, rel=1e-9)
    assert [value for _, _, value in found["self_conj"]] == pytest.approx([0.1e-3] * 3, rel=1e-9)
    assert [value for _, _, value in found["cross"]] == pytest.approx([cross] * 3, rel=1e-9)
    # the own terms repeat every 180 deg of phi_u - phi_l: the Q cell at 72 deg is the I cell at 108 deg
    assert sorted(round(math.degrees(u - l)) % 180 for u, l, _ in found["self"]) == [72, 90, 108]
    # a cross point is the other cell's, in its own phases: the Q cell when I is forced
    assert sorted(round(math.degrees(u - l)) % 360 for u, l, _ in found["cross"]) == [72, 270, 288]
    assert found["tank"]["i"] == pytest.approx([TANK["i"]] * 2, rel=1e-9)
    assert found["tank"]["q"] == pytest.approx([TANK["q"]], rel=1e-9)
    assert found["buffer"]["q"] == pytest.approx([BUFFER["q"]], rel=1e-9)


def test_swing_model_finds_the_twin_terms():
    truth = {"self": [4.9e-3 * cmath.exp(1.35j), 0.1e-3 * cmath.exp(0.2j), 0.05e-3 * cmath.exp(-1.0j)],
             "cross": [0.2e-3 * cmath.exp(-2.7j), 0.05e-3 * cmath.exp(0.4j)]}
    swing = synthetic_swing(series("self", truth["self"]), series("cross", truth["cross"]), TANK, BUFFER)
    fitted, residual = model.swing_model(swing)
    for c in "iq":
        assert fitted[c]["self"] == pytest.approx(truth["self"], rel=1e-6)
        assert fitted[c]["cross"] == pytest.approx(truth["cross"], rel=1e-6)
        assert fitted[c]["self_conj"] == pytest.approx([0j] * 3, abs=1e-12)
        assert fitted[c]["tank"] == pytest.approx(TANK[c])
        assert fitted[c]["buffer"] == pytest.approx(BUFFER[c])
    assert residual < 1e-6


def test_swing_model_refuses_a_cross_term_that_the_basis_cannot_hold():
    cross = lambda upper, lower: 0.2e-3 * cmath.exp(3j * (upper - lower))  # noqa: E731
    with pytest.raises(MeasureError, match="cross admittance fit"):
        model.swing_model(synthetic_swing(4.9e-3, cross, TANK, BUFFER))


def test_swing_model_needs_each_channel_forced():
    forced = {72.0: ("i",), 90.0: ("i",), 108.0: ("i",)}
    with pytest.raises(MeasureError, match="forces the q channel"):
        model.swing_model(synthetic_swing(4.9e-3, 0.2e-3, TANK, BUFFER, forced=forced))


# -----------------------------------------------------------------------------
# Swing and chain runs as read
# -----------------------------------------------------------------------------

def write_swing_table(path, lag=90.0, end=model.STOP_TIME, swing=0.35 * cmath.exp(0.4j)):
    w = 2 * math.pi * model.F0
    t = np.linspace(0, end, int(round(end / 0.5e-12)) + 1)
    columns = {}
    for c, phase in (("i", 0.0), ("q", -math.radians(lag))):
        columns[model.drive(f"{c}_p")] = 1.2 + 0.13 * np.cos(w * t + phase)
        columns[model.drive(f"{c}_n")] = 1.2 - 0.13 * np.cos(w * t + phase)
    for c, scale in (("i", 1.0), ("q", 0.5)):
        v = scale * swing
        wave = abs(v) * np.cos(3 * w * t + cmath.phase(v))
        columns[f"v(tap_collector_{c}_p)"] = 2.5 + wave / 2
        columns[f"v(tap_collector_{c}_n)"] = 2.5 - wave / 2
    for c, (cell, tank, out) in (("i", (3e-3, 2e-3, 0.6)), ("q", (1e-3, 4e-3, 0.3))):
        for name, amplitude, sign in (("core", cell, 1), ("tap", tank, -1)):
            columns[f"i(vswing_{name}_{c}p)"] = 2e-3 + sign * amplitude / 2 * np.cos(3 * w * t)
            columns[f"i(vswing_{name}_{c}n)"] = 2e-3 - sign * amplitude / 2 * np.cos(3 * w * t)
        columns[f"v(out_{c}_p)"] = 1.5 + out / 2 * np.sin(3 * w * t)
        columns[f"v(out_{c}_n)"] = 1.5 - out / 2 * np.sin(3 * w * t)
    names = ["time", *columns]
    np.savetxt(path, np.column_stack([t, *columns.values()]), header=" ".join(names), comments="")


def test_read_swing_point_known_answer(tmp_path):
    path = tmp_path / "swing.dat"
    write_swing_table(path)
    point = model.read_swing_point(path)
    assert point["tap_i"] == pytest.approx(0.35 * cmath.exp(0.4j), rel=1e-3)
    assert point["tap_q"] == pytest.approx(0.175 * cmath.exp(0.4j), rel=1e-3)
    assert point["cell_i"] == pytest.approx(3e-3, rel=1e-3)
    assert point["tank_q"] == pytest.approx(-4e-3, rel=1e-3)
    assert point["out_i"] == pytest.approx(-0.6j, rel=1e-3)
    assert math.degrees(cmath.phase(point["drive_q"] / point["drive_i"])) == pytest.approx(-90.0, abs=0.01)


def test_read_swing_point_refuses_short_garbled_and_missing_tables(tmp_path):
    short = tmp_path / "short.dat"
    write_swing_table(short, end=model.STOP_TIME - 0.5e-9)
    with pytest.raises(MeasureError):
        model.read_swing_point(short)
    garbled = tmp_path / "garbled.dat"
    write_swing_table(garbled)
    lines = garbled.read_text().splitlines()
    lines[200] = " ".join(lines[200].split()[:-1])
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        model.read_swing_point(garbled)
    with pytest.raises(MeasureError):
        model.read_swing_point(tmp_path / "missing.dat")


def write_chain_table(path, error_deg, end=model.STOP_TIME):
    w = 2 * math.pi * model.F0
    t = np.linspace(0, end, int(round(end / 0.5e-12)) + 1)
    out_i = 0.33 * np.cos(3 * w * t + 0.2)
    out_q = 0.33 * np.cos(3 * w * t + 0.2 + math.radians(90.0 + error_deg))
    columns = {"v(out_i_p)": 1.5 + out_i, "v(out_i_n)": 1.5 - out_i, "v(out_q_p)": 1.5 + out_q, "v(out_q_n)": 1.5 - out_q}
    np.savetxt(path, np.column_stack([t, *columns.values()]), header="time " + " ".join(columns), comments="")


@pytest.mark.parametrize("early, late, expected", [(2.5, -3.0, 0.6), (-3.0, 2.5, 0.6), (1.0, -0.5, 0.2)])
def test_chain_quadrature_known_answer_in_both_orders(tmp_path, early, late, expected):
    paths = {}
    for name, error in (("normal", 0.04), ("early", early), ("late", late)):
        paths[name] = tmp_path / f"{name}.dat"
        write_chain_table(paths[name], error)
    errors, ratio = model.chain_quadrature(paths)
    assert errors["normal"] == pytest.approx(0.04, abs=0.02)
    assert errors["early"] == pytest.approx(early, abs=0.02)
    assert ratio == pytest.approx(expected, abs=0.005)


def test_chain_quadrature_refuses_a_missing_or_short_run(tmp_path):
    paths = {name: tmp_path / f"{name}.dat" for name in ("normal", "early", "late")}
    write_chain_table(paths["normal"], 0.0)
    write_chain_table(paths["early"], 2.0)
    with pytest.raises(MeasureError):
        model.chain_quadrature(paths)
    write_chain_table(paths["late"], -2.0, end=model.STOP_TIME - 0.5e-9)
    with pytest.raises(MeasureError):
        model.chain_quadrature(paths)


@pytest.mark.parametrize("model_ratio, chain_ratio, expected", [(0.52, 0.62, -0.10), (0.62, 0.52, 0.10)])
def test_error_ratio_error_keeps_its_sign(model_ratio, chain_ratio, expected):
    assert model.error_ratio_error(model_ratio, chain_ratio) == pytest.approx(expected)


@pytest.mark.parametrize("model_ratio, chain_ratio", [(float("nan"), 0.5), (0.5, float("inf")), (-0.1, 0.5)])
def test_error_ratio_error_refuses_bad_ratios(model_ratio, chain_ratio):
    with pytest.raises(MeasureError):
        model.error_ratio_error(model_ratio, chain_ratio)


def test_expected_swing_is_the_held_current_through_the_tank_at_rest():
    held = {"cell_i": 3e-3 * cmath.exp(1j), "cell_q": 2e-3}
    swing = model.expected_swing(TRANSFER, held)
    assert swing["i"] == pytest.approx(160.0 * cmath.exp(3.1j) * 3e-3 * cmath.exp(1j))
    assert swing["q"] == pytest.approx(160.0 * cmath.exp(3.1j) * 2e-3)


def test_swing_deck_forces_pins_and_taps_alike():
    deck = model.swing_deck(72.0, [("held", {}), ("i0", {"i": (0.35, 25.0)})], "/h.spice", "/n.spice",
                            Path("/p/probe.spice"))
    assert ".param f_in=8e+09 q_lag_deg=72 amp_i=0.15 amp_q=0.15" in deck
    assert "vin_qp src_qp 0 sin(0  {amp_q} {f_in} {q_lag_deg/360/f_in})" in deck
    for c in "iq":
        for s, sign in (("p", "-"), ("n", "")):
            wave = f"sin(0 {{{sign}swing_{c}/2}} {{3*f_in}} {{swing_{c}_delay}})"
            assert f"vswing_core_{c}{s} vdd collector_{c}_{s} {wave}" in deck
            assert f"vswing_tap_{c}{s}  vdd tap_collector_{c}_{s} {wave}" in deck
    held, forced = deck.split("wrdata swing_072_held.dat")
    assert "alterparam swing_i=0\n" in held and "alterparam swing_q=0\n" in held
    assert f"alterparam swing_i=0.35\nalterparam swing_i_delay={model.swing_delay(25.0):.9g}\n" in forced
    assert "alterparam swing_q=0\n" in forced
    assert "wrdata swing_072_i0.dat" in forced


@pytest.mark.parametrize("phase, delay", [(-90.0, 0.0), (0.0, 31.25e-12), (90.0, 125e-12 / 6), (-100.0, 125e-12 / 108)])
def test_swing_delay_known_answer(phase, delay):
    assert model.swing_delay(phase) == pytest.approx(delay, abs=1e-18)
    # the delayed sine is the cosine at that phase
    t = 0.3e-9
    w = 2 * math.pi * 3 * model.F0
    assert math.sin(w * (t - model.swing_delay(phase))) == pytest.approx(math.cos(w * t + math.radians(phase)))


def test_swing_deck_refuses_a_swing_it_cannot_force():
    with pytest.raises(model.BenchError):
        model.swing_deck(90.0, [("i0", {"i": (float("nan"), 0.0)})], "/h", "/n", Path("/p"))
    with pytest.raises(model.BenchError):
        model.swing_deck(90.0, [("i0", {"i": (-0.1, 0.0)})], "/h", "/n", Path("/p"))


def test_chain_deck_runs_quadrature_then_early_and_late():
    deck = model.chain_deck("/h.spice", "/n.spice")
    assert deck.index("wrdata chain.dat") < deck.index("alterparam q_lag_deg=85") < deck.index("wrdata chain_early.dat")
    assert deck.index("wrdata chain_early.dat") < deck.index("alterparam q_lag_deg=95") < deck.index(
        "wrdata chain_late.dat")


# -----------------------------------------------------------------------------
# The model's swing balance and its off mode
# -----------------------------------------------------------------------------

def figures_of(tmp_path, **values):
    result = run_testbench(tmp_path, model_parameters(**values))
    assert result.returncode == 0, result.stdout + result.stderr
    return model.parse_model_output(result.stdout)


def test_model_own_admittance_divides_the_swing(tmp_path):
    # 1 mA into 10 mS of tank and 10 mS of cell is 50 mV
    figures = figures_of(tmp_path, I_CONV_MA=1.0, Q_CONV_MA=1.0, I_SELF0_MS=10.0, Q_SELF0_MS=10.0)
    assert figures["out_i_mv"] == pytest.approx(50.0)
    assert figures["error_ratio"] == pytest.approx(3.0)
    # a cell admittance in quadrature with the tank's: |10 + 10j| mS
    figures = figures_of(tmp_path, I_CONV_MA=1.0, Q_CONV_MA=1.0, I_SELF0_MS=10.0, I_SELF0_DEG=90.0)
    assert figures["out_i_mv"] == pytest.approx(1000.0 / math.hypot(10.0, 10.0))
    assert figures["out_q_mv"] == pytest.approx(100.0)
    assert figures["quad_error_deg"] == pytest.approx(45.0)


def test_model_cross_and_conjugate_terms_match_a_direct_solution(tmp_path):
    values = dict(I_CONV_MA=1.0, Q_CONV_MA=1.0, I_CROSS0_MS=1.5, I_CROSS0_DEG=40.0, Q_CROSS1_MS=0.8,
                  Q_CROSS1_DEG=-70.0, I_SELF_CONJ0_MS=0.6, I_SELF_CONJ0_DEG=10.0, Q_CROSS_CONJ2_MS=0.4)
    figures = figures_of(tmp_path, **values)
    # the same balance in numpy, inputs as the testbench applies them at quadrature
    upper = {"i": 0.0, "q": -90.0}
    lower = {"i": upper["q"], "q": upper["i"]}
    current = {c: cmath.exp(3j * math.radians(upper[c])) for c in "iq"}    # conventional product, 1 mA
    term = lambda ms, deg, a, b, c: ms * cmath.exp(1j * math.radians(deg + a * upper[c] + b * lower[c]))  # noqa: E731
    cross = {"i": term(1.5, 40.0, 1, -1, "i"), "q": term(0.8, -70.0, -1, 1, "q")}
    self_conj = {"i": term(0.6, 10.0, 6, 0, "i"), "q": 0.0}
    cross_conj = {"i": 0.0, "q": term(0.4, 0.0, 5, 1, "q")}
    rows, rhs = [], []
    for c, other, k in (("i", "q", 0), ("q", "i", 2)):
        # unknowns Re/Im of V_i and V_q; Y V + Ys conj(V) + X W + Xc conj(W) = -I
        row_re, row_im = np.zeros(4), np.zeros(4)
        own, mine = 10.0, k
        theirs = 2 - k
        for y, yc, index in ((own, self_conj[c], mine), (cross[c], cross_conj[c], theirs)):
            y, yc = complex(y), complex(yc)
            row_re[index], row_re[index + 1] = y.real + yc.real, yc.imag - y.imag
            row_im[index], row_im[index + 1] = y.imag + yc.imag, y.real - yc.real
        rows += [row_re, row_im]
        rhs += [-current[c].real, -current[c].imag]
    v = np.linalg.solve(np.array(rows), np.array(rhs))
    assert figures["out_i_mv"] == pytest.approx(1e3 * abs(complex(v[0], v[1])), rel=1e-5)
    assert figures["out_q_mv"] == pytest.approx(1e3 * abs(complex(v[2], v[3])), rel=1e-5)
    expected = math.degrees(cmath.phase(complex(v[2], v[3]) / complex(v[0], v[1]))) - 90.0
    assert figures["quad_error_deg"] == pytest.approx((expected + 180.0) % 360.0 - 180.0, abs=1e-4)


def test_model_is_silent_with_en_low(tmp_path):
    figures = figures_of(tmp_path, I_CONV_MA=1.0, Q_CONV_MA=1.0)
    assert figures["off_output_mv"] == 0.0


def test_testbench_fails_a_model_that_ignores_en(tmp_path):
    # a stand-in model that keeps its outputs with en low must fail the testbench
    stub = tmp_path / "stub.sv"
    stub.write_text(re.sub(r"out_(\w+)\s*= en \? ([^:]+) : 0\.0;", r"out_\1 = \2;",
                           model.MODEL.read_text()))
    assert stub.read_text() != model.MODEL.read_text()
    parameters = tmp_path / "parameters.sv"
    parameters.write_text(model_parameters(I_CONV_MA=1.0, Q_CONV_MA=1.0))
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(parameters), str(stub), str(model.TESTBENCH)],
                   check=True, capture_output=True, text=True, timeout=60)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "en low" in result.stdout + result.stderr


def test_testbench_fails_a_balance_that_does_not_settle(tmp_path):
    # cross terms larger than the diagonal make the substitution diverge
    result = run_testbench(tmp_path, model_parameters(I_CONV_MA=1.0, Q_CONV_MA=1.0, I_CROSS0_MS=40.0,
                                                      Q_CROSS0_MS=40.0))
    assert result.returncode != 0
    assert "did not balance" in result.stdout + result.stderr


def test_model_terms_are_the_bench_terms():
    # the phase weights of every admittance term in the model are those the bench fits
    text = (MODEL / "quad_tripler.sv").read_text()
    weights = {}
    for kind, index, a, b in re.findall(r"at\(([A-Z_]+?)(\d)_DEG, (-?\d+), (-?\d+), u, l\)", text):
        weights.setdefault(kind.lower(), {})[int(index)] = (int(a), int(b))
    expected = {kind: dict(enumerate(terms)) for kind, terms in model.ADMITTANCES.items()}
    assert weights == expected


def test_model_bench_has_no_time_out_of_its_own():
    text = (ROOT / "benches" / "model.py").read_text()
    assert "timeout" not in text and "TIMEOUT" not in text
