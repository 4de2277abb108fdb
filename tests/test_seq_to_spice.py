import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("seq_to_spice", ROOT / "scripts/seq_to_spice.py")
seq_to_spice = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(seq_to_spice)

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def design(cells):
    """A cfia_seq module whose requests come from the given cells (Yosys JSON form)."""
    ports = {"test": {"direction": "input", "bits": [2]}, "tck": {"direction": "input", "bits": [3]},
             "pad_req": {"direction": "output", "bits": [4]}, "tone_req": {"direction": "output", "bits": [5]},
             "short_req": {"direction": "output", "bits": [6]}}
    return {"modules": {"cfia_seq": {"ports": ports, "cells": cells, "netnames": {}}}}


def flop(q, d="1"):
    return {"type": "sg13g2_dfrbp_1", "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output", "Q_N": "output"},
            "connections": {"D": [d], "CLK": [3], "RESET_B": [2], "Q": [q], "Q_N": [q + 10]}}


@pytest.fixture(scope="module")
def headers():
    return seq_to_spice.kit_headers(KIT.read_text())


def test_pins_follow_the_kit_header(headers):
    lines = seq_to_spice.convert(design({"a": flop(4), "b": flop(5), "c": flop(6)}), headers, "cfia_seq")
    assert headers["sg13g2_dfrbp_1"] == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert lines[0] == "X1 PAD_REQ n14 TCK VDD TEST VDD VSS sg13g2_dfrbp_1"


def test_unknown_cell_fails(headers):
    cells = {"a": flop(4), "b": flop(5), "c": dict(flop(6), type="nokit_dff")}
    with pytest.raises(seq_to_spice.NetlistError, match="not in the kit"):
        seq_to_spice.convert(design(cells), headers, "cfia_seq")


def test_unconnected_pin_fails(headers):
    broken = flop(6)
    del broken["connections"]["CLK"]
    with pytest.raises(seq_to_spice.NetlistError, match="unconnected"):
        seq_to_spice.convert(design({"a": flop(4), "b": flop(5), "c": broken}), headers, "cfia_seq")


def test_output_without_a_driver_fails(headers):
    with pytest.raises(seq_to_spice.NetlistError, match="driven by no cell"):
        seq_to_spice.convert(design({"a": flop(4), "b": flop(5)}), headers, "cfia_seq")


def test_undriven_input_fails(headers):
    with pytest.raises(seq_to_spice.NetlistError, match="nothing drives"):
        seq_to_spice.convert(design({"a": flop(4, d=40), "b": flop(5), "c": flop(6)}), headers, "cfia_seq")
