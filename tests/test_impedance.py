import cmath
import math
import re
import shutil
from pathlib import Path

import pytest

from demod_runs import Part, Session, halves, write_run
from measure import impedance, waves
from model import tissue
from test_demod import reported, swapped_columns

ROOT = Path(__file__).resolve().parents[1]
POWERED = Path(__file__).parent / "cases" / "ac_powered.log"
PATH_GAIN = cmath.rect(48.0, math.radians(-12.0))
SENSED = 1e-3


def sensed(load):
    """The output phasor of a load, scaled as the bench scales its current."""
    true = impedance.TISSUE.impedance(100e3)
    return PATH_GAIN * SENSED * load / abs(true)


def impedance_sessions(tissue_error=1.0, one_session=False, loads=("calibration", "tissue")):
    """Two DEMOD sessions at 100 kHz, the calibration resistor read in the first and the tissue in the second."""
    period = 1.25e-6
    first = Session(0.5625e-6, 0, 1.25e-6, period, 80 if one_session else 37)
    stretches = halves(first, 4, 4 if one_session else 2, 3, 14)
    values = {"calibration": tissue.CALIBRATION_OHM, "tissue": impedance.TISSUE.impedance(100e3) * tissue_error}
    sessions = [first]
    if one_session:
        first.fall = stretches[-1][1] + 0.2e-6
        groups = [(first, stretches[:2]), (first, stretches[2:])]
    else:
        first.fall = stretches[-1][1]
        second = Session(first.rise + 50e-6, 0, first.clock_start + 40 * period, period, 40)
        later = halves(second, 4, 2, 3, 14)
        second.fall = later[-1][1] + 0.2e-6
        sessions.append(second)
        groups = [(first, stretches), (second, later)]
    for read, ((session, parts), name) in enumerate(zip(groups, loads), start=1):
        phasor = sensed(values[name])
        for index, (start, stop) in enumerate(parts):
            session.parts.append(Part(read, index == 1, start, stop, 100e3, cmath.phase(phasor), (abs(phasor),) * 2,
                                      extra=1.2 if name == "tissue" else 0.0))
    return sessions


def run(tmp_path, sessions=None, **settings):
    write_run(tmp_path / "impedance.txt", sessions or impedance_sessions(**settings), amplitude=1.0, extra_name="v(sense)")
    return impedance.figures(*impedance.reads(waves.read_table(tmp_path / "impedance.txt")))


def test_exact_reads_give_the_tissue(tmp_path):
    found = run(tmp_path)
    true = impedance.TISSUE.impedance(100e3)
    assert found["magnitude_error_pct"] == pytest.approx(0, abs=0.01)
    assert found["phase_error_deg"] == pytest.approx(0, abs=0.01)
    assert found["impedance_ohm"] == pytest.approx(abs(true), rel=1e-4)
    assert found["impedance_deg"] == pytest.approx(math.degrees(cmath.phase(true)), abs=0.01)
    assert found["tissue_mv"] == pytest.approx(2 / math.pi * 48.0, rel=1e-3)


@pytest.mark.parametrize("error", [cmath.rect(1.02, math.radians(0.5)), cmath.rect(0.98, math.radians(-0.5))])
def test_an_error_in_the_tissue_read_shows_in_both_figures(tmp_path, error):
    found = run(tmp_path, tissue_error=error)
    assert found["magnitude_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert found["phase_error_deg"] == pytest.approx(0.5, abs=0.01)


def test_swapped_i_and_q_fail_the_phase(tmp_path):
    write_run(tmp_path / "impedance.txt", impedance_sessions(), amplitude=1.0, extra_name="v(sense)")
    swapped_columns(tmp_path / "impedance.txt", "v(ioutp)", "v(qoutp)")
    swapped_columns(tmp_path / "impedance.txt", "v(ioutn)", "v(qoutn)")
    found = impedance.figures(*impedance.reads(waves.read_table(tmp_path / "impedance.txt")))
    assert found["phase_error_deg"] > 45


def test_inverted_q_fails_the_phase(tmp_path):
    write_run(tmp_path / "impedance.txt", impedance_sessions(), amplitude=1.0, extra_name="v(sense)")
    swapped_columns(tmp_path / "impedance.txt", "v(qoutp)", "v(qoutn)")
    found = impedance.figures(*impedance.reads(waves.read_table(tmp_path / "impedance.txt")))
    assert found["phase_error_deg"] > 45


def test_loads_read_in_one_session_fail(tmp_path):
    with pytest.raises(waves.MeasureError, match="one DEMOD session"):
        run(tmp_path, one_session=True)


def test_a_missing_load_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="two reads"):
        run(tmp_path, loads=("tissue", "tissue"))


def test_post_prints_the_rows_figures(tmp_path, capsys):
    write_run(tmp_path / "impedance.txt", impedance_sessions(tissue_error=1.005), amplitude=1.0, extra_name="v(sense)")
    shutil.copy(POWERED, tmp_path / "run.log")
    impedance.measure(tmp_path)
    printed = reported(capsys)
    assert float(printed["magnitude_error_pct"]) == pytest.approx(0.5, abs=0.01)
    assert float(printed["phase_error_deg"]) == pytest.approx(0, abs=0.01)


def test_missing_garbled_and_incomplete_tables_fail(tmp_path):
    shutil.copy(POWERED, tmp_path / "run.log")
    with pytest.raises(waves.MeasureError):
        impedance.measure(tmp_path)
    write_run(tmp_path / "impedance.txt", impedance_sessions(), amplitude=1.0, extra_name="v(tone_mhz)")
    with pytest.raises(waves.MeasureError, match="sense"):
        impedance.measure(tmp_path)
    write_run(tmp_path / "impedance.txt", impedance_sessions(), amplitude=1.0, extra_name="v(sense)")
    text = (tmp_path / "impedance.txt").read_text()
    (tmp_path / "impedance.txt").write_text(text[:text.index("\n", len(text) // 2)])
    with pytest.raises(waves.MeasureError, match="calibration"):
        impedance.measure(tmp_path)
    (tmp_path / "impedance.txt").write_text(text[:len(text) // 2] + "garbled\n")
    with pytest.raises(waves.MeasureError):
        impedance.measure(tmp_path)


def deck_parameters():
    text = (ROOT / "benches" / "impedance.spice").read_text()
    found = {}
    for line in re.findall(r"(?m)^\.param\s+(.*)$", text):
        for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", line):
            found[name] = float(value)
    return found


def test_deck_elements_give_the_tissue_impedance():
    found = deck_parameters()
    frequency = found["excitation_hz"]
    true = impedance.TISSUE.impedance(frequency)
    deck = complex(found["tissue_r"], -1 / (2 * math.pi * frequency * found["tissue_c"]))
    assert abs(deck / true - 1) < 1e-5
    assert found["calibration_r"] == tissue.CALIBRATION_OHM
    assert frequency == 100e3
