"""The output_loop bench's post script."""
import pytest

from measure import output_loop, waves
from test_posts import reported, write_loop

POWERED = "replica_n_vsg_mv = 4.43e+02\nreplica_p_vsg_mv = 4.43e+02\nout_cm_error_mv = 3.311700e+00\nin_cm_error_mv = 3.414400e-01\nvg_mv = 3.911000e+02\n"


def write_run(folder, second=1e6, log=POWERED):
    frequency, eigen = write_loop(folder, "output", second)
    (folder / "run.log").write_text(log)
    return frequency, eigen


def test_output_loop_gives_the_worst_eigen_loop(tmp_path, capsys):
    frequency, eigen = write_run(tmp_path)
    margins = [waves.phase_margin(frequency, eigen[:, k]) for k in range(eigen.shape[1]) if abs(eigen[0, k]) > 1]
    margin, crossover = min(margins)
    output_loop.measure(tmp_path)
    figures = reported(capsys)
    assert float(figures["pm_deg"]) == pytest.approx(margin, abs=0.2)
    assert float(figures["crossover_mhz"]) == pytest.approx(crossover / 1e6, rel=0.01)


def test_output_loop_does_not_depend_on_the_order_of_the_breaks(tmp_path, capsys):
    write_run(tmp_path)
    output_loop.measure(tmp_path)
    first = float(reported(capsys)["pm_deg"])
    swapped = tmp_path / "swapped"
    swapped.mkdir()
    names = {"vgp": "vgn", "vgn": "vgp", "amp_p": "amp_n", "amp_n": "amp_p", "vbreak_a1": "vbreak_a2", "vbreak_a2": "vbreak_a1"}
    for kind in "vi":
        for k, other in ((1, 2), (2, 1)):
            lines = (tmp_path / f"output_{kind}{k}.txt").read_text().split("\n")
            header = lines[0]
            for old, new in names.items():
                header = header.replace(f"({old})", f"({new.upper()})")
            lines[0] = header.lower()
            (swapped / f"output_{kind}{other}.txt").write_text("\n".join(lines))
    (swapped / "run.log").write_text(POWERED)
    output_loop.measure(swapped)
    assert float(reported(capsys)["pm_deg"]) == pytest.approx(first, abs=0.01)


def test_output_loop_margin_falls_with_a_lower_second_pole(tmp_path, capsys):
    for name, second in (("fast", 3e6), ("slow", 1e6)):
        (tmp_path / name).mkdir()
        write_run(tmp_path / name, second)
    output_loop.measure(tmp_path / "fast")
    fast = float(reported(capsys)["pm_deg"])
    output_loop.measure(tmp_path / "slow")
    slow = float(reported(capsys)["pm_deg"])
    assert fast > slow + 10


def test_output_loop_without_a_run_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "output_i2.txt").unlink()
    with pytest.raises(waves.MeasureError):
        output_loop.measure(tmp_path)


def test_output_loop_with_a_garbled_table_fails(tmp_path):
    write_run(tmp_path)
    table = tmp_path / "output_v1.txt"
    lines = table.read_text().split("\n")
    lines[5] = lines[5].replace("e", "x", 1)
    table.write_text("\n".join(lines))
    with pytest.raises(waves.MeasureError):
        output_loop.measure(tmp_path)


@pytest.mark.parametrize("log, says", [
    (POWERED + "Transient op started\n", "transient"),
    (POWERED.replace("3.311700e+00", "-8.0e+01"), "output common mode"),
    (POWERED.replace("3.414400e-01", "3.0e+01"), "input common mode"),
    ("in_cm_error_mv = 3.414400e-01\n", "replica_n_vsg_mv"),
    (POWERED.replace("replica_p_vsg_mv = 4.43e+02", "replica_p_vsg_mv = 1.0e+00"), "gate drive"),
])
def test_output_loop_off_the_powered_up_state_fails(tmp_path, log, says):
    write_run(tmp_path, log=log)
    with pytest.raises(waves.MeasureError, match=says):
        output_loop.measure(tmp_path)


def test_output_loop_without_a_log_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(waves.MeasureError):
        output_loop.measure(tmp_path)
