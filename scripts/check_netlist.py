#!/usr/bin/env python3
"""Reject a cell netlist that xschem left incomplete."""
import re
import sys
from pathlib import Path


def problems(text, cell):
    found = []
    if not re.search(rf"(?m)^\.subckt {re.escape(cell)}\b", text):
        found.append(f"no .subckt {cell} line")
    if not re.search(r"(?m)^\.ends\b", text):
        found.append("no .ends line")
    # every net of a leaf cell is labelled, so an xschem-made name means a pin left open
    for name in sorted(set(re.findall(r"(?<![\w.])net\d+\b", text))):
        found.append(f"unlabelled net {name}")
    return found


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
