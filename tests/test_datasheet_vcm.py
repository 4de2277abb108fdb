import pytest

from datasheet import table, vcm
from datasheet.results import CORNERS, ResultError

STEPS = [0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60]
MARGINS, THD_40, THD_50 = vcm.CONDITIONS


def write_step(out, step, bench, figure, value, steps=STEPS, device=None):
    """A VCM step's run folders, as signoff names them, and the arguments that make saved."""
    (out / f"{step}.args").write_text(f"datasheet/datasheet.toml {bench} --corner {','.join(CORNERS)} "
                                      f"--at vcm={','.join(f'{step:.2f}' for step in steps)}\n")
    for corner in CORNERS:
        for point in steps:
            folder = out / step / "spec" / bench / f"{corner}_vcm_{point:g}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("")
            text = f"{figure} = {value(corner, point)}\n"
            if device:
                text = f"smallest saturation margin: {device(corner, point)}\n" + text
            (folder / "post.log").write_text(text)


def thd_cm(corner, point):
    """ff_hot loses the low end and ss_cold the high end, as Mi and Ms run out of headroom."""
    if corner == "ff_hot" and point < 0.33:
        return -38.4
    if corner == "ff_hot" and point < 0.38:
        return -44.0
    if corner == "ss_cold" and point > 0.57:
        return -31.0
    if corner == "ss_cold" and point > 0.47:
        return -47.5
    return -62.0


def test_thd_ranges_of_a_known_run(tmp_path):
    write_step(tmp_path, "vcm_thd", "thd", "thd_cm_dbc", thd_cm)
    found, steps = vcm.condition_range(tmp_path, THD_40)
    assert steps == STEPS
    assert (found.low, found.high) == (0.35, 0.55)
    assert found.below == vcm.Bound(0.30, "ff_hot", -38.4)
    assert found.above == vcm.Bound(0.60, "ss_cold", -31.0)
    found, _ = vcm.condition_range(tmp_path, THD_50)
    assert (found.low, found.high) == (0.40, 0.45)
    assert found.below == vcm.Bound(0.35, "ff_hot", -44.0)
    assert found.above == vcm.Bound(0.50, "ss_cold", -47.5)


def test_saturation_range_names_the_device(tmp_path):
    def margin(corner, point):
        return -11.5 if (corner, point) == ("ss_cold", 0.55) else 40.0 - 100 * abs(point - 0.4)

    write_step(tmp_path, "vcm_margins", "margins", "sat_margin_mv", margin, device=lambda corner, point: f"xin.x{corner}")
    found, _ = vcm.condition_range(tmp_path, MARGINS)
    assert (found.low, found.high) == (0.30, 0.50)
    assert found.below is None
    assert found.above == vcm.Bound(0.55, "ss_cold", -11.5, "xin.xss_cold")
    assert "| 0.30 (end of the sweep) | 0.50 (ss_cold fails at 0.55 V, xin.xss_cold −11.5 mV) |" in vcm.rows(tmp_path, [MARGINS])[0]


def test_range_ignores_a_good_step_beyond_a_gap():
    values = {0.35: {"tt": -60.0}, 0.40: {"tt": -60.0}, 0.45: {"tt": -30.0}, 0.50: {"tt": -60.0}}
    found = vcm.vcm_range(values, THD_40)
    assert (found.low, found.high) == (0.35, 0.40)
    assert found.above == vcm.Bound(0.45, "tt", -30.0)


@pytest.mark.parametrize("order", [1, -1])
def test_bound_is_the_worst_failing_corner(order):
    worse, better = ("ss_cold", "ss_hot")[::order]
    for condition, low, high, good in ((THD_40, -35.0, -20.0, -60.0), (MARGINS, -5.0, -30.0, 50.0)):
        values = {0.40: {worse: good, better: good, "tt": good}, 0.45: {worse: high, better: low, "tt": good}}
        assert vcm.vcm_range(values, condition).above == vcm.Bound(0.45, worse, high)


def test_range_fails_at_the_bias_point():
    values = {0.35: {"tt": -60.0}, 0.40: {"tt": -45.0, "ff_hot": -60.0}, 0.45: {"tt": -60.0}}
    with pytest.raises(ResultError, match="fails at VCM 0.4 V .tt"):
        vcm.vcm_range(values, THD_50)
    with pytest.raises(ResultError, match="no step at VCM 0.4"):
        vcm.vcm_range({0.35: {"tt": -60.0}, 0.45: {"tt": -60.0}}, THD_50)


def test_a_point_that_did_not_run_fails(tmp_path):
    write_step(tmp_path, "vcm_thd", "thd", "thd_cm_dbc", thd_cm)
    folder = tmp_path / "vcm_thd" / "spec" / "thd" / "ss_hot_vcm_0.6"
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    with pytest.raises(ResultError, match="did not run at VCM 0.6 V at ss_hot"):
        vcm.condition_range(tmp_path, THD_40)


