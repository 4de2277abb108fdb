#!/usr/bin/env python3
"""Drop the floating rppd bodies from Magic's netlist of a drawn block."""
import re
import sys
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.I)

# signoff ties every node with no DC path to ground through this resistor
FLOATING = re.compile(r"^Rfloat\S*\s+(\S+)\s+0\s+1e15\s*$", re.I)


class NetlistError(Exception):
    pass


def drop_floating(text):
    """The netlist without its floating nodes and every element on them, and the
    capacitance dropped. Magic leaves each rppd body as a node of its own with only
    capacitance, which the kit's rppd model already holds (its ca and cp terms)."""
    lines = text.rstrip("\n").split("\n")
    floating = {found.group(1).lower() for found in map(FLOATING.match, lines) if found}
    kept, dropped = [], 0.0
    for line in lines:
        words = line.split()
        if floating and words and words[0][0] in "cCrR" and len(words) >= 4 and (
                words[1].lower() in floating or words[2].lower() in floating):
            if words[0][0] in "cC":
                dropped += value(words[3])
            continue
        if floating and words and words[0][0] not in "*.+" and any(word.lower() in floating for word in words[1:]):
            raise NetlistError(f"{words[0]} has a floating node and is no capacitor or resistor")
        kept.append(line)
    return "\n".join(kept) + "\n", len(floating), dropped


def value(text):
    found = NUMBER.fullmatch(text)
    if not found:
        raise NetlistError(f"{text!r} is not a number")
    return float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1.0)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: extracted.py EXTRACTED.spice OUT.spice")
    source, out = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        if not source.is_file():
            raise NetlistError(f"{source} does not exist")
        text, nodes, dropped = drop_floating(source.read_text())
    except NetlistError as error:
        sys.exit(f"extracted: {error}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{source.stem}: {nodes} floating nodes dropped with {dropped * 1e15:.1f} fF")


if __name__ == "__main__":
    main()
