"""The drawn cell schematics against the netlists that they replaced."""
import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
REFERENCES = ROOT / "tests/cases/cells"
CELLS = ["cfia_bias", "cfia_cmfb", "cfia_input", "cfia_testnet", "cfia_output", "cfia_demod"]
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / f"scripts/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


compare_netlists = load("compare_netlists")
check_netlist = load("check_netlist")


def netlist(cell, folder):
    """Netlist cells/CELL.sch as make cells does, into folder."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    # xschem's exit code is not to be trusted, the file is checked instead
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
                    "--tcl", "set top_is_subckt 1; set undo_type memory",
                    "-o", str(folder), "-N", f"{cell}.spice", str(ROOT / f"cells/{cell}.sch")],
                   env=environment, capture_output=True, timeout=120)
    path = folder / f"{cell}.spice"
    assert path.exists(), f"xschem wrote no netlist of {cell}"
    assert check_netlist.problems(path.read_text(), cell) == []
    return path


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_equals_its_reference(cell, tmp_path):
    drawn = netlist(cell, tmp_path)
    assert compare_netlists.compare(REFERENCES / f"{cell}.spice", drawn, cell) == []


# mutations of the input stage's reference, each of which must be found
REFERENCE = (REFERENCES / "cfia_input.spice").read_text()
MUTATIONS = {
    "wider tail": ("XMT TAIL VBN VSS VSS sg13_lv_nmos w=320u", "XMT TAIL VBN VSS VSS sg13_lv_nmos w=304u"),
    "fewer tail fingers": ("w=320u l=2u ng=40", "w=320u l=2u ng=38"),
    "longer resistor": ("XR1D RM S2 VSS rppd w=2u l=7.45u", "XR1D RM S2 VSS rppd w=2u l=7.5u"),
    "gate moved": ("XMK3 KICK D1 VSS", "XMK3 KICK D2 VSS"),
    "drain moved": ("XM4 O2 D2 TAIL", "XM4 O1 D2 TAIL"),
    "capacitor dropped": ("XC2 D2 VSS cap_cmim w=65u l=65u m=1\n", ""),
    "resistor doubled": ("XR1A S1 RM", "XR1E S1 RM VSS rppd w=2u l=7.45u m=1 b=0\nXR1A S1 RM"),
    "ports reordered": ("O1 O2 RM G1 G2\n", "O1 O2 RM G2 G1\n"),
    "probed device renamed": ("XMs1 S1 G1", "XMs3 S1 G1"),
}


def test_reference_equals_a_copy_of_itself(tmp_path):
    copy = tmp_path / "copy.spice"
    copy.write_text(REFERENCE)
    assert compare_netlists.compare(REFERENCES / "cfia_input.spice", copy, "cfia_input") == []


@pytest.mark.parametrize("mutation", MUTATIONS)
def test_mutated_copy_differs(mutation, tmp_path):
    old, new = MUTATIONS[mutation]
    assert REFERENCE.count(old) == 1
    mutant = tmp_path / "mutant.spice"
    mutant.write_text(REFERENCE.replace(old, new))
    assert compare_netlists.compare(REFERENCES / "cfia_input.spice", mutant, "cfia_input") != []


def test_named_net_left_unnamed_differs(tmp_path):
    mutant = tmp_path / "mutant.spice"
    mutant.write_text(re.sub(r"\bTAIL\b", "net1", REFERENCE))
    assert compare_netlists.compare(REFERENCES / "cfia_input.spice", mutant, "cfia_input") != []


def test_missing_netgen_fails(tmp_path):
    with pytest.raises(compare_netlists.CompareError):
        compare_netlists.compare(REFERENCES / "cfia_input.spice", REFERENCES / "cfia_input.spice",
                                 "cfia_input", netgen="netgen-not-installed")


@pytest.mark.parametrize("text, summary", [("", "[]"), ("Final result: Circuits match uniquely.\n", "{")])
def test_unreadable_report_fails(text, summary, tmp_path):
    (tmp_path / "report.txt").write_text(text)
    (tmp_path / "report.json").write_text(summary)
    with pytest.raises(compare_netlists.CompareError):
        compare_netlists.read_report(tmp_path / "report.txt", tmp_path / "report.json", "cfia_input")


def test_open_pin_is_refused():
    text = REFERENCE.replace("XMK3 KICK D1 VSS", "XMK3 KICK net9 VSS")
    assert check_netlist.problems(text, "cfia_input") == ["open pin on net net9"]
