import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import cmrr, startup, stability, system, testpath, waves
from tables import write_table
from test_waves import injections, loop

POWERED = Path(__file__).parent / "cases" / "ac_powered.log"


def reported(capsys):
    """The "name = value" lines that a post printed, as text by name."""
    return dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))


def write_loop(folder, name, second, scale=1.0):
    """The injection tables of one loop, as the stability bench writes them."""
    frequency = np.logspace(3, 9, 121)
    breaks = stability.LOOPS[name]
    forward_gain, source, load, true = loop(frequency, second=second)
    forward_gain, true = scale * forward_gain, scale * true
    if len(breaks) == 1:
        forward_gain, source, load, true = (x[:, :1, :1] for x in (forward_gain, source, load, true))
    returned, forward, node, through = injections(forward_gain, source, load)
    for k in range(len(breaks)):
        write_table(folder / f"{name}_v{k + 1}.txt", "frequency", frequency,
                    {**{f"v({one[0]})": returned[:, i, k] for i, one in enumerate(breaks)},
                     **{f"v({one[1]})": forward[:, i, k] for i, one in enumerate(breaks)}})
        write_table(folder / f"{name}_i{k + 1}.txt", "frequency", frequency,
                    {**{f"v({one[0]})": node[:, i, k] for i, one in enumerate(breaks)},
                     **{f"i({one[2]})": -through[:, i, k] for i, one in enumerate(breaks)}})
    return frequency, np.linalg.eigvals(true)


def test_stability_gives_each_loop_its_margin(tmp_path, capsys):
    seconds = {"input": 3e6, "output": 1e6, "cmfb": 0.4e6, "opamp_cm": 2e6, "cas": 0.7e6}
    expected = {}
    for name, second in seconds.items():
        frequency, eigen = write_loop(tmp_path, name, second)
        expected[name] = min(waves.phase_margin(frequency, eigen[:, k])[0] for k in range(eigen.shape[1]) if abs(eigen[0, k]) > 1)
    shutil.copy(POWERED, tmp_path / "run.log")
    stability.measure(tmp_path)
    printed = reported(capsys)
    for name in seconds:
        assert float(printed[f"pm_{name}_deg"]) == pytest.approx(expected[name], abs=0.2)
    assert float(printed["pm_input_deg"]) > float(printed["pm_opamp_cm_deg"]) > float(printed["pm_output_deg"]) > float(printed["pm_cas_deg"]) > float(printed["pm_cmfb_deg"])
    assert float(printed["opamp_cm_peak_db"]) > 0


def test_stability_prints_the_peak_of_a_loop_below_one(tmp_path, capsys):
    for name, second in {"input": 3e6, "output": 1e6, "cmfb": 0.4e6, "cas": 0.7e6}.items():
        write_loop(tmp_path, name, second)
    _, eigen = write_loop(tmp_path, "opamp_cm", 2e6, scale=2e-3)
    shutil.copy(POWERED, tmp_path / "run.log")
    stability.measure(tmp_path)
    printed = reported(capsys)
    assert float(printed["opamp_cm_peak_db"]) == pytest.approx(20 * math.log10(np.max(np.abs(eigen))), abs=0.01)
    assert -20 < float(printed["opamp_cm_peak_db"]) < 0
    assert "pm_opamp_cm_deg" not in printed


def test_stability_without_a_table_fails(tmp_path):
    write_loop(tmp_path, "input", 3e6)
    shutil.copy(POWERED, tmp_path / "run.log")
    with pytest.raises(waves.MeasureError):
        stability.measure(tmp_path)


def test_stability_of_a_fallen_back_run_fails(tmp_path):
    for name, second in {"input": 3e6, "output": 1e6, "cmfb": 0.4e6, "opamp_cm": 2e6, "cas": 0.7e6}.items():
        write_loop(tmp_path, name, second)
    shutil.copy(POWERED.with_name("ac_fallback.log"), tmp_path / "run.log")
    with pytest.raises(waves.MeasureError, match="transient"):
        stability.measure(tmp_path)


