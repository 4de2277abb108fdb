import cmath
import json
import math
import re

import numpy as np
import pytest

from measure.waves import MeasureError
from model import sweep, sweep_report, tissue

COLE = tissue.Cole("test", 20.0, 4.0, 50e3, 0.8, {})


def test_cole_limits_and_series_equivalent():
    zero, infinity = 20.0 * tissue.GEOMETRY_PER_M, 4.0 * tissue.GEOMETRY_PER_M
    assert COLE.impedance(1e-3).real == pytest.approx(zero, rel=1e-6)
    assert COLE.impedance(1e12).real == pytest.approx(infinity, rel=1e-4)
    for frequency in (1e3, 50e3, 3e6):
        impedance = COLE.impedance(frequency)
        resistance, capacitance = tissue.series_equivalent(impedance, frequency)
        rebuilt = resistance + 1 / (2j * math.pi * frequency * capacitance)
        assert abs(rebuilt / impedance - 1) < 1e-12


def test_inductive_or_garbled_impedance_has_no_series_rc():
    with pytest.raises(MeasureError):
        tissue.series_equivalent(complex(100, 5), 1e5)
    with pytest.raises(MeasureError):
        tissue.series_equivalent(complex(float("nan"), -5), 1e5)


def test_ideal_gain_gives_the_impedance_back_exactly():
    for frequency in (1e3, 1e5, 1e6):
        true = COLE.impedance(frequency)
        output = tissue.NOMINAL_GAIN * tissue.EXCITATION_A * true
        error_pct, error_deg = tissue.errors(tissue.reconstruct(output), true)
        assert error_pct == pytest.approx(0, abs=1e-9)
        assert error_deg == pytest.approx(0, abs=1e-9)


def test_wrong_gain_shows_its_error_and_calibration_removes_it():
    true = COLE.impedance(2e5)
    path = 45.0 * cmath.exp(-1j * math.radians(20))
    output = path * tissue.EXCITATION_A * true
    error_pct, error_deg = tissue.errors(tissue.reconstruct(output), true)
    assert error_pct == pytest.approx(-10.0, abs=1e-9)
    assert error_deg == pytest.approx(-20.0, abs=1e-9)
    reference = path * tissue.EXCITATION_A * tissue.CALIBRATION_OHM
    error_pct, error_deg = tissue.errors(tissue.calibrated(output, reference), true)
    assert error_pct == pytest.approx(0, abs=1e-9)
    assert error_deg == pytest.approx(0, abs=1e-9)


def test_zero_output_is_refused():
    with pytest.raises(MeasureError):
        tissue.reconstruct(0j)
    with pytest.raises(MeasureError):
        tissue.calibrated(1 + 0j, 0j)


def log_of(frequencies, path):
    """A run log of an ideal path with the given gain function."""
    lines = []
    for frequency in frequencies:
        for name, impedance in sweep.loads(frequency):
            output = path(frequency) * tissue.EXCITATION_A * impedance
            lines.append(f"point {name} {frequency:.10g} {output.real:.12e} {output.imag:.12e}")
    return "\n".join(lines) + "\n"


def test_rows_from_a_log_of_an_ideal_amplifier():
    frequencies = (10e3, 100e3, 1e6)
    found = sweep.outputs(log_of(frequencies, lambda f: 50.0), frequencies)
    table = sweep.rows(found, frequencies, "model")
    assert len(table) == 3 * 2 * 2
    assert all(abs(float(row["error_pct"])) < 1e-6 and abs(float(row["error_deg"])) < 1e-6 for row in table)


def test_rows_of_a_rolled_off_amplifier_differ_from_nominal_only():
    frequencies = (1e6,)
    found = sweep.outputs(log_of(frequencies, lambda f: 50.0 / (1 + 1j * f / 2e6)), frequencies)
    table = {(row["tissue"], row["calibration"]): row for row in sweep.rows(found, frequencies, "model")}
    assert float(table[("healthy", "nominal")]["error_pct"]) == pytest.approx(100 * (1 / math.sqrt(1.25) - 1), abs=1e-3)
    assert float(table[("healthy", "nominal")]["error_deg"]) == pytest.approx(-math.degrees(math.atan(0.5)), abs=1e-3)
    assert float(table[("healthy", "calibrated")]["error_pct"]) == pytest.approx(0, abs=1e-6)


