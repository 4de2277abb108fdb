import importlib.util
from pathlib import Path

SPEC = importlib.util.spec_from_file_location("report", Path(__file__).resolve().parents[1] / "crossings/report.py")
report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(report)


def test_summaries_tell_a_failed_run_from_a_good_one():
    log = ("ac ss_cold vcm=0.5: replica_n_vsg_mv=476.51, gain_10k=49.598\n"
           "stability ss_cold vcm=0.5: the post of bench stability exited with 1: error: the loop gain starts at -180 deg\n"
           "row gain, met on the schematic: 49.5983 V/V (at least 46, at most 54) at ss_cold vcm=0.5\n"
           "Not a sign-off. Schematic of cfia_bias, cfia_input\n")
    found = report.summaries(log)
    assert found["ac", "ss_cold_vcm_0.5"] == ("ss_cold vcm=0.5", "")
    assert found["stability", "ss_cold_vcm_0.5"][1].startswith("the post of bench stability exited with 1")
    assert len(found) == 2


def test_sample_without_a_summary_is_read_from_its_logs(tmp_path):
    (tmp_path / "run.log").write_text("gdm_1m = 4.6e+01\n")
    (tmp_path / "post.log").write_text("cmrr_1m_db = 81.9\n")
    assert report.own_failure(tmp_path) == ""
    (tmp_path / "post.log").write_text("error: not the powered-up state: the input common mode is -399 mV off VCM\n")
    assert "powered-up" in report.own_failure(tmp_path)
    (tmp_path / "post.log").unlink()
    assert report.own_failure(tmp_path) == "no post.log"


def test_section_of_a_step_not_run(tmp_path):
    lines = report.step_section(tmp_path, "samples")
    assert "This step was not run for this record." in lines


def test_netlist_names_the_extracted_block(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    (folder / "cfia_bias.schematic.spice").write_text("** sch_path: cells/cfia_bias.sch\n")
    assert report.netlist(tmp_path) == "schematic"
    (folder / "cfia_input.spice").write_text("* cfia_input, extracted by Magic\n.subckt cfia_input\n")
    assert report.netlist(tmp_path) == "cfia_input extracted, the rest schematic"
    (folder / "cfia_input.spice").write_text(".subckt cfia_input\n")
    assert report.netlist(tmp_path) == "unknown"
