import cmath
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from demod_runs import demod_sessions, write_run
from measure import demod, waves

POWERED = Path(__file__).parent / "cases" / "ac_powered.log"


def run(tmp_path, sessions=None, inverted=False, **settings):
    write_run(tmp_path / "demod.txt", sessions or demod_sessions(**settings), inverted=inverted)
    return demod.figures(demod.reads(waves.read_table(tmp_path / "demod.txt")))


def reported(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))


def test_ideal_demodulator_reads_its_known_answers(tmp_path):
    found = run(tmp_path)
    assert found["phase_error_deg"] == pytest.approx(0, abs=0.01)
    assert found["conversion_1m"] == pytest.approx(1, abs=1e-4)
    assert found["conversion_100k"] == pytest.approx(1, abs=1e-4)
    assert found["conversion_ratio"] == pytest.approx(1, abs=1e-4)
    assert found["iq_mismatch_pct"] == pytest.approx(0, abs=0.01)
    assert found["rejection_3f_db"] == pytest.approx(20 * math.log10(3), abs=0.01)
    assert found["output_1m_mv"] == pytest.approx(50, rel=1e-4)
    assert found["offset_mv"] == pytest.approx(3, rel=1e-3)


def test_channel_gains_and_phases_come_apart(tmp_path):
    gain_i, gain_q = cmath.rect(1.004, math.radians(0.2)), cmath.rect(0.998, math.radians(-0.1))
    found = run(tmp_path, pair_gains=((gain_i, gain_q), (gain_i, gain_q)), flat_gains=(0.99, 0.99), third=0.2)
    assert found["gain_i"] == pytest.approx(1.004, abs=1e-4)
    assert found["gain_q"] == pytest.approx(0.998, abs=1e-4)
    assert found["phase_i_deg"] == pytest.approx(0.2, abs=0.01)
    assert found["phase_q_deg"] == pytest.approx(-0.1, abs=0.01)
    assert found["iq_mismatch_pct"] == pytest.approx(100 * (1.004 / 0.998 - 1), abs=0.01)
    conversion = math.sqrt((1.004 ** 2 + 0.998 ** 2) / 2)
    assert found["conversion_1m"] == pytest.approx(conversion, abs=1e-4)
    assert found["conversion_ratio"] == pytest.approx(conversion / 0.99, abs=1e-4)
    assert found["rejection_3f_db"] == pytest.approx(20 * math.log10(conversion / 0.2), abs=0.01)


def test_quadrature_gain_alone_is_a_mismatch(tmp_path):
    found = run(tmp_path, pair_gains=((1.0, 0.99), (1.0, 0.99)))
    assert found["iq_mismatch_pct"] == pytest.approx(100 * (1 / 0.99 - 1), abs=0.01)
    assert found["gain_i"] == pytest.approx(1.0, abs=1e-4)
    assert found["gain_q"] == pytest.approx(0.99, abs=1e-4)


@pytest.mark.parametrize("errors", [(0.4, -0.7), (-0.7, 0.4)])
def test_phase_error_is_the_larger_of_the_two_tone_phases(tmp_path, errors):
    gains = [(cmath.rect(1, math.radians(error)),) * 2 for error in errors]
    found = run(tmp_path, pair_gains=gains)
    assert found["phase_error_deg"] == pytest.approx(0.7, abs=0.01)


@pytest.mark.parametrize("phases", [(0.3, 0.3 + math.pi / 2), (2.0, 2.0 - math.pi / 2)])
def test_known_answers_hold_at_any_tone_phase(tmp_path, phases):
    gain = cmath.rect(0.995, math.radians(0.5))
    found = run(tmp_path, pair_gains=((gain, gain), (gain, gain)), phases=phases, flat_phase=2.5)
    assert found["phase_error_deg"] == pytest.approx(0.5, abs=0.01)
    assert found["conversion_1m"] == pytest.approx(0.995, abs=1e-4)
    assert found["iq_mismatch_pct"] == pytest.approx(0, abs=0.01)


def test_inverted_polarity_reads_half_a_turn(tmp_path):
    found = run(tmp_path, inverted=True)
    assert found["phase_error_deg"] == pytest.approx(180, abs=0.01)


def test_order_of_the_pol_reads_does_not_matter(tmp_path):
    gain = cmath.rect(1.002, math.radians(0.3))
    found = run(tmp_path, swap_pol=True, pair_gains=((gain, gain), (gain, gain)))
    assert found["phase_error_deg"] == pytest.approx(0.3, abs=0.01)
    assert found["conversion_1m"] == pytest.approx(1.002, abs=1e-4)


