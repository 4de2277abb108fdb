#!/usr/bin/env python3
"""Compare a cell's netlist with its reference device for device, using netgen."""
import json
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

SETUP = Path(__file__).resolve().with_name("netgen_exact.tcl")

# inner nets that benches, probes and the input layout refer to by name
NAMED_NETS = {
    "cfia_bias": ["NGATE", "PGATE", "KICK"],
    "cfia_cmfb": ["AVG", "CTAIL", "PB"],
    "cfia_input": ["S1", "S2", "D1", "D2", "TAIL", "RM"],
    "cfia_output": ["SRP", "SRN", "ST", "STD", "Z", "ZD", "ATAIL", "CAS"],
    "cfia_testnet": ["PAD_GATE_P", "PAD_GATE_N", "TONE_GATE", "SHORT_GATE", "TAP_P", "TAP_N"],
    "cfia_demod": ["IVGP", "IVGN", "IGP", "IGN", "QVGP", "QVGN", "QGP", "QGN"],
}

# devices that benches probe by name (@n.x...)
PROBED_DEVICES = {
    "cfia_bias": ["XM1"],
    "cfia_input": ["XMs1", "XMs2"],
}


class CompareError(Exception):
    pass


def subckt_line(text, cell):
    """The .subckt line of cell with its continuation lines joined."""
    match = re.search(rf"(?m)^\.subckt {re.escape(cell)}\b.*(?:\n\+.*)*", text)
    if not match:
        raise CompareError(f"no .subckt {cell} line")
    return " ".join(match.group(0).replace("\n+", " ").split())


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(value):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", value.lower())
    if not match:
        return value
    return f"{float(match.group(1)) * SCALE.get(match.group(2), 1):.6g}"


def device_line(text, name):
    """A device's line with its values in one notation (2u and 2e-6 alike)."""
    match = re.search(rf"(?m)^{re.escape(name)}\s.*$", text)
    if not match:
        return None
    words = [word.split("=", 1) for word in match.group(0).split()]
    return " ".join(f"{word[0]}={number(word[1])}" if len(word) == 2 else word[0] for word in words)


def with_named_ports(text, cell, nets):
    """Add the named inner nets to the port list, so netgen must pair them by name."""
    ports = subckt_line(text, cell).split()[2:]
    extra = [net for net in nets if net not in ports]
    if not extra:
        return text
    return re.sub(rf"(?m)^(\.subckt {re.escape(cell)}\b.*)$", lambda m: m.group(1) + " " + " ".join(extra),
                  text, count=1)


def read_report(report, json_report, cell):
    """Problems that netgen's two reports show, or CompareError if they can't be read."""
    try:
        text = report.read_text()
        results = json.loads(json_report.read_text())
    except (OSError, ValueError) as error:
        raise CompareError(f"netgen left no readable report: {error}") from error

    top = [entry for entry in results if isinstance(entry, dict) and entry.get("name") == [cell, cell]]
    finals = re.findall(r"(?m)^Final result:\s*(.*)$", text)
    if len(top) != 1 or not finals:
        raise CompareError(f"netgen's report has no result for {cell}")
    top = top[0]

    found = []
    if finals[-1].strip() != "Circuits match uniquely.":
        found.append(f"netgen: {finals[-1].strip()}")
    if "Property errors were found" in text:
        found.append("netgen: property errors")
    for key in ("badnets", "badelements", "properties"):
        if top.get(key):
            found.append(f"netgen: {key} {json.dumps(top[key])[:400]}")
    devices, nets, pins = top.get("devices"), top.get("nets"), top.get("pins")
    if not devices or not nets or not pins:
        raise CompareError(f"netgen's report on {cell} lacks devices, nets or pins")
    if sorted(map(tuple, devices[0])) != sorted(map(tuple, devices[1])):
        found.append(f"device counts differ: {devices[0]} against {devices[1]}")
    if nets[0] != nets[1]:
        found.append(f"net counts differ: {nets[0]} against {nets[1]}")
    if sorted(pins[0]) != sorted(pins[1]):
        found.append(f"pins differ: {sorted(pins[0])} against {sorted(pins[1])}")
    return found


def compare(reference, candidate, cell, netgen="netgen", setup=SETUP):
    """Every difference between two netlists of cell, as a list of lines (empty if equal)."""
    if not shutil.which(netgen):
        raise CompareError(f"{netgen} is not on PATH")
    reference_text, candidate_text = Path(reference).read_text(), Path(candidate).read_text()

    found = []
    if subckt_line(reference_text, cell) != subckt_line(candidate_text, cell):
        found.append(f"port order differs: {subckt_line(candidate_text, cell)}")
    for name in PROBED_DEVICES.get(cell, []):
        if device_line(reference_text, name) != device_line(candidate_text, name):
            found.append(f"probed device {name} differs: {device_line(candidate_text, name)}")

    nets = NAMED_NETS.get(cell, [])
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        # netgen refuses two circuits read from one file name
        left, right = folder / "reference.spice", folder / "candidate.spice"
        left.write_text(with_named_ports(reference_text, cell, nets))
        right.write_text(with_named_ports(candidate_text, cell, nets))
        report = folder / "report.txt"
        run = subprocess.run([netgen, "-batch", "lvs", f"{left} {cell}", f"{right} {cell}", str(setup),
                              str(report), "-json"], cwd=folder, capture_output=True, text=True, timeout=120)
        if run.returncode != 0:
            raise CompareError(f"netgen exited with {run.returncode}: {run.stderr.strip()[-400:]}")
        found += read_report(report, report.with_suffix(".json"), cell)
    return found


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: compare_netlists.py REFERENCE.spice CANDIDATE.spice CELL")
    reference, candidate, cell = sys.argv[1:]
    try:
        found = compare(reference, candidate, cell)
    except CompareError as error:
        sys.exit(f"{cell}: {error}")
    if found:
        sys.exit(f"{cell}: " + "\n  ".join(["differs from its reference"] + found))
    print(f"{cell}: equal to its reference")


if __name__ == "__main__":
    main()