def test_missing_or_garbled_point_is_refused():
    frequencies = (10e3, 100e3)
    text = log_of(frequencies, lambda f: 50.0)
    with pytest.raises(MeasureError, match="missing"):
        sweep.outputs(text.replace("point neoplastic 100000", "pointless"), frequencies)
    with pytest.raises(MeasureError):
        sweep.outputs(text.replace("point healthy 10000 ", "point healthy 10000 nan-ish "), frequencies)


def test_report_records_a_failed_run(tmp_path):
    (tmp_path / "run.status").write_text("1\n")
    (tmp_path / "run.log").write_text("sweep tt: error: blocks.sp failed\n")
    document = tmp_path / "sweep.md"
    assert not sweep_report.report(tmp_path, document)
    text = document.read_text()
    assert text.startswith("<!-- generated")
    assert "## Failures" in text and "status 1" in text


def test_report_refuses_a_garbled_table(tmp_path):
    run = tmp_path / "run" / "spec" / "sweep" / "tt"
    run.mkdir(parents=True)
    (tmp_path / "run.status").write_text("0\n")
    frequencies = (10e3,)
    table = sweep.rows(sweep.outputs(log_of(frequencies, lambda f: 50.0), frequencies), frequencies, "model")
    table[0]["error_pct"] = "garbage"
    sweep.write_csv(run / "sweep.csv", table)
    assert not sweep_report.report(tmp_path, tmp_path / "sweep.md")
    assert "no usable sweep table" in (tmp_path / "sweep.md").read_text()


TABLE = """| Figure | Value | Unit | Run | Netlist |
|---|---|---|---|---|
| Largest input peak at 100 kHz for −40 dBc THD, tt | 20.7 | mV | ds thd, tt, 7 amplitudes | E |
| The same with a 50 mV common-mode tone, tt | 20.6 | mV | ds thd, tt, 7 amplitudes | E |
| Largest input peak at 100 kHz for −40 dBc THD, ss_cold | 20.3 | mV | ds thd, ss_cold, 5 amplitudes | E |
| The same with a 50 mV common-mode tone, ss_cold | 19.9 | mV | ds thd, ss_cold, 5 amplitudes | E |
"""


def test_largest_inputs_are_read_by_corner_and_tone():
    found = tissue.largest_inputs(TABLE)
    assert found == pytest.approx({"tt, no common-mode tone": 20.7e-3, "tt, 50 mV common-mode tone": 20.6e-3,
                                   "ss_cold, no common-mode tone": 20.3e-3, "ss_cold, 50 mV common-mode tone": 19.9e-3})


def test_worst_largest_input_is_the_smallest_in_either_order(tmp_path):
    lines = TABLE.strip().split("\n")
    for order in (lines, lines[:2] + lines[4:] + lines[2:4]):
        path = tmp_path / "datasheet.md"
        path.write_text("\n".join(order) + "\n")
        assert tissue.worst_largest_input(path) == (pytest.approx(19.9e-3), "ss_cold, 50 mV common-mode tone")


@pytest.mark.parametrize("damage", ["missing", "unit", "value", "none"])
def test_missing_or_garbled_largest_input_is_refused(tmp_path, damage):
    path = tmp_path / "datasheet.md"
    if damage == "unit":
        path.write_text(TABLE.replace("| 20.3 | mV |", "| 20.3 | V |"))
    elif damage == "value":
        path.write_text(TABLE.replace("| 20.3 |", "| n/a |"))
    elif damage == "none":
        path.write_text(TABLE.replace("Largest input peak", "Input peak"))
    with pytest.raises(MeasureError):
        tissue.worst_largest_input(path)


