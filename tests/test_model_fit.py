import math
from pathlib import Path

import numpy as np
import pytest

from measure.waves import MeasureError
from model import bench, fit

CASES = Path(__file__).parent / "cases" / "model"
FREQUENCY = np.logspace(3, math.log10(30e6), 90)


def butterworth(frequency, gain, corner):
    return fit.second_order(frequency, gain, corner, 1 / math.sqrt(2))


def test_two_poles_of_each_stage_come_back_with_their_sign():
    transconductance = fit.second_order(FREQUENCY, -1.94e-3, 12e6, 0.66)
    gm, f_gm, q_gm = fit.fit_section(FREQUENCY, transconductance)
    assert gm == pytest.approx(-1.94e-3, rel=1e-4)
    assert f_gm == pytest.approx(12e6, rel=1e-3)
    assert q_gm == pytest.approx(0.66, rel=1e-3)
    transresistance = 25.8e3 / ((1 + 1j * FREQUENCY / 3e6) * (1 + 1j * FREQUENCY / 40e6))
    rt, f_rt, q_rt = fit.fit_section(FREQUENCY, transresistance)
    assert rt == pytest.approx(25.8e3, rel=1e-4)
    assert f_rt == pytest.approx(math.sqrt(3e6 * 40e6), rel=1e-3)
    assert q_rt == pytest.approx(math.sqrt(3e6 * 40e6) / 43e6, rel=1e-3)


def test_a_stage_in_quadrature_is_refused():
    with pytest.raises(MeasureError, match="deg at 10 kHz"):
        fit.fit_section(FREQUENCY, 1j * fit.second_order(FREQUENCY, 1.0, 12e6, 0.66))


def test_a_sweep_short_of_the_fit_band_is_refused():
    short = FREQUENCY[FREQUENCY < 5e6]
    with pytest.raises(MeasureError, match="cover"):
        fit.fit_section(short, fit.second_order(short, 1.0, 12e6, 0.66))


@pytest.mark.parametrize("damage", ["nan", "zero", "short"])
def test_garbled_stage_response_is_refused(damage):
    response = fit.second_order(FREQUENCY, 25.8e3, 11e6, 0.25)
    frequency = FREQUENCY
    if damage == "nan":
        response[40] = np.nan
    elif damage == "zero":
        response[40] = 0
    else:
        frequency, response = frequency[:5], response[:5]
    with pytest.raises(MeasureError):
        fit.fit_section(frequency, response)


def test_comparison_of_two_equal_poles():
    response = butterworth(FREQUENCY, 50.0, 3e6)
    found = fit.compare(FREQUENCY, response, response)
    assert found["bw_ratio"] == pytest.approx(1.0, abs=1e-12)
    assert found["bw_mhz"] == pytest.approx(3.0, rel=2e-3)
    x = 1 / 3
    assert found["gain_1m"] == pytest.approx(50.0 / math.sqrt(1 + x ** 4), rel=2e-3)
    assert found["phase_1m_deg"] == pytest.approx(-math.degrees(math.atan2(math.sqrt(2) * x, 1 - x * x)), abs=0.1)
    x = 10 / 3
    assert found["model_gain_10m"] == pytest.approx(50.0 / math.sqrt(1 + x ** 4), rel=1e-2)
    assert found["model_phase_10m_deg"] == pytest.approx(-math.degrees(math.atan2(math.sqrt(2) * x, 1 - x * x)), abs=0.2)


@pytest.mark.parametrize("shift", [0.8, 1.2])
def test_a_pole_twenty_percent_off_leaves_the_ten_percent_window(shift):
    # The specification's agreement of the -3 dB bandwidth is within 10%.
    transistors = butterworth(FREQUENCY, 50.0, 3e6)
    found = fit.compare(FREQUENCY, butterworth(FREQUENCY, 50.0, 3e6 * shift), transistors)
    assert found["bw_ratio"] == pytest.approx(shift, rel=3e-3)
    x = 1 / 3
    assert found["gain_error_1m_pct"] == pytest.approx(100 * (math.sqrt(1 + x ** 4) / math.sqrt(1 + (x / shift) ** 4) - 1),
                                                       abs=0.1)
    assert (found["phase_error_1m_deg"] > 0) == (shift > 1)
    assert not 0.9 <= found["bw_ratio"] <= 1.1


