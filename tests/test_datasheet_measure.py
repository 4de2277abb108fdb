import math

import numpy as np
import pytest

from datasheet import measure
from measure import waves


def vcm_log(points, fallback_at=None):
    lines = ["replica_n_vsg_mv = 443.0", "replica_p_vsg_mv = 443.0", "out_cm_error_mv = 3.3", "in_cm_error_mv = 0.5"]
    for vcm, gain, replica in points:
        lines.append(f"vcm_point {vcm:.3f}")
        if vcm == fallback_at:
            lines.append("Note: Transient op started")
        lines.append(f"vcm_state {vcm:.3f} {replica} {replica} 2.0 0.4")
        lines.append(f"vcm_gain {vcm:.3f} {gain}")
    return "\n".join(lines) + "\n"


SWEEP = [(0.30, 44.0, 443.0), (0.35, 47.0, 443.0), (0.40, 50.0, 443.0), (0.45, 52.0, 443.0), (0.50, 55.0, 443.0)]


def test_vcm_range_is_the_run_around_the_bias():
    points = measure.vcm_points(vcm_log(SWEEP))
    assert measure.vcm_range(points) == (0.35, 0.45, False, False)
    assert measure.vcm_range(points[::-1]) == (0.35, 0.45, False, False)


def test_vcm_range_stops_at_a_point_that_is_not_powered():
    sweep = [(0.30, 50.0, 443.0), (0.35, 50.0, 5.0), (0.40, 50.0, 443.0), (0.45, 50.0, 443.0), (0.50, 50.0, 443.0)]
    assert measure.vcm_range(measure.vcm_points(vcm_log(sweep))) == (0.40, 0.50, False, True)
    assert measure.vcm_range(measure.vcm_points(vcm_log(sweep, fallback_at=0.45))) == (0.40, 0.40, False, False)


def test_vcm_range_ignores_a_good_island_beyond_a_gap():
    sweep = [(0.30, 50.0, 443.0), (0.35, 60.0, 443.0), (0.40, 50.0, 443.0), (0.45, 50.0, 443.0)]
    assert measure.vcm_range(measure.vcm_points(vcm_log(sweep))) == (0.40, 0.45, False, True)


def test_vcm_range_fails_when_the_bias_point_fails():
    sweep = [(0.35, 50.0, 443.0), (0.40, 45.0, 443.0), (0.45, 50.0, 443.0)]
    with pytest.raises(waves.MeasureError, match="does not hold"):
        measure.vcm_range(measure.vcm_points(vcm_log(sweep)))


def test_garbled_vcm_sweep_fails():
    text = vcm_log(SWEEP)
    with pytest.raises(waves.MeasureError, match="no VCM sweep"):
        measure.vcm_points(text.replace("vcm_point", "vcm_spot"))
    with pytest.raises(waves.MeasureError, match="lacks"):
        measure.vcm_points(text.replace("vcm_gain 0.400 50.0\n", ""))
    with pytest.raises(waves.MeasureError, match="unreadable"):
        measure.vcm_points(text.replace("vcm_gain 0.400 50.0", "vcm_gain 0.400 fifty"))
    with pytest.raises(waves.MeasureError, match="names"):
        measure.vcm_points(text.replace("vcm_gain 0.400", "vcm_gain 0.450"))


def test_admittance_gives_conductance_and_capacitance():
    frequency = np.logspace(4, 7, 31)
    values = -4e-6 + 2j * math.pi * frequency * 1.7e-12
    conductance, capacitance = measure.admittance(frequency, values, 1e6)
    assert conductance == pytest.approx(-4e-6, rel=1e-6)
    assert capacitance == pytest.approx(1.7e-12, rel=1e-6)


def test_bandwidth_of_one_pole_and_of_a_peak():
    frequency = np.logspace(2, 8, 601)
    corner, peaking = measure.bandwidth(frequency, 50 / (1 + 1j * frequency / 2.5e6))
    assert corner == pytest.approx(2.5e6, rel=0.005)
    assert peaking == pytest.approx(0, abs=1e-3)
    s = 1j * frequency / 3e6
    corner, peaking = measure.bandwidth(frequency, 50 / (1 + 0.5 * s + s * s))
    assert peaking == pytest.approx(20 * math.log10(1 / (0.5 * math.sqrt(1 - 0.0625))), rel=0.01)
    assert corner > 3e6
    with pytest.raises(waves.MeasureError, match="never falls"):
        measure.bandwidth(frequency, 50 / (1 + 1j * frequency / 1e9))


def table(columns, frequency):
    return {"frequency": frequency, **columns}


def test_cmrr_curve_and_its_mismatch():
    frequency = np.logspace(2, 7, 101)
    gain = 50 / (1 + 1j * frequency / 2.5e6)
    leak = 1e-4 * (1 + 1j * frequency / 1e5)
    _, magnitude, rejection = measure.cmrr_curve(table({"differential": gain}, frequency), table({"common": leak}, frequency))
    assert magnitude[0] == pytest.approx(50, rel=1e-3)
    expected = 20 * np.log10(np.abs(gain) / np.abs(leak))
    assert np.allclose(rejection, expected)
    assert rejection[0] == pytest.approx(20 * math.log10(5e5), abs=0.01)
    with pytest.raises(waves.MeasureError, match="different frequencies"):
        measure.cmrr_curve(table({"differential": gain}, frequency), table({"common": leak[:-1]}, frequency[:-1]))