def test_committed_datasheet_gives_a_largest_input():
    largest, label = tissue.worst_largest_input()
    assert 5e-3 < largest < 50e-3
    assert "ss_cold" in label or "tt" in label


def test_peak_input_follows_the_excitation():
    frequencies = sweep.FREQUENCIES
    healthy = abs(tissue.HEALTHY.impedance(frequencies[0]))
    assert tissue.peak_input(frequencies, 1e-6) == pytest.approx(healthy * 1e-6, rel=1e-12)
    assert tissue.peak_input(frequencies, 2e-6) == pytest.approx(2 * healthy * 1e-6, rel=1e-12)


def test_an_excitation_above_the_largest_input_is_refused():
    largest, label = 20.3e-3, "ss_cold, no common-mode tone"
    tissue.check_level(tissue.peak_input(sweep.FREQUENCIES, 5e-6), largest, label)
    with pytest.raises(MeasureError, match="lower the excitation"):
        tissue.check_level(tissue.peak_input(sweep.FREQUENCIES, 10e-6), largest, label)
    with pytest.raises(MeasureError):
        tissue.check_level(float("nan"), largest, label)


def test_sweep_excitation_fits_under_the_datasheet():
    assert tissue.EXCITATION_A <= 5e-6
    largest, label = tissue.worst_largest_input()
    tissue.check_level(tissue.peak_input(sweep.FREQUENCIES), largest, label)


def iq_of(impedance, path=45.0 * cmath.exp(-1j * math.radians(20)), conversion=0.99):
    """I and Q of a load read through a path and a demodulator, with LO_I in phase with the excitation."""
    tone = path * tissue.EXCITATION_A * impedance
    full = 2 / math.pi * conversion * abs(tone)
    return full * math.cos(cmath.phase(tone)), -full * math.sin(cmath.phase(tone))


def test_demodulated_impedance_of_a_known_load():
    true = COLE.impedance(2e5)
    measured = tissue.demodulated(iq_of(true), iq_of(complex(tissue.CALIBRATION_OHM, 0)))
    assert measured == pytest.approx(true, rel=1e-12)
    assert math.degrees(cmath.phase(measured)) == pytest.approx(math.degrees(cmath.phase(true)), abs=1e-9)


def test_swapped_i_and_q_or_a_sign_read_a_wrong_impedance():
    true = COLE.impedance(2e5)
    reading, reference = iq_of(true), iq_of(complex(tissue.CALIBRATION_OHM, 0))
    error_pct, error_deg = tissue.errors(tissue.demodulated(reading[::-1], reference[::-1]), true)
    assert abs(error_deg) > 5
    error_pct, error_deg = tissue.errors(tissue.demodulated((reading[0], -reading[1]), (reference[0], -reference[1])), true)
    assert error_deg == pytest.approx(-2 * math.degrees(cmath.phase(true)), abs=1e-9)
    error_pct, error_deg = tissue.errors(tissue.demodulated(reading, (2 * reference[0], 2 * reference[1])), true)
    assert error_pct == pytest.approx(-50, abs=1e-9)


def test_zero_or_unfinished_reading_is_refused():
    with pytest.raises(MeasureError):
        tissue.demodulated((1.0, 0.5), (0.0, 0.0))
    with pytest.raises(MeasureError):
        tissue.demodulated((float("nan"), 0.5), (1.0, 0.0))


def read_log(frequencies, path=lambda f: 45.0 / (1 + 1j * f / 2e6)):
    lines = []
    for frequency in frequencies:
        for name, impedance in sweep.loads(frequency):
            i, q = iq_of(impedance, path(frequency))
            lines.append(f"read {name} {frequency:.10g} {i:.12e} {q:.12e}")
    return "\n".join(lines) + "\n"