@pytest.mark.parametrize("shift", [0.8, 1.2])
def test_stage_fits_rebuild_the_macro_and_a_moved_pole_shows(shift):
    transconductance = fit.second_order(FREQUENCY, -1.94e-3, 12e6, 0.66)
    transresistance = fit.second_order(FREQUENCY, -25.8e3, 11e6, 0.25)
    transistors = transconductance * transresistance
    gm, f_gm, q_gm = fit.fit_section(FREQUENCY, transconductance)
    rt, f_rt, q_rt = fit.fit_section(FREQUENCY, transresistance)
    model = fit.second_order(FREQUENCY, gm, f_gm, q_gm) * fit.second_order(FREQUENCY, rt, f_rt, q_rt)
    assert fit.compare(FREQUENCY, model, transistors)["bw_ratio"] == pytest.approx(1.0, abs=1e-3)
    moved = fit.second_order(FREQUENCY, gm, f_gm, q_gm) * fit.second_order(FREQUENCY, rt, f_rt * shift, q_rt)
    assert not 0.9 <= fit.compare(FREQUENCY, moved, transistors)["bw_ratio"] <= 1.1


def test_bandwidth_of_one_pole():
    assert fit.bandwidth(FREQUENCY, 50.0 / (1 + 1j * FREQUENCY / 2e6)) == pytest.approx(2e6, rel=2e-3)
    with pytest.raises(MeasureError, match="never falls"):
        fit.bandwidth(FREQUENCY, np.full(len(FREQUENCY), 50.0 + 0j))


def test_phase_runs_on_past_minus_180_degrees():
    response = 50.0 / (1 + 1j * FREQUENCY / 1e6) ** 3
    assert fit.phase_at(FREQUENCY, response, 10e6) == pytest.approx(-3 * math.degrees(math.atan(10)), abs=0.2)


def test_noise_corner_and_white_density_come_back():
    frequency = np.logspace(3, 6.5, 36)
    white, corner = fit.fit_noise(frequency, fit.noise_density(frequency, 10e-9, 60e3))
    assert white == pytest.approx(10e-9, rel=1e-3)
    assert corner == pytest.approx(60e3, rel=1e-3)
    white, corner = fit.fit_noise(frequency, fit.noise_density(frequency, 20e-9, 30e3))
    assert white == pytest.approx(20e-9, rel=1e-3)
    assert corner == pytest.approx(30e3, rel=1e-3)


@pytest.mark.parametrize("damage", ["negative", "nan", "band"])
def test_garbled_noise_is_refused(damage):
    frequency = np.logspace(3, 6.5, 36)
    density = fit.noise_density(frequency, 10e-9, 60e3)
    if damage == "negative":
        density[3] = -density[3]
    elif damage == "nan":
        density[3] = np.nan
    else:
        frequency, density = frequency[10:], density[10:]
    with pytest.raises(MeasureError):
        fit.fit_noise(frequency, density)


def pad_currents(frequency, cm_p, cm_n, dm_p, dm_n):
    s = 2j * math.pi * frequency
    return s * dm_p * 0.5, -s * dm_n * 0.5, s * cm_p, s * cm_n