def swapped_columns(path, first, second):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    a, b = names.index(first), names.index(second)
    names[a], names[b] = names[b], names[a]
    path.write_text("\n".join([" ".join(names)] + lines[1:]))


def test_swapped_i_and_q_fail_the_phase(tmp_path):
    write_run(tmp_path / "demod.txt", demod_sessions())
    swapped_columns(tmp_path / "demod.txt", "v(ioutp)", "v(qoutp)")
    swapped_columns(tmp_path / "demod.txt", "v(ioutn)", "v(qoutn)")
    found = demod.figures(demod.reads(waves.read_table(tmp_path / "demod.txt")))
    assert found["phase_error_deg"] > 45


def test_inverted_q_fails_the_phase(tmp_path):
    write_run(tmp_path / "demod.txt", demod_sessions())
    swapped_columns(tmp_path / "demod.txt", "v(qoutp)", "v(qoutn)")
    found = demod.figures(demod.reads(waves.read_table(tmp_path / "demod.txt")))
    assert found["phase_error_deg"] > 10


def test_post_prints_the_rows_figures(tmp_path, capsys):
    write_run(tmp_path / "demod.txt", demod_sessions(pair_gains=((1.0, 0.996), (1.0, 0.996))))
    shutil.copy(POWERED, tmp_path / "run.log")
    demod.measure(tmp_path)
    printed = reported(capsys)
    assert float(printed["iq_mismatch_pct"]) == pytest.approx(100 * (1 / 0.996 - 1), abs=0.01)
    for name in ("phase_error_deg", "conversion_ratio", "rejection_3f_db"):
        assert math.isfinite(float(printed[name]))


def test_post_without_a_log_fails(tmp_path):
    write_run(tmp_path / "demod.txt", demod_sessions())
    with pytest.raises(waves.MeasureError):
        demod.measure(tmp_path)


def test_missing_and_garbled_tables_fail(tmp_path):
    shutil.copy(POWERED, tmp_path / "run.log")
    with pytest.raises(waves.MeasureError):
        demod.measure(tmp_path)
    write_run(tmp_path / "demod.txt", demod_sessions())
    lines = (tmp_path / "demod.txt").read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "demod.txt").write_text("\n".join(lines))
    with pytest.raises(waves.MeasureError):
        demod.measure(tmp_path)


def test_a_missing_record_fails(tmp_path):
    write_run(tmp_path / "demod.txt", demod_sessions())
    table = waves.read_table(tmp_path / "demod.txt")
    del table["v(tone_mhz)"]
    with pytest.raises(waves.MeasureError, match="tone_mhz"):
        demod.reads(table)


def test_a_read_without_its_second_pol_part_fails(tmp_path):
    sessions = demod_sessions()
    sessions[1].parts.pop()
    with pytest.raises(waves.MeasureError, match="POL-high"):
        run(tmp_path, sessions)


def test_a_read_too_short_to_settle_fails(tmp_path):
    sessions = demod_sessions()
    part = sessions[0].parts[3]
    part.stop = part.start + 7e-6
    with pytest.raises(waves.MeasureError, match="too short"):
        run(tmp_path, sessions)


def test_demod_raised_against_the_clock_fails(tmp_path):
    sessions = demod_sessions()
    sessions[1].rise = sessions[1].clock_start - 0.2 * sessions[1].clock_period
    with pytest.raises(waves.MeasureError, match="DEMOD rises"):
        run(tmp_path, sessions)


def test_a_missing_read_fails(tmp_path):
    sessions = demod_sessions()
    sessions[0].parts = sessions[0].parts[:4]
    with pytest.raises(waves.MeasureError, match="3f"):
        run(tmp_path, sessions)


def test_tones_not_in_quadrature_fail(tmp_path):
    with pytest.raises(waves.MeasureError, match="90 deg"):
        run(tmp_path, phases=(0.3, 0.5))


def test_clock_changing_inside_a_session_fails(tmp_path):
    sessions = demod_sessions()
    write_run(tmp_path / "demod.txt", sessions)
    table = waves.read_table(tmp_path / "demod.txt")
    first = sessions[0]
    extra = first.clock_start + 100.7 * first.clock_period
    table["v(dclk_src)"] = table["v(dclk_src)"] + 1.2 * np.clip(1 - np.abs(table["time"] - extra) / 10e-9, 0, 1)
    with pytest.raises(waves.MeasureError, match="period"):
        demod.reads(table)
