#!/usr/bin/env python3
"""Write the routed sequencer as a SPICE subcircuit of kit standard cells."""
import argparse
import re
import sys
from pathlib import Path

from scripts.seq_to_spice import (FLOP_OUTPUTS, PORTS, SUPPLIES, NetlistError, check_flop_outputs,
                                  kit_cells, write_subckt)

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


def cell_directions(text):
    """Pin directions of every cell in the kit's Verilog models."""
    directions = {}
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.DOTALL):
        pins = {}
        for way, names in re.findall(r"\b(input|output|inout)\s+([^;]+);", match.group(3)):
            for pin in names.split(","):
                pins[pin.strip().upper()] = way
        directions[match.group(1)] = pins
    return directions


def parse_module(text, top):
    """Ports with directions, and instances with their pin connections."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    header = re.search(rf"\bmodule\s+{re.escape(top)}\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.DOTALL)
    if not header:
        raise NetlistError(f"module {top} is not in the netlist")
    body = header.group(2)
    ports = {}
    instances = []
    for statement in re.split(r";", body):
        # Escaped names end at white space, so split only outside them
        statement = statement.strip()
        if not statement:
            continue
        declaration = re.match(r"^(input|output|inout|wire)\b(.*)$", statement, re.DOTALL)
        if declaration:
            if declaration.group(1) != "wire":
                for name in declaration.group(2).split(","):
                    name = str.strip(name)
                    if "[" in name and not name.startswith("\\"):
                        raise NetlistError(f"bus port {name} is not supported")
                    ports[name] = declaration.group(1)
            continue
        if statement.startswith("assign"):
            raise NetlistError(f"assign statements are not supported: {statement}")
        instance = re.match(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", statement, re.DOTALL)
        if not instance:
            raise NetlistError(f"unreadable statement: {statement[:80]}")
        connections = {}
        for pin, net in re.findall(rf"\.(\w+)\s*\(\s*({IDENTIFIER}(?:\s*\[\d+\])?|1'b[01])?\s*\)",
                                   instance.group(3)):
            if net:
                connections[pin.upper()] = str.strip(net)
        instances.append((str.strip(instance.group(2)), instance.group(1), connections))
    return ports, instances


def node_names(ports, instances):
    names = {port: port.upper() for port in ports}
    taken = {name.lower() for name in names.values()} | {supply.lower() for supply in SUPPLIES}
    for _, _, connections in instances:
        for net in connections.values():
            if net in names or net.startswith("1'b"):
                continue
            base = re.sub(r"[^A-Za-z0-9_]", "_", net.lstrip("\\")).strip("_") or "n"
            if base[0].isdigit():
                base = f"n{base}"
            name = base
            count = 0
            while name.lower() in taken:
                count += 1
                name = f"{base}_{count}"
            taken.add(name.lower())
            names[net] = name
    return names


def convert(text, cells, directions, top):
    ports, instances = parse_module(text, top)
    expected = [port for port in PORTS if port not in SUPPLIES]
    if sorted(port.upper() for port in ports) != sorted(expected):
        raise NetlistError(f"module ports {sorted(ports)} differ from {sorted(expected)}")
    names = node_names(ports, instances)

    drivers = {}
    for port, way in ports.items():
        if way == "input":
            drivers.setdefault(port, []).append(f"port {port}")
    for name, master, connections in instances:
        if master not in cells:
            raise NetlistError(f"cell {name} of type {master} is not in the kit netlist")
        if master not in directions:
            raise NetlistError(f"cell type {master} is not in the kit's Verilog models")
        for pin, net in connections.items():
            if directions[master].get(pin) == "output":
                drivers.setdefault(net, []).append(f"{name}.{pin}")
    for net, sources in drivers.items():
        if len(sources) > 1:
            raise NetlistError(f"net {net} has several drivers: {', '.join(sources)}")

    flop_ports = {port: port.upper() for port in ports if port.upper() in FLOP_OUTPUTS}
    pins_on = {}
    for name, master, connections in instances:
        for pin, net in connections.items():
            if net in flop_ports:
                pins_on.setdefault(flop_ports[net], []).append((name, master, pin, directions[master].get(pin)))
    check_flop_outputs(pins_on)

    lines = []
    dropped = {}
    kept_physical = {}
    count = 0
    for name, master, connections in sorted(instances):
        cell = cells[master]
        if cell["devices"] == 0:
            if connections:
                raise NetlistError(f"cell {name} ({master}) holds no devices but has connections")
            dropped[master] = dropped.get(master, 0) + 1
            continue
        pins = {pin.upper() for pin in cell["pins"]}
        extra = set(connections) - pins
        if extra:
            raise NetlistError(f"cell {name} ({master}) has pins {sorted(extra)} that the kit cell lacks")
        signal_pins = pins - set(SUPPLIES)
        if not signal_pins & set(connections) and signal_pins:
            raise NetlistError(f"cell {name} ({master}) is connected to nothing")
        if not any(directions[master].get(pin) == "output" for pin in connections):
            kept_physical[master] = kept_physical.get(master, 0) + 1
        nodes = []
        for pin in cell["pins"]:
            key = pin.upper()
            if key in SUPPLIES:
                nodes.append(key)
                continue
            way = directions[master].get(key)
            net = connections.get(key)
            if net is None:
                if way != "output":
                    raise NetlistError(f"pin {pin} of cell {name} ({master}) is unconnected")
                # an output left open gets a node of its own
                open_node = f"open_{count + 1}_{key}"
                if open_node.lower() in {node.lower() for node in names.values()}:
                    raise NetlistError(f"node {open_node} clashes with a net of the netlist")
                nodes.append(open_node)
                continue
            if net in ("1'b0", "1'b1"):
                if way != "input":
                    raise NetlistError(f"output {pin} of cell {name} is tied to a constant")
                nodes.append("VDD" if net == "1'b1" else "VSS")
                continue
            if way == "input" and net not in drivers:
                raise NetlistError(f"pin {pin} of cell {name} is on net {net}, which nothing drives")
            nodes.append(names[net])
        count += 1
        lines.append(f"X{count} {' '.join(nodes)} {master}")

    for port, way in ports.items():
        if way == "output":
            sources = drivers.get(port, [])
            if not sources or sources[0].startswith("port "):
                raise NetlistError(f"output {port} is driven by no cell")
    return lines, dropped, kept_physical


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path, help="the routed netlist, physical cells included")
    parser.add_argument("kit", type=Path, help="the kit's standard-cell SPICE netlist")
    parser.add_argument("models", type=Path, help="the kit's standard-cell Verilog models")
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", default="cfia_seq")
    arguments = parser.parse_args()
    try:
        cells = kit_cells(arguments.kit.read_text())
        if not cells:
            raise NetlistError(f"{arguments.kit} holds no .subckt")
        directions = cell_directions(arguments.models.read_text())
        lines, dropped, kept = convert(arguments.verilog.read_text(), cells, directions, arguments.top)
    except (OSError, ValueError, NetlistError) as error:
        sys.exit(f"routed_spice: {error}")
    write_subckt(arguments.output, "flow/routed_spice.py", arguments.verilog.name, arguments.top, lines)
    for master, number in sorted(dropped.items()):
        print(f"routed_spice: dropped {number} x {master}, which has no devices", file=sys.stderr)
    for master, number in sorted(kept.items()):
        print(f"routed_spice: kept {number} x {master}, a physical cell with devices", file=sys.stderr)


if __name__ == "__main__":
    main()