def test_pad_capacitances_come_back_for_unequal_pads():
    frequency = np.logspace(3, 7, 41)
    found = fit.pad_capacitances(frequency, *pad_currents(frequency, 0.5e-12, 0.52e-12, 0.3e-12, 1.7e-12)[:2],
                                 *pad_currents(frequency, 0.5e-12, 0.52e-12, 0.3e-12, 1.7e-12)[2:])
    assert found["cin_dm_p"] == pytest.approx(0.3e-12, rel=1e-9)
    assert found["cin_dm_n"] == pytest.approx(1.7e-12, rel=1e-9)
    assert found["cin_cm_p"] == pytest.approx(0.5e-12, rel=1e-9)
    assert found["cin_cm_n"] == pytest.approx(0.52e-12, rel=1e-9)


def test_pad_current_of_the_wrong_sign_is_refused():
    frequency = np.logspace(3, 7, 41)
    dm_p, dm_n, cm_p, cm_n = pad_currents(frequency, 0.5e-12, 0.5e-12, 0.3e-12, 1.7e-12)
    with pytest.raises(MeasureError, match="sign"):
        fit.pad_capacitances(frequency, dm_p, -dm_n, cm_p, cm_n)


def test_cmrr_is_differential_over_common_mode():
    frequency = np.logspace(4, 6, 21)
    differential = np.full(21, 47.0 + 0j)
    common = np.full(21, 47.0e-4 + 0j)
    assert fit.cmrr_db(frequency, differential, common) == pytest.approx(80.0, abs=1e-9)
    assert fit.cmrr_db(frequency, common, differential) == pytest.approx(-80.0, abs=1e-9)
    with pytest.raises(MeasureError):
        fit.cmrr_db(frequency, differential, np.zeros(21, dtype=complex))


def test_mismatch_header_takes_the_mismatch_sections_and_the_seed():
    header = bench.mismatch_header((CASES / "header_tt.spice").read_text(), 19)
    sections = [line.split()[2] for line in header.split("\n") if line.startswith(".lib")]
    assert sections == ["mos_tt_mismatch", "mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch",
                        "hbt_typ_mismatch", "dio_tt"]
    assert ".option seed=19 method=gear reltol=1e-4 chgtol=1e-16 itl1=1000" in header
    assert "seed=1 " not in header


def test_header_without_a_seed_is_refused():
    text = (CASES / "header_tt.spice").read_text().replace("seed=1 ", "")
    with pytest.raises(MeasureError, match="seed"):
        bench.mismatch_header(text, 19)


def test_nodesets_leave_the_pad_circuit_out_of_the_rig(tmp_path):
    every, rig = bench.nodesets(CASES / "operating.txt")
    assert every.count(".nodeset") == 123
    assert rig.count(".nodeset") == 121
    assert "pad_vdd" not in rig and "xpad." not in rig
    assert ".nodeset v(outp) = 0.403" in rig
    with pytest.raises(MeasureError):
        bench.nodesets(tmp_path / "missing.txt")


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        bench.environment()