def test_psrr_refers_the_differential_path_to_the_input():
    frequency = np.logspace(2, 8, 61)
    gain = np.full(61, 50.0 + 0j)
    supply = {"differential": np.full(61, 5e-5 + 0j), "common": np.full(61, 1e-2 + 0j)}
    _, differential, common = measure.psrr_curves(table({"differential": gain}, frequency), table(supply, frequency))
    assert differential[0] == pytest.approx(120.0, abs=1e-9)
    assert common[0] == pytest.approx(40.0, abs=1e-9)
    supply["common"][3] = 0
    with pytest.raises(waves.MeasureError, match="zero"):
        measure.psrr_curves(table({"differential": gain}, frequency), table(supply, frequency))


def test_imbalance_points_keep_their_order_and_fail_garbled():
    text = "replica_n_vsg_mv = 443\nimbalance_point -0.01 50 49 0.001 0.002\nimbalance_point 0.01 50 48 0.003 0.004\n"
    points = measure.imbalance_points(text)
    assert points == [[-0.01, 50, 49, 0.001, 0.002], [0.01, 50, 48, 0.003, 0.004]]
    with pytest.raises(waves.MeasureError, match="4 values"):
        measure.imbalance_points("imbalance_point 0.01 50 48 0.003\n")
    with pytest.raises(waves.MeasureError, match="zero"):
        measure.imbalance_points("imbalance_point 0.01 50 48 0 0.004\n")
    with pytest.raises(waves.MeasureError, match="no imbalance"):
        measure.imbalance_points("replica_n_vsg_mv = 443\n")


def tone_table(second_dbc, amplitude=0.3, input_peak=6e-3):
    time = np.linspace(0, 30e-6, 6001)
    phase = 2 * math.pi * 100e3 * time
    second = amplitude * 10 ** (second_dbc / 20)
    output = amplitude * np.sin(phase) + second * np.sin(2 * phase)
    return {"time": time, "v(outp)": 0.4 + output / 2, "v(outn)": 0.4 - output / 2,
            "v(tissue_p)": input_peak * np.sin(phase), "v(tissue_n)": np.zeros_like(time)}


def test_distortion_of_a_known_second_harmonic():
    thd, out_peak, in_peak = measure.distortion(tone_table(-40.0))
    assert thd == pytest.approx(-40.0, abs=0.05)
    assert out_peak == pytest.approx(0.3, rel=1e-3)
    assert in_peak == pytest.approx(6e-3, rel=1e-3)
    assert measure.distortion(tone_table(-60.0))[0] == pytest.approx(-60.0, abs=0.1)


def test_distortion_fails_on_a_short_run():
    short = {name: values[:2000] for name, values in tone_table(-40.0).items()}
    with pytest.raises(waves.MeasureError, match="outside"):
        measure.distortion(short)


def states_table(swap=False):
    time = np.linspace(0, 22e-6, 2201)
    vdd = np.full_like(time, 1.2)
    pad = np.where(time < 4e-6, 1.2, 0.0)
    tone = np.where((time > 7.2e-6) & (time < 12e-6), 1.2, 0.0)
    short = np.where(time > 17.2e-6, 1.2, 0.0)
    if swap:
        tone, short = short, tone
    power = np.select([time < 4e-6, time < 12e-6, time < 17e-6], [0.9e-3, 0.8e-3, 0.7e-3], 0.6e-3)
    return {"time": time, "supply_power": power, "v(xrig.vdd)": vdd,
            "v(xrig.xdut.xcore.xtest.pad_gate_p)": pad, "v(xrig.xdut.xcore.xtest.pad_gate_n)": pad,
            "v(xrig.xdut.xcore.xtest.tone_gate)": tone, "v(xrig.xdut.xcore.xtest.short_gate)": short}


def test_state_powers_read_each_window():
    powers = measure.state_powers(states_table())
    assert powers["normal"] == pytest.approx(0.9e-3)
    assert powers["tone"] == pytest.approx(0.8e-3)
    assert powers["gap"] == pytest.approx(0.7e-3)
    assert powers["short"] == pytest.approx(0.6e-3)


def test_state_powers_refuse_the_wrong_gates():
    with pytest.raises(waves.MeasureError, match="TONE"):
        measure.state_powers(states_table(swap=True))


def test_noise_figures_of_a_flat_spectrum():
    frequency = np.logspace(2, 7, 101)
    figures = measure.noise_figures({"frequency": frequency, "inoise_spectrum": np.full(101, 10e-9)})
    assert figures["vn_100k"] == pytest.approx(10.0, rel=1e-9)
    assert figures["vn_int_uv"] == pytest.approx(10e-9 * math.sqrt(1.2e6 - 1e3) * 1e6, rel=1e-6)
    assert figures["vn_int_wide_uv"] == pytest.approx(10e-9 * math.sqrt(1.2e6 - 100) * 1e6, rel=1e-6)
    with pytest.raises(waves.MeasureError, match="zero"):
        measure.noise_figures({"frequency": frequency, "inoise_spectrum": np.zeros(101)})
