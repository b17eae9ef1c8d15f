# =============================================================================
# test_measure_mode.py  known-answer tests of the power-down and wake figures
# =============================================================================

import math
import re

import numpy as np
import pytest

from support import CASES, ROOT, assert_failed, figures, run_cli
import measure  # noqa: E402
import wake     # noqa: E402

Device = measure.Device

F0     = 8e9
PERIOD = 1 / F0
T_EN   = 1e-9
SETTLE = (40e-9, 44e-9)
END    = 45e-9

LEVEL_I = 0.40
LEVEL_Q = 0.30
# envelope fraction at the -1 dB edge of the wake band
EDGE = 10 ** (-1 / 20)


def write_table(path, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    np.savetxt(path, data, fmt="% .10e", header=" " + "  ".join(names), comments="")
    return path


# -----------------------------------------------------------------------------
# Power-down currents
# -----------------------------------------------------------------------------

ON   = (0.2e-9, 0.9e-9)
LOW  = (21e-9, 31e-9)
ZERO = (51e-9, 61e-9)

WINDOW_ARGUMENTS = ("--low-start", LOW[0], "--low-stop", LOW[1], "--zero-start", ZERO[0], "--zero-stop", ZERO[1])


def power_down_table(en=(0.4e-6, -1.5e-6, 0.2e-6)):
    """Constant currents in each en state: high, 0.3 V from 1.05 ns and 0 V from 31.05 ns.

    Every step falls midway between two 20 ps samples, so the interpolated
    waveform holds exactly the charge of the ideal step."""
    t = np.linspace(0.0, 61e-9, 3051)
    state = np.select([t < 1.05e-9, t < 31.05e-9], [0, 1], 2)
    return {
        "time":          t,
        "i(vdd)":        np.array([-24e-3, -2e-6, -0.5e-6])[state],
        "i(vref_meter)": np.array([100e-6, 40e-6, 3e-6])[state],
        "i(ven)":        np.array(en)[state],
    }


def test_power_down_currents():
    result = measure.power_down_figures(power_down_table(), ON, LOW, ZERO)
    assert result == pytest.approx({"en_low_current_ua": 2.0, "off_current_ua": 0.5,
                                    "off_reference_ua": 3.0, "en_current_ua": 1.5}, rel=1e-9)


@pytest.mark.parametrize("en, largest", [
    ((0.4e-6, -1.5e-6, 0.2e-6),  1.5),
    ((-1.5e-6, 0.4e-6, 0.2e-6),  1.5),
    ((0.2e-6, 0.4e-6, -1.5e-6),  1.5),
    ((0.2e-6, -0.4e-6, 0.3e-6),  0.4),
    ((0.3e-6, 0.2e-6, -0.4e-6),  0.4),
])
def test_en_current_takes_largest_magnitude(en, largest):
    result = measure.power_down_figures(power_down_table(en), ON, LOW, ZERO)
    assert result["en_current_ua"] == pytest.approx(largest, rel=1e-9)


def test_power_down_window_mean_is_time_weighted():
    table = power_down_table()
    t = table["time"]
    table["i(vdd)"] = np.where(t < 26.01e-9, -1e-6, -3e-6)
    assert measure.power_down_figures(table, ON, LOW, ZERO)["en_low_current_ua"] == \
        pytest.approx((5.01 * 1.0 + 4.99 * 3.0) / 10.0, rel=1e-9)


@pytest.mark.parametrize("on, low, zero", [
    (ON, (21e-9, 21e-9), ZERO),
    (ON, LOW, (61e-9, 51e-9)),
    (ON, LOW, (51e-9, 70e-9)),
    (ON, ZERO, LOW),
    ((0.2e-9, 25e-9), LOW, ZERO),
])
def test_power_down_rejects_bad_windows(on, low, zero):
    with pytest.raises(measure.MeasureError):
        measure.power_down_figures(power_down_table(), on, low, zero)


def test_cli_power_down(tmp_path):
    path = write_table(tmp_path / "power_down.dat", power_down_table())
    result = run_cli("power_down", path, *WINDOW_ARGUMENTS)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == \
        ["en_low_current_ua", "off_current_ua", "off_reference_ua", "en_current_ua"]
    assert figures(result.stdout) == pytest.approx({"en_low_current_ua": 2.0, "off_current_ua": 0.5,
                                                    "off_reference_ua": 3.0, "en_current_ua": 1.5}, rel=1e-6)


def test_cli_power_down_on_window(tmp_path):
    table = power_down_table()
    table["i(ven)"] = np.where(table["time"] < 0.15e-9, 12e-6, table["i(ven)"])
    path = write_table(tmp_path / "power_down.dat", table)
    result = run_cli("power_down", path, *WINDOW_ARGUMENTS)
    assert figures(result.stdout)["en_current_ua"] == pytest.approx(1.5, rel=1e-6)
    result = run_cli("power_down", path, "--on-start", 0.0, *WINDOW_ARGUMENTS)
    assert figures(result.stdout)["en_current_ua"] == pytest.approx((0.15 * 12 + 0.75 * 0.4) / 0.9, rel=1e-5)


def test_cli_power_down_branch_names(tmp_path):
    table = power_down_table()
    renamed = {name.replace("i(", "").replace(")", "#branch") if name != "time" else name: values
               for name, values in table.items()}
    result = run_cli("power_down", write_table(tmp_path / "power_down.dat", renamed), *WINDOW_ARGUMENTS)
    assert figures(result.stdout)["off_current_ua"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("case", ["garbled_line", "missing_column", "empty_window", "absent_file"])
def test_cli_power_down_rejects_bad_input(tmp_path, case):
    table = power_down_table()
    arguments = WINDOW_ARGUMENTS
    if case == "missing_column":
        del table["i(vref_meter)"]
    path = write_table(tmp_path / "power_down.dat", table)
    if case == "garbled_line":
        lines = path.read_text().splitlines()
        lines[1200] = lines[1200].replace("e-", "x-", 1)
        path.write_text("\n".join(lines) + "\n")
    elif case == "empty_window":
        arguments = ("--low-start", LOW[0], "--low-stop", LOW[0]) + WINDOW_ARGUMENTS[4:]
    elif case == "absent_file":
        path = tmp_path / "absent.dat"
    assert_failed(run_cli("power_down", path, *arguments))


# -----------------------------------------------------------------------------
# V_CE while conducting
# -----------------------------------------------------------------------------

SLOW = Device("xdut.xslow", "xdut.slow_c", "0",           "xdut.slow_b")
FAST = Device("xdut.xfast", "xdut.fast_c", "xdut.fast_e", "xdut.fast_b")
# collector and emitter swapped in the circuit, so its V_CE is negative while on
SWAP = Device("xdut.xswap", "xdut.swap_c", "xdut.swap_e", "xdut.swap_b")

T_DEVICE = np.linspace(0.0, 1e-9, 1001)


def device_table(slow_vbe_early=0.3, bare=False):
    """SLOW has 3 V across it before 0.5 ns at slow_vbe_early, then 1 V with V_BE 0.8 V.
    FAST conducts throughout at 0.6 V, with 1.5 V from 0.7 to 0.8 ns. SWAP sits at -2.5 V."""
    t = T_DEVICE
    early = t < 0.5e-9
    pulse = (t >= 0.7e-9) & (t <= 0.8e-9)
    nodes = {
        "xdut.slow_c": np.where(early, 3.0, 1.0),
        "xdut.slow_b": np.where(early, slow_vbe_early, 0.8),
        "xdut.fast_e": np.full_like(t, 0.2),
        "xdut.fast_b": np.full_like(t, 0.8),
        "xdut.fast_c": 0.2 + np.where(pulse, 1.5, 0.6),
        "xdut.swap_e": np.full_like(t, 2.6),
        "xdut.swap_b": np.full_like(t, 3.5),
        "xdut.swap_c": 2.6 - 2.5 + 0.01 * np.sin(2e10 * t),
    }
    table = {"time": t}
    for node, values in nodes.items():
        table[node if bare else f"v({node})"] = values
    return table


@pytest.mark.parametrize("devices", [[SLOW, FAST, SWAP], [SWAP, FAST, SLOW], [FAST, SLOW]])
def test_vce_on_ignores_peak_while_off(devices):
    vce, vbe, time, device = measure.worst_vce_on(device_table(), devices)
    assert device == FAST
    assert vce == pytest.approx(1.5, abs=1e-12)
    assert vbe == pytest.approx(0.6, abs=1e-12)
    assert time == pytest.approx(0.7e-9, abs=1e-15)


@pytest.mark.parametrize("devices", [[SLOW, FAST], [FAST, SLOW]])
def test_vce_on_counts_peak_while_on(devices):
    vce, vbe, time, device = measure.worst_vce_on(device_table(slow_vbe_early=0.6), devices)
    assert device == SLOW
    assert vce == pytest.approx(3.0, abs=1e-12)
    assert vbe == pytest.approx(0.6, abs=1e-12)
    assert time == 0.0


def test_vce_on_threshold_is_inclusive():
    assert measure.worst_vce_on(device_table(slow_vbe_early=0.5), [SLOW, FAST])[0] == pytest.approx(3.0)
    assert measure.worst_vce_on(device_table(slow_vbe_early=0.499), [SLOW, FAST])[0] == pytest.approx(1.5)


def test_vce_on_peaks_of_every_device():
    peaks = measure.vce_on_peaks(device_table(), [SLOW, FAST, SWAP])
    assert [peak[3] for peak in peaks] == [SLOW, FAST, SWAP]
    assert [peak[0] for peak in peaks] == pytest.approx([1.0, 1.5, -2.49], abs=1e-4)


def test_vce_on_leaves_out_a_device_that_never_conducts():
    table = device_table()
    table["v(xdut.fast_b)"] = np.full_like(T_DEVICE, 0.6)
    assert [peak[3] for peak in measure.vce_on_peaks(table, [SLOW, FAST])] == [SLOW]


def test_vce_on_with_no_device_conducting_fails():
    table = device_table()
    table["v(xdut.slow_b)"] = np.full_like(T_DEVICE, 0.3)
    table["v(xdut.fast_b)"] = np.full_like(T_DEVICE, 0.2)
    with pytest.raises(measure.MeasureError, match="nothing to judge"):
        measure.worst_vce_on(table, [SLOW, FAST])


def test_vce_on_bare_vector_names():
    assert measure.worst_vce_on(device_table(bare=True), [SLOW, FAST])[3] == FAST


@pytest.mark.parametrize("node", ["v(xdut.slow_b)", "v(xdut.fast_c)", "v(xdut.fast_e)"])
def test_vce_on_missing_node_fails(node):
    table = device_table()
    del table[node]
    with pytest.raises(measure.MeasureError, match=re.escape(node)):
        measure.worst_vce_on(table, [SLOW, FAST])


def test_base_node_of_case_netlist():
    devices = measure.npn_devices(measure.read_netlist(CASES / "breakdown_run.sp"))
    assert [device.base for device in devices] == ["in", "xdut.xstage_a.bias", "xdut.mid",
                                                   "xdut.xstage_b.bias", "xdut.bias"]


# -----------------------------------------------------------------------------
# Device groups
# -----------------------------------------------------------------------------

# one device of each group, wired as the IP's blocks wire them
TOPOLOGY = {
    Device("xdut.xbias.xdiode_top",  "xdut.xbias.top",      "xdut.vsink",           "xdut.xbias.top"):       "bias-mirror devices",
    Device("xdut.xbias.xbuffer",     "xdut.vsink_buffer",   "xdut.xbias.ebuffer",   "xdut.vsink_buffer"):    "bias-mirror devices",
    Device("xdut.xcore.x1",          "xdut.xcore.col_a",    "xdut.xcore.drive_a",   "xdut.xcore.base_a"):    "input followers",
    Device("xdut.xcore.x2",          "xdut.xcore.col_b",    "xdut.xcore.drive_b",   "xdut.xcore.base_b"):    "input followers",
    Device("xdut.xcore.x3",          "xdut.xcore.drive_a",  "xdut.xcore.esink_a",   "xdut.vsink"):           "input-follower sinks",
    Device("xdut.xcore.x4",          "xdut.xcore.drive_b",  "xdut.xcore.esink_b",   "xdut.vsink"):           "input-follower sinks",
    Device("xdut.xcore.x5",          "xdut.xcore.tail_x",   "xdut.xcore.elow",      "xdut.xcore.drive_b"):   "lower pairs",
    Device("xdut.xcore.x6",          "xdut.collector_i_p",  "xdut.xcore.tail_x",    "xdut.xcore.upper_b"):   "upper pairs",
    Device("xdut.xbuffer_i.xfollow", "vdd",                 "out_i_p",              "xdut.xbuffer_i.base"):  "buffer followers",
    Device("xdut.xbuffer_i.xsink",   "out_i_p",             "xdut.xbuffer_i.esink", "xdut.vsink_buffer"):    "buffer sinks",
    Device("xdut.xother",            "xdut.spare_c",        "xdut.spare_e",         "xdut.spare_b"):         "other devices",
}


@pytest.mark.parametrize("order", [1, -1])
def test_device_groups_from_nets(order):
    devices = list(TOPOLOGY)[::order]
    assert measure.device_groups(devices) == [TOPOLOGY[device] for device in devices]


def test_device_groups_follow_the_named_bias_lines():
    devices = list(TOPOLOGY)
    renamed = measure.device_groups(devices, sink_bias="xdut.vsink_buffer", buffer_bias="xdut.vsink")
    swapped = {"input followers": "buffer followers", "input-follower sinks": "buffer sinks",
               "buffer followers": "input followers", "buffer sinks": "input-follower sinks"}
    # the lower and upper pairs hang on the input followers, which are now the buffer's
    expected = [swapped.get(TOPOLOGY[device], TOPOLOGY[device]) for device in devices]
    expected = [group if group not in ("lower pairs", "upper pairs") else "other devices" for group in expected]
    assert renamed == expected


def group_table(first=2.0, second=2.5):
    """Followers x1 and x2 conduct at 0.6 V with first and second V_CE at 0.2 and 0.6 ns.

    Bases sit at 0.8 V, collectors at 1 V and emitters at ground, where no
    other device sets the node, so the sinks and the lower pair never conduct."""
    t = np.linspace(0.0, 1e-9, 11)
    nodes = {node: np.zeros_like(t) for device in TOPOLOGY for node in (device.collector, device.base, device.emitter)}
    for device in TOPOLOGY:
        nodes[device.base] = np.full_like(t, 0.8)
        nodes[device.collector] = np.full_like(t, 1.0)
    for device in TOPOLOGY:
        nodes[device.emitter] = np.zeros_like(t)
    nodes["xdut.xcore.base_a"] = np.full_like(t, 0.6)
    nodes["xdut.xcore.base_b"] = np.full_like(t, 0.6)
    nodes["xdut.xcore.col_a"] = np.where(np.arange(t.size) == 2, first, 1.0)
    nodes["xdut.xcore.col_b"] = np.where(np.arange(t.size) == 6, second, 1.0)
    nodes["xdut.vsink"] = np.full_like(t, 0.3)
    table = {"time": t}
    table.update({f"v({node})": values for node, values in nodes.items() if node != "0"})
    return table


@pytest.mark.parametrize("first, second, name, time", [
    (2.0, 2.5, "xdut.xcore.x2", 0.6e-9),
    (2.5, 2.0, "xdut.xcore.x1", 0.2e-9),
])
def test_group_peaks_takes_the_worst_member(first, second, name, time):
    peaks = measure.group_peaks(group_table(first, second), list(TOPOLOGY))
    vce, vbe, when, device = peaks["input followers"]
    assert device.name == name
    assert vce == pytest.approx(2.5, abs=1e-12)
    assert vbe == pytest.approx(0.6, abs=1e-12)
    assert when == pytest.approx(time, abs=1e-15)


def test_group_peaks_in_group_order_with_silent_groups():
    peaks = measure.group_peaks(group_table(), list(TOPOLOGY)[::-1])
    assert list(peaks) == list(measure.GROUPS)
    assert peaks["input-follower sinks"] is None
    assert peaks["upper pairs"][0] == pytest.approx(1.0, abs=1e-12)
    # a group with no device is left out
    assert "upper pairs" not in measure.group_peaks(group_table(), [d for d in TOPOLOGY if d.name != "xdut.xcore.x6"])


def test_group_peaks_missing_node_fails():
    table = group_table()
    del table["v(xdut.xcore.col_b)"]
    with pytest.raises(measure.MeasureError, match=re.escape("v(xdut.xcore.col_b)")):
        measure.group_peaks(table, list(TOPOLOGY))


# -----------------------------------------------------------------------------
# Wake time
# -----------------------------------------------------------------------------

T_WAKE = np.round(np.arange(0.0, END + 1e-15, 2e-12), 15)


def settling(tau):
    """Envelope rising as 1 - exp(-(t - T_EN)/tau) from zero at T_EN."""
    return lambda t: np.where(t < T_EN, 0.0, -np.expm1(-(t - T_EN) / tau))


def steady(t):
    return np.ones_like(t)


def wake_table(envelope_i=steady, envelope_q=steady, quadrature=lambda t: np.full_like(t, 90.0)):
    """Differential 3 f0 outputs with envelopes, Q leading I by quadrature(t) degrees,
    on a 1.2 V common mode with fundamental and 2 f0 leakage."""
    t = T_WAKE
    w = 2 * np.pi * F0
    leak = 0.02 * np.cos(w * t + 0.3) + 0.01 * np.cos(2 * w * t)
    differential = {
        measure.CHANNELS[0]: LEVEL_I * envelope_i(t) * np.cos(3 * w * t + 0.7) + leak,
        measure.CHANNELS[1]: LEVEL_Q * envelope_q(t) * np.cos(3 * w * t + 0.7 + np.radians(quadrature(t))) + leak,
    }
    table = {"time": t}
    for (positive, negative), wave in differential.items():
        table[positive] = 1.2 + 0.05 * np.cos(w * t) + wave / 2
        table[negative] = 1.2 + 0.05 * np.cos(w * t) - wave / 2
    return table


def wake_of(table, settle=SETTLE):
    return measure.wake_time(table, F0, T_EN, *settle)


def analytic(tau):
    """Time for 1 - exp(-t/tau) to reach the -1 dB edge."""
    return -tau * math.log(1 - EDGE)


def test_period_harmonics_match_harmonic():
    t = T_WAKE
    v = wake_table(settling(2e-9))["v(out_i_p)"]
    phasors = measure.period_harmonics(t, v, F0, 3, T_EN, 40)
    for index in (0, 7, 39):
        start = T_EN + index * PERIOD
        assert phasors[index] == pytest.approx(measure.harmonic(t, v, F0, 3, start, start + PERIOD), abs=1e-12)


def test_steady_outputs_wake_at_once():
    result = wake_of(wake_table())
    assert result.time == 0.0
    # linear interpolation of 2 ps samples loses about 0.8% at 24 GHz
    assert result.amplitude_i == pytest.approx(LEVEL_I, rel=1e-2)
    assert result.amplitude_q == pytest.approx(LEVEL_Q, rel=1e-2)
    assert result.quadrature_deg == pytest.approx(90.0, abs=0.05)


@pytest.mark.parametrize("tau", [1e-9, 2e-9, 4e-9])
def test_wake_of_exponential_rise(tau):
    result = wake_of(wake_table(settling(tau), settling(tau)))
    assert result.time == pytest.approx(analytic(tau), abs=PERIOD)


def test_wake_doubles_with_tau():
    short = wake_of(wake_table(settling(2e-9), settling(2e-9))).time
    long = wake_of(wake_table(settling(4e-9), settling(4e-9))).time
    assert long / short == pytest.approx(2.0, rel=0.05)


@pytest.mark.parametrize("tau_i, tau_q", [(1e-9, 2.5e-9), (2.5e-9, 1e-9)])
def test_later_channel_sets_the_time(tau_i, tau_q):
    result = wake_of(wake_table(settling(tau_i), settling(tau_q)))
    assert result.time == pytest.approx(analytic(2.5e-9), abs=PERIOD)


def test_channel_order_gives_one_time():
    first = wake_of(wake_table(settling(1e-9), settling(2.5e-9))).time
    second = wake_of(wake_table(settling(2.5e-9), settling(1e-9))).time
    assert first == pytest.approx(second, abs=1e-15)


@pytest.mark.parametrize("lead", [90.0, -90.0])
def test_quadrature_step_after_amplitude_sets_the_time(lead):
    # amplitude within 1 dB 1.1 ns after en, quadrature 10 deg off until 5 ns after en
    step = T_EN + 5e-9
    result = wake_of(wake_table(settling(0.5e-9), settling(0.5e-9),
                             lambda t: np.where(t < step, lead + 10.0, lead)))
    assert result.time == pytest.approx(5e-9, abs=1e-15)
    assert result.quadrature_deg == pytest.approx(lead, abs=0.05)


def test_quadrature_decay_sets_the_time():
    # 10 deg off, decaying with 2 ns, is inside 2 deg after 2 ns * ln 5
    offset = settling(2e-9)
    result = wake_of(wake_table(settling(0.5e-9), settling(0.5e-9), lambda t: 100.0 - 10.0 * offset(t)))
    assert result.time == pytest.approx(2e-9 * math.log(5.0), abs=PERIOD)


def test_quadrature_settles_across_180_degrees():
    result = wake_of(wake_table(quadrature=lambda t: 179.9 + 0.2 * (np.floor(t * F0) % 2)))
    assert result.time == 0.0
    assert abs(result.quadrature_deg) == pytest.approx(180.0, abs=1e-3)


def test_wake_at_edge_of_settled_window():
    step = SETTLE[0]
    table = wake_table(quadrature=lambda t: np.where(t < step, 100.0, 90.0))
    assert wake_of(table).time == pytest.approx(step - T_EN, abs=1e-15)
    # the last period off its value now ends inside the settled window
    with pytest.raises(measure.MeasureError, match="after the settled window"):
        wake_of(table, (step - 0.5 * PERIOD, SETTLE[1]))


@pytest.mark.parametrize("case", ["amplitude_ramp", "quadrature_ramp", "q_ramp_only"])
def test_output_that_never_settles_fails(case):
    ramp = lambda t: 0.5 + 0.5 * t / END  # noqa: E731
    tables = {
        "amplitude_ramp":  wake_table(ramp, ramp),
        "quadrature_ramp": wake_table(quadrature=lambda t: 90.0 + 1e9 * t),
        "q_ramp_only":     wake_table(envelope_q=ramp),
    }
    with pytest.raises(measure.MeasureError, match="never settled"):
        wake_of(tables[case])


@pytest.mark.parametrize("dead", ["i", "q"])
def test_dead_output_fails(dead):
    off = lambda t: np.zeros_like(t)  # noqa: E731
    table = wake_table(off, steady) if dead == "i" else wake_table(steady, off)
    with pytest.raises(measure.MeasureError, match="dead"):
        wake_of(table)


def test_settled_window_needs_three_periods():
    assert wake_of(wake_table(), (SETTLE[1] - 3 * PERIOD, SETTLE[1])).time == 0.0
    with pytest.raises(measure.MeasureError, match="at least 3"):
        wake_of(wake_table(), (SETTLE[1] - 2 * PERIOD, SETTLE[1]))


@pytest.mark.parametrize("settle", [(44e-9, 40e-9), (0.5e-9, 4e-9), (40e-9, 46e-9)])
def test_bad_settled_window_fails(settle):
    with pytest.raises(measure.MeasureError):
        wake_of(wake_table(), settle)


@pytest.mark.parametrize("pin", measure.PINS + ("time",))
def test_wake_missing_column_fails(pin):
    table = wake_table()
    del table[pin]
    with pytest.raises(measure.MeasureError, match="absent"):
        wake_of(table)


# -----------------------------------------------------------------------------
# Wake bench
# -----------------------------------------------------------------------------

HEADER = CASES / "wake_header.spice"
CELLS  = CASES / "wake_cells.spice"

OUTPUTS = ["v(out_i_p)", "v(out_i_n)", "v(out_q_p)", "v(out_q_n)"]
# terminals of the case cells' npn13G2 under xdut, ground and outputs aside
NODES = ["v(xdut.vsink)", "v(xdut.collector_i_p)", "v(in_i_p)", "v(xdut.xcore.tail)", "v(vdd)",
         "v(xdut.tank_i_p)", "v(xdut.vsink_buffer)", "v(xdut.tank_q_p)"]


@pytest.fixture()
def composed(tmp_path):
    return wake.compose(tmp_path, HEADER, CELLS)


def control_lines(text):
    return text[text.index(".control"):text.index(".endc")].splitlines()


def test_deck_finds_the_devices_under_xdut(composed):
    devices = composed[0]
    assert [device.name for device in devices] == [
        "xdut.xbias.xdiode", "xdut.xcore.xcell", "xdut.xbuffer_i.xfollow", "xdut.xbuffer_i.xsink",
        "xdut.xbuffer_q.xfollow", "xdut.xbuffer_q.xsink"]


@pytest.mark.parametrize("run, table", [(2, wake.WAKE_TABLE), (3, wake.OFF_TABLE)])
def test_deck_saves_outputs_and_npn_nodes_alone(composed, run, table):
    vectors, text = composed[1], composed[run]
    assert vectors == OUTPUTS + NODES
    control = control_lines(text)
    saved = [vector for line in control if line.startswith("save ") for vector in line.split()[1:]]
    assert saved == OUTPUTS + NODES
    written = [line.split() for line in control if line.startswith("wrdata")]
    assert written == [["wrdata", table] + OUTPUTS + NODES]
    # the mixer quads' devices and the supply current stay out
    assert "xload" not in text and "i(" not in "\n".join(control)


@pytest.mark.parametrize("run, title, source, tran", [
    (2, "* wake", "ven en 0 pwl(0 0 1n 0 1.1n 0.9)", "tran 3p 58n 0 3p"),
    (3, "* turn-off", "ven en 0 pwl(0 0.9 2n 0.9 2.1n 0)", "tran 3p 27n 0 3p"),
])
def test_deck_fixture(composed, tmp_path, run, title, source, tran):
    text = composed[run]
    lines = text.splitlines()
    assert lines[0].startswith(title)
    assert re.findall(r'(?m)^\.include "(.*)"$', text) == [
        str(HEADER), str(CELLS), str(ROOT / "benches" / "dut_loads.spice"), str(ROOT / "benches" / "sine_inputs.spice")]
    assert "vdd vdd 0 {vdd}" in lines
    assert ".param f_in=8e+09 q_lag_deg=90 in_amp=0.15" in lines
    assert [line for line in lines if line.startswith("ven ")] == [source]
    assert tran in control_lines(text)
    assert lines[-1] == ".end"
    # the deck read back is the one left in the run folder
    assert (tmp_path / wake.DECK).read_text() == wake.deck(HEADER, CELLS)


def test_bench_windows_match_the_en_steps():
    times = [float(value[:-1]) * 1e-9 for value in re.findall(r"[\d.]+n", wake.en_source(wake.T_EN, True))]
    assert times[0] == pytest.approx(wake.T_EN)
    assert wake.T_EN < wake.SETTLE_START < wake.SETTLE_STOP <= wake.WAKE_STOP
    assert wake.T_OFF < wake.OFF_STOP
    assert ((wake.SETTLE_START - wake.T_EN) * wake.F0) == pytest.approx(round((wake.SETTLE_START - wake.T_EN) * wake.F0))
    assert not hasattr(wake, "TIMEOUT_S")


def test_deck_without_the_cells_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.read_text().replace("xcell   collector_i_p in_i_p tail gnd npn13G2 Nx=1",
                                               "xcell   collector_i_p in_i_p tail gnd npn_other Nx=1"))
    with pytest.raises(measure.MeasureError, match="npn_other"):
        wake.compose(tmp_path, HEADER, cells)


@pytest.mark.parametrize("stop", [wake.WAKE_STOP, wake.OFF_STOP])
def test_short_or_missing_run_fails(tmp_path, stop):
    t = np.linspace(0.0, 0.99 * stop, 101)
    table = {"time": t, **{pin: np.zeros_like(t) for pin in measure.PINS}}
    with pytest.raises(measure.MeasureError, match="before"):
        wake.read_run(write_table(tmp_path / "short.dat", table), stop)
    with pytest.raises(measure.MeasureError, match="cannot read"):
        wake.read_run(tmp_path / "absent.dat", stop)


@pytest.mark.parametrize("wake_first", [True, False])
def test_worst_groups_over_both_runs(wake_first):
    low, high = group_table(2.0, 2.5), group_table(3.0, 1.0)
    runs = {"wake": low, "turn-off": high} if wake_first else {"turn-off": high, "wake": low}
    worst = wake.worst_groups(runs, list(TOPOLOGY))
    vce, vbe, time, device, run = worst["input followers"]
    assert (vce, device.name, run) == (pytest.approx(3.0), "xdut.xcore.x1", "turn-off")
    assert time == pytest.approx(0.2e-9, abs=1e-15)
    assert worst["input-follower sinks"] is None


def test_worst_groups_with_nothing_conducting_fails():
    table = group_table()
    for node in list(table):
        if node != "time":
            table[node] = np.zeros_like(table[node])
    with pytest.raises(measure.MeasureError, match="nothing to judge"):
        wake.worst_groups({"wake": table, "turn-off": table}, list(TOPOLOGY))


def test_report_lists_every_group_in_order():
    worst = wake.worst_groups({"wake": group_table(), "turn-off": group_table()}, list(TOPOLOGY)[::-1])
    settled = measure.Wake(30e-9, 0.33, 0.32, 90.0)
    lines = wake.report(settled, worst, len(TOPOLOGY)).splitlines()
    named = [group for line in lines[2:] for group in measure.GROUPS if line.split("   ", 1)[1].startswith(group + " ")]
    assert named == list(measure.GROUPS)
    assert "input-follower sinks  never conducts" in lines[3]
    assert "2.5000 V at V_BE 0.600 V, wake run 0.60 ns, xdut.xcore.x2" in lines[2]


def test_still_active_at_the_end_of_the_run():
    table = group_table()
    devices = list(TOPOLOGY)
    # the followers conduct with 1 V on their collectors and 0.6 V on their bases
    assert {device.name for device in wake.still_active(table, devices, span=0.15e-9)} >= {"xdut.xcore.x1", "xdut.xcore.x2"}
    # a diode-connected device conducts with V_CE = V_BE and is never active
    assert "xdut.xbias.xdiode_top" not in [device.name for device in wake.still_active(table, devices)]
    for device in devices:
        table[f"v({device.base})"] = np.zeros_like(table["time"])
    assert wake.still_active(table, devices) == []


def test_turn_off_still_active_fails(monkeypatch):
    monkeypatch.setattr(wake, "wake_time", lambda *arguments: measure.Wake(30e-9, 0.3, 0.3, 90.0))
    with pytest.raises(measure.MeasureError, match="still active"):
        wake.figures(group_table(), group_table(), list(TOPOLOGY))
