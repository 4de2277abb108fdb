#!/usr/bin/env python3
"""Reject a cell netlist that xschem left incomplete."""
import re
import sys
from collections import Counter
from pathlib import Path


def problems(text, cell):
    found = []
    if not re.search(rf"(?m)^\.subckt {re.escape(cell)}\b", text):
        found.append(f"no .subckt {cell} line")
    if not re.search(r"(?m)^\.ends\b", text):
        found.append("no .ends line")
    # inner nets are wired and unnamed, so a pin left open shows as a net that
    # touches one device pin and is no port
    ports = set(subckt_ports(text, cell))
    touches = Counter(net for device in devices(text) for net in device[1:])
    for name in sorted(net for net, count in touches.items() if count == 1 and net not in ports):
        found.append(f"open pin on net {name}")
    return found


def subckt_ports(text, cell):
    match = re.search(rf"(?m)^\.subckt {re.escape(cell)}\b(.*(?:\n\+.*)*)", text)
    return match.group(1).replace("\n+", " ").split() if match else []


def devices(text):
    """Each device as its name followed by its nets (the words before the model)."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        yield [words[0]] + nets[:-1]


def main():
    path, cell = Path(sys.argv[1]), sys.argv[2]
    if not path.exists():
        sys.exit(f"{path}: xschem wrote no netlist")
    found = problems(path.read_text(), cell)
    if found:
        path.rename(path.with_suffix(".bad"))
        sys.exit(f"{path}: " + "; ".join(found))


if __name__ == "__main__":
    main()
