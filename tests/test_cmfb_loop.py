"""The cmfb_loop bench's post script."""
import math
import shutil

import pytest

from measure import cmfb_loop, waves
from test_posts import POWERED, reported, write_loop


def powered_loop(folder, second, scale=1.0):
    frequency, eigen = write_loop(folder, "cmfb", second, scale)
    shutil.copy(POWERED, folder / "run.log")
    return frequency, eigen[:, 0]


def test_cmfb_loop_gives_the_margin_of_the_known_loop(tmp_path, capsys):
    frequency, gain = powered_loop(tmp_path, 0.4e6)
    margin, crossover = waves.phase_margin(frequency, gain)
    cmfb_loop.measure(tmp_path)
    figures = reported(capsys)
    assert float(figures["pm_deg"]) == pytest.approx(margin, abs=0.2)
    assert float(figures["crossover_mhz"]) == pytest.approx(crossover / 1e6, rel=0.01)
    assert float(figures["gain_1k_db"]) == pytest.approx(20 * math.log10(abs(gain[0])), abs=0.05)


def test_cmfb_loop_margin_falls_with_a_lower_second_pole(tmp_path, capsys):
    margins = {}
    for name, second in (("fast", 2e6), ("slow", 0.4e6)):
        (tmp_path / name).mkdir()
        powered_loop(tmp_path / name, second)
        cmfb_loop.measure(tmp_path / name)
        margins[name] = float(reported(capsys)["pm_deg"])
    assert margins["fast"] > margins["slow"] + 10


def test_cmfb_loop_gain_follows_the_forward_gain(tmp_path, capsys):
    gains = {}
    for name, scale in (("low", 1.0), ("high", 2.0)):
        (tmp_path / name).mkdir()
        powered_loop(tmp_path / name, 0.4e6, scale)
        cmfb_loop.measure(tmp_path / name)
        gains[name] = float(reported(capsys)["gain_1k_db"])
    assert gains["high"] - gains["low"] == pytest.approx(20 * math.log10(2), abs=0.05)


def test_cmfb_loop_with_a_positive_loop_fails(tmp_path):
    powered_loop(tmp_path, 0.4e6, scale=-1.0)
    with pytest.raises(waves.MeasureError):
        cmfb_loop.measure(tmp_path)


def test_cmfb_loop_without_the_current_run_fails(tmp_path):
    powered_loop(tmp_path, 0.4e6)
    (tmp_path / "cmfb_i1.txt").unlink()
    with pytest.raises(waves.MeasureError):
        cmfb_loop.measure(tmp_path)


def test_cmfb_loop_with_a_garbled_table_fails(tmp_path):
    powered_loop(tmp_path, 0.4e6)
    table = tmp_path / "cmfb_v1.txt"
    lines = table.read_text().split("\n")
    lines[5] = lines[5].replace("e", "x", 1)
    table.write_text("\n".join(lines))
    with pytest.raises(waves.MeasureError):
        cmfb_loop.measure(tmp_path)


def test_cmfb_loop_off_the_powered_state_fails(tmp_path):
    powered_loop(tmp_path, 0.4e6)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("out_cm_error_mv = 4.3187672416e+00", "out_cm_error_mv = 1.2e+02"))
    with pytest.raises(waves.MeasureError, match="output common mode"):
        cmfb_loop.measure(tmp_path)


def test_cmfb_loop_without_a_run_log_fails(tmp_path):
    write_loop(tmp_path, "cmfb", 0.4e6)
    with pytest.raises(waves.MeasureError):
        cmfb_loop.measure(tmp_path)