def test_bench_without_the_compiled_model_fails(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(bench, "OSDI", tmp_path / "missing.osdi")
    with pytest.raises(MeasureError, match="make model"):
        bench.characterise(bench.environment())


def powered_log(prefix="", **changes):
    figures = {"replica_n_vsg_mv": 442.7, "replica_p_vsg_mv": 442.7, "out_cm_error_mv": 3.3, "in_cm_error_mv": 0.5, "supply_ma": 0.782}
    figures.update(changes)
    return "".join(f"{prefix}{name} = {value:.10e}\n" for name, value in figures.items())


def test_powered_state_from_ports_passes():
    bench.check_powered(powered_log())
    bench.check_powered(powered_log("pad_"), prefix="pad_", inputs=False)


@pytest.mark.parametrize("change", [{"replica_p_vsg_mv": 40.0}, {"replica_n_vsg_mv": 1150.0}, {"supply_ma": 0.01},
                                    {"out_cm_error_mv": -80.0}, {"in_cm_error_mv": 30.0}])
def test_unpowered_state_is_refused(change):
    with pytest.raises(MeasureError, match="powered-up"):
        bench.check_powered(powered_log(**change))


def test_transient_operating_point_or_missing_figure_is_refused():
    with pytest.raises(MeasureError, match="transient"):
        bench.check_powered("Transient op started\n" + powered_log())
    with pytest.raises(MeasureError, match="supply_ma"):
        bench.check_powered(powered_log().replace("supply_ma", "supply"))


def test_states_split_a_log_of_two_operating_points():
    text = "Circuit: stages\n" + powered_log() + "some lines\n" + powered_log(supply_ma=0.01)
    first, second = bench.states(text)
    bench.check_powered(first)
    with pytest.raises(MeasureError):
        bench.check_powered(second)


def test_worst_cmrr_sample_in_either_order():
    assert bench.worst_sample({3: 90.1, 28: 85.6, 7: 88.0}) == (28, 85.6)
    assert bench.worst_sample({28: 88.0, 3: 85.6, 7: 90.1}) == (3, 85.6)
    with pytest.raises(MeasureError):
        bench.worst_sample({})


def test_cmrr_samples_are_those_of_the_cmrr_bench():
    assert list(bench.CMRR_SAMPLES) == list(range(1, 31))


AMPLITUDE = 0.05


def channel_reads(phase, conversion_i=0.99, phase_i=-0.23, conversion_q=0.98, phase_q=-0.31, offset_i=0.0, offset_q=0.0):
    """I and Q of a tone of this phase (deg), read with POL low and then high."""
    full = 2 / math.pi * AMPLITUDE
    i = conversion_i * full * math.cos(math.radians(phase + phase_i))
    q = -conversion_q * full * math.sin(math.radians(phase + phase_q))
    return (i + offset_i, q + offset_q), (-i + offset_i, -q + offset_q)


def demod_log(**channels):
    values = [value for phase in (0, 90) for read in channel_reads(phase, **channels) for value in read]
    return "Circuit: demod\ndemod_read " + " ".join(f"{value:.9e}" for value in values) + "\n"


def test_each_channel_comes_back_from_two_tone_phases():
    found = fit.demod_channels(fit.demod_reading(demod_log()), AMPLITUDE)
    assert found["conversion_i"] == pytest.approx(0.99, rel=1e-6)
    assert found["conversion_q"] == pytest.approx(0.98, rel=1e-6)
    assert found["phase_i_deg"] == pytest.approx(-0.23, abs=1e-5)
    assert found["phase_q_deg"] == pytest.approx(-0.31, abs=1e-5)


def test_pol_reads_cancel_an_offset():
    found = fit.demod_channels(fit.demod_reading(demod_log(offset_i=2e-3, offset_q=-1e-3)), AMPLITUDE)
    assert found["conversion_i"] == pytest.approx(0.99, rel=1e-6)
    assert found["phase_q_deg"] == pytest.approx(-0.31, abs=1e-5)


def test_twice_the_conversion_reads_twice():
    found = fit.demod_channels(fit.demod_reading(demod_log(conversion_i=1.98, conversion_q=0.99)), AMPLITUDE)
    assert found["conversion_i"] == pytest.approx(1.98, rel=1e-6)
    assert found["conversion_q"] == pytest.approx(0.99, rel=1e-6)


def swapped(text):
    words = text.split()
    values = words[words.index("demod_read") + 1:]
    pairs = [values[k + 1] + " " + values[k] for k in range(0, 8, 2)]
    return "demod_read " + " ".join(pairs) + "\n"


@pytest.mark.parametrize("damage", ["swap", "i_sign", "q_sign"])
def test_swapped_channels_or_a_sign_are_refused(damage):
    if damage == "swap":
        text = swapped(demod_log())
    else:
        text = demod_log(**{f"conversion_{damage[0]}": -0.99})
    with pytest.raises(MeasureError, match="swapped"):
        fit.demod_channels(fit.demod_reading(text), AMPLITUDE)


@pytest.mark.parametrize("text", ["no reading\n", "demod_read 1 2 3 4 5 6 7\n", "demod_read 1 2 3 4 5 6 7 x\n",
                                  "demod_read 1 2 3 4 5 6 7 nan\n", "demod_read 1 2 3 4 5 6 7 8\ndemod_read 1 2 3 4 5 6 7 8\n"])
def test_missing_or_garbled_reading_is_refused(text):
    with pytest.raises(MeasureError):
        fit.demod_reading(text)


def test_figures_of_the_rows_pick_the_larger_phase_in_either_order():
    # Tone phase 0 reads mostly the Q channel's phase error, tone phase 90 the I channel's.
    found = fit.demod_figures(fit.demod_reading(demod_log(phase_i=-0.2, phase_q=-0.5)), AMPLITUDE)
    expected = math.atan(0.98 * math.sin(math.radians(-0.5)) / (0.99 * math.cos(math.radians(-0.2))))
    assert found["phase_error_deg"] == pytest.approx(math.degrees(expected), abs=1e-5)
    found = fit.demod_figures(fit.demod_reading(demod_log(phase_i=-0.5, phase_q=-0.2)), AMPLITUDE)
    expected = math.atan(0.99 * math.sin(math.radians(-0.5)) / (0.98 * math.cos(math.radians(-0.2))))
    assert found["phase_error_deg"] == pytest.approx(math.degrees(expected), abs=1e-5)
    assert found["conversion"] == pytest.approx(0.99, rel=1e-4)
    assert found["iq_mismatch_pct"] == pytest.approx(100 * (0.99 / 0.98 - 1), rel=1e-6)


def test_a_lagging_channel_becomes_a_delay_and_a_leading_one_a_lead():
    channels = {"conversion_i": 0.99, "conversion_q": 0.98, "phase_i_deg": -0.36, "phase_q_deg": 0.18}
    found = fit.demod_parameters(channels, 1e6, 200e3)
    assert found["delay_i"] == pytest.approx(1e-9, rel=1e-9)
    assert found["delay_q"] == pytest.approx(-0.5e-9, rel=1e-9)
    assert (found["conversion_i"], found["conversion_q"], found["f_demod"]) == (0.99, 0.98, 200e3)
    with pytest.raises(MeasureError):
        fit.demod_parameters(channels, 1e6, 0.0)


def test_corner_of_a_channel_with_its_lo_held():
    frequency = np.logspace(4, 7, 61)
    assert fit.demod_corner(frequency, 0.99 / (1 + 1j * frequency / 200e3)) == pytest.approx(200e3, rel=1e-6)
    assert fit.demod_corner(frequency, 1.01 / (1 + 1j * frequency / 150e3)) == pytest.approx(150e3, rel=1e-6)
    with pytest.raises(MeasureError, match="10 kHz"):
        fit.demod_corner(frequency, -0.99 / (1 + 1j * frequency / 200e3))
    with pytest.raises(MeasureError):
        fit.demod_corner(frequency[:5], 0.99 / (1 + 1j * frequency[:5] / 200e3))


def demod_state(supply=140.0, i_error=1.0, q_error=-1.0):
    return f"demod_supply_ua = {supply}\ndemod_i_cm_error_mv = {i_error}\ndemod_q_cm_error_mv = {q_error}\n"


def test_powered_demodulator_passes_and_an_unpowered_one_is_refused():
    bench.check_demod_powered(demod_state())
    for change in ({"supply": 2.0}, {"i_error": 120.0}, {"q_error": -300.0}):
        with pytest.raises(MeasureError, match="powered-up"):
            bench.check_demod_powered(demod_state(**change))
    with pytest.raises(MeasureError, match="transient"):
        bench.check_demod_powered("Transient op started\n" + demod_state())
    with pytest.raises(MeasureError, match="demod_supply_ua"):
        bench.check_demod_powered(demod_state().replace("demod_supply_ua", "supply"))
