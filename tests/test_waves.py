import math

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import waves
from tables import write_table


def test_table_reads_complex_and_real_columns(tmp_path):
    frequency = np.array([1e3, 1e4, 1e5])
    write_table(tmp_path / "t.txt", "frequency", frequency, {"v(a)": np.array([1 + 2j, 3 - 1j, 0.5j]), "i(vz)": np.array([1.0, 2.0, 3.0])})
    table = waves.read_table(tmp_path / "t.txt")
    assert np.allclose(table["frequency"], frequency)
    assert np.allclose(table["v(a)"], [1 + 2j, 3 - 1j, 0.5j])
    assert np.allclose(table["i(vz)"], [1, 2, 3])


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 1\n1 x\n", "time v(a)\n0 1 2\n1 2 3\n", "time v(a)\n0 1\n1 nan\n"])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "t.txt").write_text(text)
    with pytest.raises(waves.MeasureError):
        waves.read_table(tmp_path / "t.txt")


def test_missing_table_and_vector_fail(tmp_path):
    with pytest.raises(waves.MeasureError):
        waves.read_table(tmp_path / "none.txt")
    with pytest.raises(waves.MeasureError):
        waves.column({"time": np.zeros(2)}, "v(out)")


def test_sine_fit_finds_amplitude_phase_and_offset():
    time = np.sort(np.random.default_rng(7).uniform(0, 50e-6, 4000))
    values = 2.5e-3 * np.sin(2 * math.pi * 100e3 * time + 0.7) + 0.3
    amplitude, phase, offset = waves.sine_fit(time, values, 100e3, 10e-6, 40e-6)
    assert amplitude == pytest.approx(2.5e-3, rel=1e-3)
    assert phase == pytest.approx(0.7, abs=2e-3)
    assert offset == pytest.approx(0.3, abs=1e-6)


def test_sine_fit_window_outside_run_fails():
    time = np.linspace(0, 10e-6, 100)
    with pytest.raises(waves.MeasureError):
        waves.sine_fit(time, np.sin(time), 100e3, 5e-6, 20e-6)


def test_thd_of_known_harmonics():
    time = np.linspace(0, 80e-6, 20001)
    omega = 2 * math.pi * 100e3
    values = np.sin(omega * time) + 0.01 * np.sin(2 * omega * time + 0.3) + 0.003 * np.sin(3 * omega * time)
    expected = 10 * math.log10(0.01 ** 2 + 0.003 ** 2)
    assert waves.thd_dbc(time, values, 100e3, 20e-6, 6) == pytest.approx(expected, abs=0.05)


def test_thd_needs_whole_periods():
    time = np.linspace(0, 80e-6, 2001)
    with pytest.raises(waves.MeasureError):
        waves.thd_dbc(time, np.sin(time), 100e3, 20e-6, 2.5)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 100e-6, 100001)
    start, tau = 10e-6, 5e-6
    values = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / tau))
    assert waves.settle_time(time, values, start, 0.05, 10e-6) == pytest.approx(tau * math.log(20), rel=1e-3)


def test_settle_time_fails_when_unsettled():
    time = np.linspace(0, 10e-6, 1001)
    values = np.where(time < 9.5e-6, 1.0, 2.0)
    with pytest.raises(waves.NotSettled):
        waves.settle_time(time, values, 1e-6, 0.05, 1e-6)
    assert waves.settle_time(time, values, 1e-6, 0.05, 0.4e-6) == pytest.approx(8.5e-6, abs=2e-8)


def two_pole(frequency, dc=100.0, first=1e4, second=5e6):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def injections(forward_gain, source, load):
    """What the double injections read on a loop with forward gain H, driver
    impedances Zs and load admittances Y (each of shape (frequencies, n, n))."""
    unit = np.eye(forward_gain.shape[1])
    voltage_forward = np.linalg.solve(unit + forward_gain + source @ load, np.broadcast_to(unit, forward_gain.shape))
    voltage_returned = voltage_forward - unit
    node = np.linalg.solve(load + np.linalg.solve(source, forward_gain + unit), np.broadcast_to(unit, forward_gain.shape))
    return voltage_returned, voltage_forward, node, load @ node


