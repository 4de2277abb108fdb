#!/usr/bin/env python3
"""Write the synthesised sequencer as a SPICE subcircuit of kit standard cells."""
import argparse
import json
import re
import sys
from pathlib import Path

PORTS = ["TEST", "TCK", "DCLK", "DEMOD", "POL", "PAD_REQ", "TONE_REQ", "SHORT_REQ",
         "LO_I", "LO_IB", "LO_Q", "LO_QB", "VDD", "VSS"]
SUPPLIES = ("VDD", "VSS")
# Each LO must come from a flip-flop's Q with nothing but an antenna diode beside it
# on the net, because a gate there could glitch a demodulator switch.
FLOP_OUTPUTS = ("LO_I", "LO_IB", "LO_Q", "LO_QB")
FLOP = re.compile(r"^sg13g2_dfrbpq?_\d+$")
ANTENNA = re.compile(r"^sg13g2_antenna")


class NetlistError(Exception):
    pass


def kit_cells(text):
    """Pins in .subckt order and the number of device lines, for every kit cell."""
    cells = {}
    name = None
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if re.match(r"(?i)^\s*\.subckt\s", line):
            # gather continuation lines of the header
            words = line.split()[1:]
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                words += lines[index][1:].split()
            name = words[0]
            cells[name] = {"pins": [word for word in words[1:] if "=" not in word], "devices": 0}
        elif re.match(r"(?i)^\s*\.ends", line):
            name = None
        elif name and line.strip() and not line.lstrip().startswith(("*", "+", ".")):
            cells[name]["devices"] += 1
        index += 1
    return cells


def kit_headers(text):
    return {name: cell["pins"] for name, cell in kit_cells(text).items()}


def check_flop_outputs(pins_on):
    """pins_on maps an output port to the (cell, type, pin, direction) on its net."""
    for port in FLOP_OUTPUTS:
        pins = pins_on.get(port, [])
        sources = [pin for pin in pins if pin[3] == "output"]
        if len(sources) != 1 or not FLOP.match(sources[0][1]) or sources[0][2].upper() != "Q":
            found = ", ".join(f"{cell}.{pin} ({kind})" for cell, kind, pin, _ in sources) or "nothing"
            raise NetlistError(f"output {port} must come straight from a flip-flop's Q, not from {found}")
        loads = [f"{cell}.{pin} ({kind})" for cell, kind, pin, way in pins
                 if way != "output" and not ANTENNA.match(kind)]
        if loads:
            raise NetlistError(f"the flip-flop of {port} also drives {', '.join(loads)}")


def net_names(module):
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for position, bit in enumerate(bits):
            names[bit] = port.upper() if len(bits) == 1 else f"{port.upper()}_{position}"
    # readable names from the RTL, then numbered ones for what is left
    ordered = sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for name, info in ordered:
        bits = info["bits"]
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")
        for position, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            if info.get("hide_name", 0):
                names[bit] = f"n{bit}"
            else:
                names[bit] = clean if len(bits) == 1 else f"{clean}_{position}"
    used = {}
    for bit, name in sorted(names.items(), key=lambda item: str(item[0])):
        count = used.get(name.lower(), 0)
        used[name.lower()] = count + 1
        if count:
            names[bit] = f"{name}_{count}"
    return names


def convert(design, headers, top):
    if top not in design.get("modules", {}):
        raise NetlistError(f"module {top} is not in the JSON netlist")
    module = design["modules"][top]
    ports = {name.upper(): info for name, info in module["ports"].items()}
    expected = [port for port in PORTS if port not in SUPPLIES]
    if sorted(ports) != sorted(expected):
        raise NetlistError(f"module ports {sorted(ports)} differ from {sorted(expected)}")
    names = net_names(module)

    drivers = {}
    for port, info in ports.items():
        if info["direction"] == "input":
            for bit in info["bits"]:
                drivers.setdefault(bit, []).append(f"port {port}")
    for cell_name, cell in module["cells"].items():
        directions = cell.get("port_directions")
        if not directions:
            raise NetlistError(f"cell {cell_name} has no pin directions")
        for pin, bits in cell["connections"].items():
            if directions.get(pin) == "output":
                for bit in bits:
                    drivers.setdefault(bit, []).append(f"{cell_name}.{pin}")
    for bit, sources in drivers.items():
        if isinstance(bit, int) and len(sources) > 1:
            raise NetlistError(f"net {names.get(bit, bit)} has several drivers: {', '.join(sources)}")

    flop_ports = {bit: port for port in FLOP_OUTPUTS if port in ports for bit in ports[port]["bits"]}
    pins_on = {}
    for cell_name, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            for bit in bits:
                if bit in flop_ports:
                    pins_on.setdefault(flop_ports[bit], []).append(
                        (cell_name, cell["type"], pin, cell["port_directions"].get(pin)))
    check_flop_outputs(pins_on)

    lines = []
    for count, (cell_name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in headers:
            raise NetlistError(f"cell {cell_name} of type {kind} is not in the kit netlist")
        connections = {pin.upper(): bits for pin, bits in cell["connections"].items()}
        directions = {pin.upper(): way for pin, way in cell["port_directions"].items()}
        extra = set(connections) - {pin.upper() for pin in headers[kind]}
        if extra:
            raise NetlistError(f"cell {cell_name} ({kind}) has pins {sorted(extra)} that the kit cell lacks")
        nodes = []
        for pin in headers[kind]:
            key = pin.upper()
            if key in SUPPLIES:
                nodes.append(key)
                continue
            bits = connections.get(key)
            if not bits:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell_name} carries {len(bits)} bits")
            bit = bits[0]
            if bit in ("0", "1"):
                if directions.get(key) != "input":
                    raise NetlistError(f"output {pin} of cell {cell_name} is tied to a constant")
                nodes.append("VDD" if bit == "1" else "VSS")
                continue
            if not isinstance(bit, int):
                raise NetlistError(f"pin {pin} of cell {cell_name} is tied to the constant {bit!r}")
            name = names.setdefault(bit, f"n{bit}")
            if directions.get(key) == "input" and bit not in drivers:
                raise NetlistError(f"pin {pin} of cell {cell_name} is on net {name}, which nothing drives")
            nodes.append(name)
        lines.append(f"X{count} {' '.join(nodes)} {kind}")

    for port, info in ports.items():
        for bit in info["bits"]:
            if not isinstance(bit, int):
                raise NetlistError(f"port {port} is tied to the constant {bit!r}")
            if info["direction"] == "output":
                sources = drivers.get(bit, [])
                if not sources or sources[0].startswith("port "):
                    raise NetlistError(f"output {port} is driven by no cell")
    return lines


def write_subckt(path, generator, source, top, lines):
    text = [
        f"* Generated by {generator} from {source}, do not edit",
        f".subckt {top} {' '.join(PORTS)}",
        *lines,
        f".ends {top}",
    ]
    path.write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", type=Path)
    parser.add_argument("kit", type=Path, help="the kit's standard-cell SPICE netlist")
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", default="cfia_seq")
    arguments = parser.parse_args()
    try:
        design = json.loads(arguments.json.read_text())
        headers = kit_headers(arguments.kit.read_text())
        if not headers:
            raise NetlistError(f"{arguments.kit} holds no .subckt")
        lines = convert(design, headers, arguments.top)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        sys.exit(f"seq_to_spice: {error}")
    write_subckt(arguments.output, "scripts/seq_to_spice.py", arguments.json.name, arguments.top, lines)


if __name__ == "__main__":
    main()