@pytest.mark.parametrize("slower", ["fast", "slow"])
def test_startup_takes_the_slower_ramp(tmp_path, slower, capsys):
    taus = {"fast": 2e-6, "slow": 2e-6}
    taus[slower] = 6e-6
    for ramp, (_, end) in startup.RAMPS.items():
        time = np.linspace(0, end + 100e-6, 200001)
        vectors = {current: np.where(time < end, 0.0, 50e-6 * (1 - np.exp(-(time - end) / taus[ramp]))) for current in startup.WATCHED}
        write_table(tmp_path / f"startup_{ramp}.txt", "time", time, vectors)
    startup.measure(tmp_path)
    printed = reported(capsys)
    assert float(printed["settle_us"]) == pytest.approx(6 * math.log(20), rel=0.01)
    other = "slow" if slower == "fast" else "fast"
    start, end = startup.RAMPS[other]
    assert float(printed[f"settle_bias_{other}_from_ramp_start_us"]) == pytest.approx(2 * math.log(20) + (end - start) * 1e6, rel=0.01)


def test_startup_with_a_dead_current_fails(tmp_path):
    time = np.linspace(0, 1.25e-3, 1001)
    for ramp in startup.RAMPS:
        vectors = {current: np.ones_like(time) for current in startup.WATCHED}
        if ramp == "slow":
            vectors["replica_n_vsg"] = np.zeros_like(time)
        write_table(tmp_path / f"startup_{ramp}.txt", "time", time, vectors)
    with pytest.raises(waves.MeasureError):
        startup.measure(tmp_path)


def system_run(tone_ratio=1.0, short_closes=True, gap=50e-9, swapped=False):
    """A system run as a table: the states in time, with the given faults."""
    time = np.linspace(0, 250e-6, 25001)
    tone = np.sin(2 * math.pi * 100e3 * time)
    vdd = np.clip((time - 1e-6) / 2e-6, 0, 1) * 1.2
    test_high = (time > 85e-6) & (time < 175e-6)
    in_tone = (time > 88e-6) & (time < 141e-6)
    in_short = (time > 142e-6) & (time < 175e-6 + 1e-9)
    gain = 50.0
    output = np.where(~test_high, gain * 1e-3 * tone, 0.0)
    output = np.where(in_tone & (time > 95e-6) & (time < 140e-6), tone_ratio * gain * 1e-3 * tone, output)
    output = np.where(in_short, 0.02 if short_closes else gain * 1e-3 * tone, output)
    inputs = np.where(in_short & short_closes, 0.0, 1e-3 * tone)
    short_gate = np.where(in_short & short_closes, vdd, 0.0)
    pad_gate = np.where((time > 85e-6) & (time < 175e-6 + gap), 0.0, vdd)
    return time, {
        "v(outp)": 0.4 + output / 2, "v(outn)": 0.4 - output / 2, "v(xrig.vdd)": vdd, "v(xrig.test)": np.where(test_high, vdd, 0.0),
        "v(xrig.xdut.xcore.inp)": 0.4 + inputs / 2, "v(xrig.xdut.xcore.inn)": 0.4 - inputs / 2,
        "v(xrig.xdut.xcore.xtest.pad_gate_p)": pad_gate,
        "v(xrig.xdut.xcore.xtest.pad_gate_n)": pad_gate,
        "v(xrig.xdut.xcore.xtest.tone_gate)": short_gate if swapped else np.where(in_tone, vdd, 0.0),
        "v(xrig.xdut.xcore.xtest.short_gate)": np.where(in_tone, vdd, 0.0) if swapped else short_gate,
    }


def system_table(**faults):
    time, vectors = system_run(**faults)
    return {"time": time, **vectors}


def test_system_reads_gain_offset_and_gap():
    found, faults = system.figures(system_table())
    assert faults == []
    assert found["normal_gain"] == pytest.approx(50, rel=1e-3)
    assert found["tone_ratio"] == pytest.approx(1, abs=1e-3)
    assert found["short_offset_mv"] == pytest.approx(20, rel=1e-3)
    assert found["input_offset_uv"] == pytest.approx(400, rel=1e-3)
    assert found["min_gate_gap_ns"] == pytest.approx(50, abs=10)