def loop(frequency, coupling=0.3, second=5e6):
    """An unequal two-break loop, its loads and its true loop-gain matrix."""
    h = two_pole(frequency, second=second)[:, None, None]
    forward_gain = h * np.array([[1.0, coupling], [0.1, 0.7]])
    source = np.broadcast_to(np.array([[2e3, 100.0], [0.0, 3e3]]), forward_gain.shape).astype(complex)
    capacitance = 1j * 2 * math.pi * frequency[:, None, None] * 1e-12
    load = (1 / 50e3 + capacitance) * np.eye(2) + np.array([[0, -1e-6], [-1e-6, 0]])
    true = np.linalg.solve(np.eye(2) + source @ load, forward_gain)
    return forward_gain, source, load, true


def test_loop_gains_of_an_unequal_two_break_loop():
    frequency = np.logspace(3, 9, 61)
    forward_gain, source, load, true = loop(frequency)
    found = waves.loop_gains(*injections(forward_gain, source, load))
    expected = np.sort_complex(np.linalg.eigvals(true))
    assert np.allclose(np.sort_complex(found), expected, rtol=1e-6)
    # the first eigen-loop is the one that starts largest
    assert abs(found[0, 0]) > abs(found[0, 1])


def test_loop_gains_of_one_break_match_middlebrook():
    frequency = np.logspace(3, 9, 61)
    h, zs, zl = two_pole(frequency), 2e3, 20e3
    shape = (len(frequency), 1, 1)
    runs = injections(h.reshape(shape), np.full(shape, zs, complex), np.full(shape, 1 / zl, complex))
    found = waves.loop_gains(*runs)[:, 0]
    assert np.allclose(found, h * zl / (zs + zl), rtol=1e-9)
    # returned and forward swapped give another answer
    assert not np.allclose(waves.loop_gains(runs[1], runs[0], runs[2], runs[3])[:, 0], h * zl / (zs + zl), rtol=1e-3)


def test_loop_gains_refuse_unequal_runs():
    with pytest.raises(waves.MeasureError):
        waves.loop_gains(np.ones((3, 2, 2)), np.ones((3, 2, 2)), np.ones((3, 2, 2)), np.ones((3, 1, 1)))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(2, 10, 801)
    gain = two_pole(frequency, second=1e6)
    crossover = brentq(lambda f: abs(two_pole(f, second=1e6)) - 1, 1e4, 1e8)
    expected = 180 + math.degrees(np.angle(two_pole(crossover, second=1e6)))
    margin, found = waves.phase_margin(frequency, gain)
    assert found == pytest.approx(crossover, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.3)
    assert 45 < margin < 60


def test_phase_margin_refuses_a_wrong_sign_and_a_loop_that_never_crosses():
    frequency = np.logspace(2, 10, 801)
    with pytest.raises(waves.MeasureError):
        waves.phase_margin(frequency, -two_pole(frequency))
    with pytest.raises(waves.MeasureError):
        waves.phase_margin(frequency, 1e6 + 0 * frequency)
    with pytest.raises(waves.MeasureError):
        waves.phase_margin(frequency, 0.5 * two_pole(frequency) / 100)


def test_report_marks_a_missing_figure_failed(capsys):
    waves.report(good=1.5, bad=math.nan)
    assert capsys.readouterr().out.split("\n")[:2] == ["good = 1.5", "bad = failed"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_margin_in_both_orders(order):
    frequency = np.logspace(2, 10, 801)
    loops = np.stack([two_pole(frequency, second=1e6), two_pole(frequency, second=20e6)], axis=1)[:, order]
    margin, _ = waves.worst_margin(frequency, loops)
    assert margin == pytest.approx(waves.phase_margin(frequency, two_pole(frequency, second=1e6))[0], abs=1e-9)


def test_worst_margin_skips_a_loop_below_one():
    frequency = np.logspace(2, 10, 801)
    loops = np.stack([two_pole(frequency, second=20e6), 0.1 * two_pole(frequency, second=1e6) / 100], axis=1)
    assert waves.worst_margin(frequency, loops)[0] == pytest.approx(waves.phase_margin(frequency, loops[:, 0])[0])
