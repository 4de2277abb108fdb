import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import noise, operating, saturation, step, thd, waves
from tables import write_table

CASES = Path(__file__).parent / "cases"


def run_folder(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "run.log")
    return tmp_path


def powered_text(**changes):
    """The powered run log with some of its state figures replaced."""
    text = (CASES / "ac_powered.log").read_text()
    for name, value in changes.items():
        old = f"{name} = {operating.logged(text, name):.10e}"
        assert old in text
        text = text.replace(old, f"{name} = {value}")
    return text


def printed(capsys):
    lines = [line for line in capsys.readouterr().out.strip().split("\n") if " = " in line]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_powered_run_passes_and_names_its_worst_device(tmp_path, capsys):
    saturation.measure(run_folder(tmp_path, "ac_powered.log"))
    out = capsys.readouterr().out
    assert "smallest saturation margin: xout.xm23" in out
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.split("\n") if " = " in line)}
    assert figures["sat_margin_mv"] == pytest.approx((0.410981 - 0.243795) * 1e3, abs=1e-3)
    assert figures["sat_devices"] == 33


@pytest.mark.parametrize("case", ["ac_fallback.log", "ac_garbled.log"])
def test_fallen_back_or_garbled_run_is_refused(tmp_path, case):
    with pytest.raises(waves.MeasureError):
        operating.measure(run_folder(tmp_path, case))
    with pytest.raises(waves.MeasureError):
        saturation.measure(tmp_path)


def test_fallback_is_refused_by_its_message_alone():
    text = "Note: Transient op started\nNote: Transient op finished successfully\n" + powered_text()
    with pytest.raises(waves.MeasureError, match="transient"):
        operating.check_powered(text)


@pytest.mark.parametrize("changes", [{"replica_n_vsg_mv": 2.0}, {"replica_p_vsg_mv": 1100.0}, {"out_cm_error_mv": -380.0},
                                     {"out_cm_error_mv": 51.0}, {"in_cm_error_mv": -399.5}, {"in_cm_error_mv": "nan"}])
def test_state_outside_its_window_is_refused(changes):
    operating.check_powered(powered_text())
    with pytest.raises(waves.MeasureError, match="powered-up|in_cm"):
        operating.check_powered(powered_text(**changes))


@pytest.mark.parametrize("value, refused", [(443.0, False), (2.0, True), (700.0, True)])
def test_second_macro_is_judged_under_its_prefix(value, refused):
    text = powered_text() + f"pad_replica_n_vsg_mv = {value}\npad_replica_p_vsg_mv = 443.0\npad_out_cm_error_mv = 3.0\n"
    operating.check_powered(text)
    if refused:
        with pytest.raises(waves.MeasureError, match="of the pad macro"):
            operating.check_powered(text, prefix="pad_", inputs=False)
    else:
        operating.check_powered(text, prefix="pad_", inputs=False)


def test_second_macro_without_its_figures_fails():
    with pytest.raises(waves.MeasureError, match="pad_replica_n_vsg_mv"):
        operating.check_powered(powered_text(), prefix="pad_", inputs=False)