def test_demodulated_rows_of_a_rolled_off_path_are_exact():
    frequencies = (1e3, 1e5, 1e6)
    table = sweep.demod_rows(sweep.readings(read_log(frequencies), frequencies), frequencies)
    assert len(table) == 3 * 2
    assert {row["calibration"] for row in table} == {"demodulated"}
    assert all(abs(float(row["error_pct"])) < 1e-6 and abs(float(row["error_deg"])) < 1e-6 for row in table)


def test_missing_or_garbled_read_is_refused():
    frequencies = (1e3, 1e5)
    text = read_log(frequencies)
    with pytest.raises(MeasureError, match="missing"):
        sweep.readings(text.replace("read calibration 100000", "reading calibration 100000"), frequencies)
    with pytest.raises(MeasureError, match="unreadable"):
        sweep.readings(text.replace("read healthy 1000 ", "read healthy 1000 x"), frequencies)
    with pytest.raises(MeasureError, match="finite"):
        sweep.readings(re.sub(r"(?m)^(read neoplastic 1000) \S+", r"\1 nan", text), frequencies)


def test_read_waits_eight_time_constants_after_the_first_half_period():
    corner = 200e3
    start, stop, step = sweep.read_timing(1e3, corner)
    assert start == pytest.approx(0.5e-3 + 8 / (2 * math.pi * corner), rel=1e-12)
    assert stop - start == pytest.approx(1e-3, rel=1e-12)
    assert step == pytest.approx(1e-3 / sweep.STEPS_PER_PERIOD, rel=1e-12)
    start, stop, step = sweep.read_timing(1e6, corner)
    assert stop - start == pytest.approx(2e-6, rel=1e-12)
    with pytest.raises(MeasureError):
        sweep.read_timing(1e6, 0.0)


def test_read_lines_set_each_load_and_average_its_window():
    text = sweep.read_lines((1e5,), 200e3)
    start, stop, _ = sweep.read_timing(1e5, 200e3)
    assert text.count("reset") == 3 and text.count("echo \"read ") == 3
    assert "alterparam r_bypass = 1e-06" in text
    assert f"meas tran i_read avg i_out from={start:.10g} to={stop:.10g}" in text


def demodulated_run(tmp_path, parameters=True):
    run = tmp_path / "run" / "spec" / "sweep" / "tt"
    run.mkdir(parents=True)
    (tmp_path / "run.status").write_text("0\n")
    table = sweep.demod_rows(sweep.readings(read_log(sweep.DEMOD_FREQUENCIES), sweep.DEMOD_FREQUENCIES),
                             sweep.DEMOD_FREQUENCIES)
    table += sweep.rows(sweep.outputs(log_of(sweep.FREQUENCIES, lambda f: 50.0), sweep.FREQUENCIES), sweep.FREQUENCIES,
                        "model")
    table += sweep.rows(sweep.outputs(log_of(sweep.TRANSISTOR_FREQUENCIES, lambda f: 49.0), sweep.TRANSISTOR_FREQUENCIES),
                        sweep.TRANSISTOR_FREQUENCIES, "extracted")
    sweep.write_csv(run / "sweep.csv", table)
    if parameters:
        record = {"parameters": {"conversion_i": 0.9915, "conversion_q": 0.9913, "delay_i": 643e-12, "delay_q": 652e-12,
                                 "f_demod": 197.1e3}}
        (run / "coquia_params.json").write_text(json.dumps(record))
    return run


def test_report_of_a_whole_run(tmp_path):
    demodulated_run(tmp_path)
    document = tmp_path / "sweep.md"
    assert sweep_report.report(tmp_path, document)
    text = document.read_text()
    assert "## Failures" not in text
    assert "| healthy | 1 MHz |" in text and "| 643 ps | 652 ps |" in text
    assert "largest magnitude error is +0.00%" in text
    assert "by at most 0.000% and 0.000°" in text


def test_report_without_the_fitted_parameters_fails(tmp_path):
    demodulated_run(tmp_path, parameters=False)
    assert not sweep_report.report(tmp_path, tmp_path / "sweep.md")
    assert "no fitted demodulator parameters" in (tmp_path / "sweep.md").read_text()
