import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("seq_to_spice", ROOT / "scripts/seq_to_spice.py")
seq_to_spice = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(seq_to_spice)

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


LO_BITS = {"lo_i": 60, "lo_ib": 61, "lo_q": 62, "lo_qb": 63}


def design(cells, lo=None):
    """A cfia_seq module whose requests come from the given cells and whose LOs come
    from lo, or from flops of their own (Yosys JSON form)."""
    ports = {"test": {"direction": "input", "bits": [2]}, "tck": {"direction": "input", "bits": [3]},
             "pad_req": {"direction": "output", "bits": [4]}, "tone_req": {"direction": "output", "bits": [5]},
             "short_req": {"direction": "output", "bits": [6]}, "dclk": {"direction": "input", "bits": [7]},
             "demod": {"direction": "input", "bits": [8]}, "pol": {"direction": "input", "bits": [9]}}
    for name, bit in LO_BITS.items():
        ports[name] = {"direction": "output", "bits": [bit]}
    if lo is None:
        lo = lo_flops()
    return {"modules": {"cfia_seq": {"ports": ports, "cells": {**cells, **lo}, "netnames": {}}}}


def flop(q, d="1", clock=3, reset=2):
    return {"type": "sg13g2_dfrbp_1", "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output", "Q_N": "output"},
            "connections": {"D": [d], "CLK": [clock], "RESET_B": [reset], "Q": [q], "Q_N": [q + 10]}}


def lo_flops():
    return {f"z_{name}": flop(bit, d=9, clock=7, reset=8) for name, bit in LO_BITS.items()}


def buffer(output, driven_by):
    return {"type": "sg13g2_buf_1", "port_directions": {"A": "input", "X": "output"},
            "connections": {"A": [driven_by], "X": [output]}}


REQUESTS = {"a": flop(4), "b": flop(5), "c": flop(6)}


@pytest.fixture(scope="module")
def headers():
    return seq_to_spice.kit_headers(KIT.read_text())


def test_pins_follow_the_kit_header(headers):
    lines = seq_to_spice.convert(design({"a": flop(4), "b": flop(5), "c": flop(6)}), headers, "cfia_seq")
    assert headers["sg13g2_dfrbp_1"] == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert lines[0] == "X1 PAD_REQ n14 TCK VDD TEST VDD VSS sg13g2_dfrbp_1"
    assert lines[3:] == [f"X{4 + index} {name.upper()} n{bit + 10} DCLK POL DEMOD VDD VSS sg13g2_dfrbp_1"
                         for index, (name, bit) in enumerate(LO_BITS.items())]


def test_subcircuit_ports_in_order(tmp_path):
    path = tmp_path / "seq.spice"
    seq_to_spice.write_subckt(path, "test", "seq.json", "cfia_seq", [])
    assert path.read_text().splitlines()[1] == (
        ".subckt cfia_seq TEST TCK DCLK DEMOD POL PAD_REQ TONE_REQ SHORT_REQ LO_I LO_IB LO_Q LO_QB VDD VSS")


def lo_with(name, replacement, extra=None):
    lo = lo_flops()
    lo[f"z_{name}"] = replacement
    lo.update(extra or {})
    return lo


@pytest.mark.parametrize("lo, message", [
    # a buffer behind the flop
    (lo_with("lo_q", flop(80, d=9, clock=7, reset=8), {"y": buffer(LO_BITS["lo_q"], 80)}), "straight from"),
    # the inverted output of the flop
    (lo_with("lo_ib", dict(flop(81, d=9, clock=7, reset=8),
                           connections={"D": [9], "CLK": [7], "RESET_B": [8], "Q": [81], "Q_N": [61]})),
     "straight from"),
    # the flop also feeds a gate
    (lo_with("lo_i", flop(LO_BITS["lo_i"], d=9, clock=7, reset=8), {"y": buffer(82, LO_BITS["lo_i"])}), "also drives"),
])
def test_lo_not_straight_from_its_own_flop_fails(headers, lo, message):
    with pytest.raises(seq_to_spice.NetlistError, match=message):
        seq_to_spice.convert(design(REQUESTS, lo), headers, "cfia_seq")


def test_missing_lo_port_fails(headers):
    broken = design(REQUESTS)
    del broken["modules"]["cfia_seq"]["ports"]["lo_qb"]
    with pytest.raises(seq_to_spice.NetlistError, match="module ports"):
        seq_to_spice.convert(broken, headers, "cfia_seq")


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
