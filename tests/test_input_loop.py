"""The input_loop bench's post script."""
import pytest

from measure import input_loop, waves
from test_posts import reported, write_loop


def test_input_loop_gives_the_worst_eigen_loop(tmp_path, capsys):
    frequency, eigen = write_loop(tmp_path, "input", 3e6)
    margins = [waves.phase_margin(frequency, eigen[:, k]) for k in range(eigen.shape[1]) if abs(eigen[0, k]) > 1]
    margin, crossover = min(margins)
    input_loop.measure(tmp_path)
    figures = reported(capsys)
    assert float(figures["pm_deg"]) == pytest.approx(margin, abs=0.2)
    assert float(figures["crossover_mhz"]) == pytest.approx(crossover / 1e6, rel=0.01)


def test_input_loop_margin_falls_with_a_lower_second_pole(tmp_path, capsys):
    for name, second in (("fast", 3e6), ("slow", 1e6)):
        (tmp_path / name).mkdir()
        write_loop(tmp_path / name, "input", second)
    input_loop.measure(tmp_path / "fast")
    fast = float(reported(capsys)["pm_deg"])
    input_loop.measure(tmp_path / "slow")
    slow = float(reported(capsys)["pm_deg"])
    assert fast > slow + 10


def test_input_loop_without_a_run_fails(tmp_path):
    write_loop(tmp_path, "input", 3e6)
    (tmp_path / "input_i2.txt").unlink()
    with pytest.raises(waves.MeasureError):
        input_loop.measure(tmp_path)


def test_input_loop_with_a_garbled_table_fails(tmp_path):
    write_loop(tmp_path, "input", 3e6)
    table = tmp_path / "input_v1.txt"
    lines = table.read_text().split("\n")
    lines[5] = lines[5].replace("e", "x", 1)
    table.write_text("\n".join(lines))
    with pytest.raises(waves.MeasureError):
        input_loop.measure(tmp_path)