@pytest.mark.parametrize("faults", [{"tone_ratio": 0.95}, {"tone_ratio": 1.05}, {"short_closes": False}, {"swapped": True}])
def test_system_gain_fails_with_a_broken_test_mode(faults):
    found, problems = system.figures(system_table(**faults))
    assert problems
    assert found["normal_gain"] == pytest.approx(50, rel=1e-3)


def test_system_gap_is_negative_on_an_overlap():
    found, _ = system.figures(system_table(gap=-200e-9))
    assert found["min_gate_gap_ns"] == pytest.approx(-200, abs=10)


def test_smallest_gap_in_both_orders():
    time = np.arange(0, 10e-6, 1e-9)
    early = ((time > 1e-6) & (time < 2e-6)).astype(float)
    late = ((time > 2.1e-6) & (time < 3e-6)) | (time > 3.3e-6)
    assert system.smallest_gap(time, early, late.astype(float), 0.5, 0) * 1e9 == pytest.approx(100, abs=2)
    assert system.smallest_gap(time, late.astype(float), early, 0.5, 0) * 1e9 == pytest.approx(100, abs=2)


def test_testpath_ratio(tmp_path, capsys):
    time = np.linspace(0, 90e-6, 9001)
    tone = np.sin(2 * math.pi * 100e3 * time)
    output = np.where(time < 45e-6, 0.050 * tone, 0.0) + np.where(time > 55e-6, 0.0515 * tone, 0.0)
    write_table(tmp_path / "testpath.txt", "time", time, {"v(outp)": 0.4 + output / 2, "v(outn)": 0.4 - output / 2})
    shutil.copy(POWERED, tmp_path / "run.log")
    testpath.measure(tmp_path)
    printed = reported(capsys)
    assert float(printed["ratio"]) == pytest.approx(1.03, abs=1e-4)
    assert float(printed["direct_gain"]) == pytest.approx(50, rel=1e-4)


def test_cmrr_from_gain_and_tone(tmp_path, capsys):
    time = np.linspace(0, 12e-6, 12001)
    output = 50 * 50e-3 * 10 ** (-75 / 20) * np.sin(2 * math.pi * 1e6 * time + 1)
    write_table(tmp_path / "cmrr.txt", "time", time, {"v(outp)": 0.4 + output / 2, "v(outn)": 0.4 - output / 2})
    (tmp_path / "run.log").write_text(POWERED.read_text() + "out_offset_mv = -2.5e+00\ngdm_10k = 5.0e+01\ngdm_1m              =  5.000000e+01\ngcm_1m = 1.0e-2\n")
    cmrr.measure(tmp_path)
    printed = reported(capsys)
    assert float(printed["cmrr_1m_db"]) == pytest.approx(75, abs=0.01)
    assert float(printed["cmrr_ac_1m_db"]) == pytest.approx(20 * math.log10(5000), abs=0.01)
    assert float(printed["input_offset_uv"]) == pytest.approx(-50, rel=1e-6)


def test_cmrr_without_the_ac_gain_fails(tmp_path):
    (tmp_path / "run.log").write_text("gdm_1m = failed\n")
    with pytest.raises(waves.MeasureError):
        cmrr.logged((tmp_path / "run.log").read_text(), "gdm_1m")
    with pytest.raises(waves.MeasureError):
        cmrr.logged("nothing here\n", "gdm_1m")


def test_startup_within_the_ramp_counts_zero(tmp_path, capsys):
    for ramp, (start, end) in startup.RAMPS.items():
        time = np.linspace(0, end + 100e-6, 200001)
        vectors = {current: np.where(time < start, 0.0, 50e-6 * (1 - np.exp(-(time - start) / 50e-9))) for current in startup.WATCHED}
        write_table(tmp_path / f"startup_{ramp}.txt", "time", time, vectors)
    startup.measure(tmp_path)
    printed = reported(capsys)
    assert float(printed["settle_us"]) == 0
    assert float(printed["settle_replica_n_vsg_fast_from_ramp_start_us"]) == pytest.approx(0.05 * math.log(20), rel=0.05)