@pytest.mark.parametrize("value", ["nan", "failed", None])
def test_a_garbled_figure_fails(tmp_path, value):
    write_step(tmp_path, "vcm_thd", "thd", "thd_cm_dbc", thd_cm)
    post = tmp_path / "vcm_thd" / "spec" / "thd" / "tt_vcm_0.5" / "post.log"
    post.write_text("" if value is None else f"thd_cm_dbc = {value}\n")
    with pytest.raises(ResultError, match="thd_cm_dbc"):
        vcm.condition_range(tmp_path, THD_40)


def test_the_step_must_ask_for_every_corner_and_one_sweep(tmp_path):
    with pytest.raises(ResultError, match="missing"):
        vcm.asked(tmp_path / "vcm_thd")
    args = tmp_path / "vcm_thd.args"
    args.write_text("datasheet/datasheet.toml thd --corner tt,ss_cold --at vcm=0.35,0.40\n")
    with pytest.raises(ResultError, match="five corners"):
        vcm.asked(tmp_path / "vcm_thd")
    args.write_text(f"datasheet/datasheet.toml thd --corner {','.join(CORNERS)} --at amp=10m\n")
    with pytest.raises(ResultError, match="no single --at vcm"):
        vcm.asked(tmp_path / "vcm_thd")
    args.write_text(f"datasheet/datasheet.toml thd --corner {','.join(CORNERS)} --at vcm=0.35,0.4o\n")
    with pytest.raises(ResultError, match="unreadable"):
        vcm.asked(tmp_path / "vcm_thd")


def test_a_run_that_was_not_asked_for_fails(tmp_path):
    write_step(tmp_path, "vcm_thd", "thd", "thd_cm_dbc", thd_cm)
    (tmp_path / "vcm_thd.args").write_text(f"thd --corner {','.join(CORNERS)} --at vcm=0.35,0.40,0.45\n")
    with pytest.raises(ResultError, match="was not asked for"):
        vcm.condition_range(tmp_path, THD_40)


def test_a_bound_without_its_device_fails(tmp_path):
    write_step(tmp_path, "vcm_margins", "margins", "sat_margin_mv", lambda corner, point: -3.0 if point > 0.57 else 20.0)
    with pytest.raises(ResultError, match="names no device"):
        vcm.condition_range(tmp_path, MARGINS)


def test_vcm_table_puts_the_three_ranges_under_the_gain(tmp_path):
    gain = {"vcm_min_v": {"tt": 0.15, "ss_cold": 0.10, "ss_hot": 0.20, "ff_cold": 0.25, "ff_hot": 0.30},
            "vcm_max_v": {"tt": 0.75, "ss_cold": 0.60, "ss_hot": 0.65, "ff_cold": 0.85, "ff_hot": 0.80}}
    for corner in CORNERS:
        folder = tmp_path / "response" / "spec" / "response" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("")
        (folder / "post.log").write_text(f"vcm_min_v = {gain['vcm_min_v'][corner]}\nvcm_max_v = {gain['vcm_max_v'][corner]}\n"
                                         f"vcm_min_at_sweep_end = 0\nvcm_max_at_sweep_end = {int(corner == 'ff_cold')}\n")
    write_step(tmp_path, "vcm_thd", "thd", "thd_cm_dbc", thd_cm)
    write_step(tmp_path, "vcm_margins", "margins", "sat_margin_mv", lambda corner, point: 50.0, device=lambda corner, point: "xin.xmt")
    lines = table.vcm_table(tmp_path)
    assert lines[2].startswith("| Gain at 10 kHz within 46 to 54 V/V | 0.30 (ff_hot) | 0.60 (ss_cold) |")
    assert lines[3].startswith("| Every device saturated (smallest margin above 0 mV) | 0.30 (end of the sweep) | 0.60 (end of the sweep) | margins, step vcm_margins,")
    assert lines[3].endswith("| S |")
    assert "| 0.35 (ff_hot fails at 0.30 V, −38.4 dBc) | 0.55 (ss_cold fails at 0.60 V, −31.0 dBc) |" in lines[4]
    assert "| 0.40 (ff_hot fails at 0.35 V, −44.0 dBc) | 0.45 (ss_cold fails at 0.50 V, −47.5 dBc) |" in lines[5]
    assert lines[5].endswith("| ds thd, step vcm_thd, 5 corners, VCM 0.30 to 0.60 V in 50 mV steps | E |")
    assert lines[-1] == "At ff_cold the gain holds up to an end of the ds response sweep, so its own range may extend beyond it there."
