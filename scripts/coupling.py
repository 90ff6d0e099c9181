#!/usr/bin/env python3
"""Prints the extracted coupling between the top-plate nets of genbq_core and its driven nets.

The fringe between the two plates of one capacitor is left out, since it acts in parallel with
that capacitor. Signal nets and phase lines are summed apart.
"""

import argparse
import re
import sys
from pathlib import Path

TOP = {"vg1", "vg2", "c3r", "c4r", "c5r", "c6r"} | {f"c{c}t{k}" for c in (4, 6) for k in range(4)}
SIGNALS = {"v1", "vout", "vin", "c3l", "c4l", "c5l", "c6l"}
CLOCKS = {"p1", "p1b", "p2", "p2b", "p1e", "p1eb", "p2e", "p2eb"}
PLATES = {("vg1", "v1"), ("vg2", "vout"), ("c3r", "c3l"), ("c4r", "c4l"), ("c5r", "c5l"), ("c6r", "c6l")} | \
         {(f"c{c}t{k}", f"c{c}l") for c in (4, 6) for k in range(4)}
WIRE = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$")


def couplings(netlist):
    pairs = {}
    for line in netlist.splitlines():
        match = WIRE.match(line.strip())
        if not match:
            continue
        first, second, value = match.group(1), match.group(2), float(match.group(3))
        top, other = (first, second) if first in TOP else (second, first)
        if top not in TOP or (top, other) in PLATES or other not in SIGNALS | CLOCKS:
            continue
        pairs[(top, other)] = pairs.get((top, other), 0.0) + value
    return pairs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    args = parser.parse_args()
    try:
        pairs = couplings(args.extracted.read_text())
    except OSError as error:
        sys.exit(f"coupling: {error}")
    if not pairs:
        sys.exit("coupling: no top-plate net found in the extraction")
    print("| Top-plate net | Driven net | fF |\n|---|---|---|")
    for (top, other), value in sorted(pairs.items(), key=lambda item: -item[1]):
        print(f"| {top} | {other} | {value * 1e15:.4f} |")
    signal = sum(value for (top, other), value in pairs.items() if other in SIGNALS)
    clock = sum(value for (top, other), value in pairs.items() if other in CLOCKS)
    print(f"\nFrom signal nets {signal * 1e15:.4f} fF in all, from phase lines {clock * 1e15:.4f} fF in all.")


if __name__ == "__main__":
    main()