def test_missing_log_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        operating.measure(tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_in_both_orders(order):
    lines = ["saturation xout.xm31 0.37 0.13", "saturation xin.xms1/xout.xm13 0.30 0.14", "saturation xcmfb.xm41 0.35 0.13"][::order]
    found = saturation.margins("\n".join(lines) + "\n")
    assert saturation.worst(found) == ("xin.xms1/xout.xm13", pytest.approx(0.16))


def test_negative_margin_is_kept():
    found = saturation.margins("saturation xin.xmt 0.156 0.190\nsaturation xbias.xm2 0.201 0.186\n")
    assert saturation.worst(found) == ("xin.xmt", pytest.approx(-0.034))


@pytest.mark.parametrize("text", ["", "saturation xout.xm31 0.37 x\n", "saturation xout.xm31 0.37 0\n",
                                  "saturation xout.xm31 0.37 0.13\nsaturation xout.xm31 0.30 0.13\n"])
def test_garbled_margins_fail(text):
    with pytest.raises(waves.MeasureError):
        saturation.margins(text)


def white_and_flicker(frequency, white=10e-9, corner=45e3):
    return white * np.sqrt(1 + corner / frequency)


def test_noise_spot_and_integrated(tmp_path, capsys):
    frequency = 1e3 * 10 ** (np.arange(63) / 20)
    spectrum = white_and_flicker(frequency)
    write_table(tmp_path / "noise.txt", "frequency", frequency, {"inoise_spectrum": spectrum, "onoise_spectrum": 50 * spectrum})
    shutil.copy(CASES / "ac_powered.log", tmp_path / "run.log")
    noise.measure(tmp_path)
    figures = printed(capsys)
    for name, f in noise.SPOTS.items():
        assert figures[name] == pytest.approx(white_and_flicker(f) * 1e9, rel=1e-3)
    f1, f2 = noise.BAND
    exact = 10e-9 ** 2 * ((f2 - f1) + 45e3 * np.log(f2 / f1))
    assert figures["vn_int_uv"] == pytest.approx(np.sqrt(exact) * 1e6, rel=2e-3)


def test_noise_integral_of_a_pure_flicker_slope():
    frequency = np.logspace(3, 6.2, 40)
    spectrum = 100e-9 * np.sqrt(1e3 / frequency)
    exact = (100e-9) ** 2 * 1e3 * np.log(1e6 / 2e3)
    assert noise.integrated(frequency, spectrum, 2e3, 1e6) == pytest.approx(np.sqrt(exact), rel=1e-9)


def test_noise_sweep_short_of_the_band_fails(tmp_path):
    frequency = 1e3 * 10 ** (np.arange(61) / 20)
    table = {"frequency": frequency, "inoise_spectrum": white_and_flicker(frequency)}
    with pytest.raises(waves.MeasureError):
        noise.figures(table)


def test_thd_with_and_without_the_common_mode_tone(tmp_path, capsys):
    time = np.linspace(0, 80e-6, 40001)
    omega = 2 * np.pi * 100e3
    clean = 0.318 * np.sin(omega * time) + 0.318e-3 * np.sin(2 * omega * time)
    bent = 0.318 * np.sin(omega * time) + 0.318 * 10 ** (-43 / 20) * np.sin(2 * omega * time)
    for name, output in (("thd.txt", clean), ("thd_cm.txt", bent)):
        write_table(tmp_path / name, "time", time, {"v(outp)": 0.4 + output / 2, "v(outn)": 0.4 - output / 2})
    shutil.copy(CASES / "ac_powered.log", tmp_path / "run.log")
    thd.measure(tmp_path)
    figures = printed(capsys)
    assert figures["thd_dbc"] == pytest.approx(-60, abs=0.05)
    assert figures["thd_cm_dbc"] == pytest.approx(-43, abs=0.05)
    assert figures["thd_out_peak_mv"] == pytest.approx(318, rel=1e-3)


def test_thd_without_the_common_mode_run_fails(tmp_path):
    time = np.linspace(0, 80e-6, 4001)
    output = 0.3 * np.sin(2 * np.pi * 100e3 * time)
    write_table(tmp_path / "thd.txt", "time", time, {"v(outp)": output, "v(outn)": -output})
    shutil.copy(CASES / "ac_powered.log", tmp_path / "run.log")
    with pytest.raises(waves.MeasureError):
        thd.measure(tmp_path)


def step_table(tmp_path, output):
    time = np.linspace(0, 20e-6, 20001)
    write_table(tmp_path / "step.txt", "time", time, {"v(outp)": 0.4 + output(time) / 2, "v(outn)": 0.4 - output(time) / 2})
    shutil.copy(CASES / "ac_powered.log", tmp_path / "run.log")
    return tmp_path


@pytest.mark.parametrize("sign", [1, -1])
def test_step_overshoot_of_a_second_order_response(tmp_path, capsys, sign):
    zeta, natural = 0.5, 2 * np.pi * 5e6
    damped = natural * np.sqrt(1 - zeta ** 2)

    def output(time):
        t = np.clip(time - 5e-6, 0, None)
        shape = 1 - np.exp(-zeta * natural * t) * (np.cos(damped * t) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * t))
        return sign * 0.05 * shape

    step.measure(step_table(tmp_path, output))
    figures = printed(capsys)
    assert figures["overshoot_pct"] == pytest.approx(100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2)), abs=0.2)
    assert figures["step_gain"] == pytest.approx(sign * 50, rel=1e-3)
    assert 250 < figures["settle_1pct_ns"] < 305


def test_step_of_a_single_pole_settles_without_overshoot(tmp_path, capsys):
    tau = 100e-9
    step.measure(step_table(tmp_path, lambda time: 0.05 * (1 - np.exp(-np.clip(time - 5e-6, 0, None) / tau))))
    figures = printed(capsys)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["settle_1pct_ns"] == pytest.approx(tau * np.log(100) * 1e9, rel=0.02)


def test_flat_or_unsettled_output_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        step.measure(step_table(tmp_path, lambda time: 0 * time))
    with pytest.raises(waves.MeasureError):
        step.response(*(lambda t: (t, np.where(t > 5e-6, 0.05, 0.0) * (1 + 0.1 * np.sin(2e6 * t))))(np.linspace(0, 20e-6, 2001)))
