#!/usr/bin/env python3
"""Merges the parallel fingers of an extracted netlist into multi-finger devices.

Magic extracts every finger of a transistor as a device of its own, which doubled the run time
of the whole circuit. Fingers that share all four nets, the model, the length and the finger
width become one device with the summed width, nf fingers and the summed junctions, as in the
schematic. A dummy with drain, gate, source and body on one net carries no current and goes.
Capacitors and everything else pass through unchanged.
"""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$", re.IGNORECASE)
JUNCTIONS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def parameters(text):
    values = {}
    for item in text.split():
        name, _, value = item.partition("=")
        if not value:
            raise MergeError(f"unreadable parameter {item!r}")
        try:
            values[name.lower()] = float(value)
        except ValueError as error:
            raise MergeError(f"unreadable parameter {item!r}") from error
    for name in ("w", "l"):
        if name not in values:
            raise MergeError(f"a device without {name}")
    return values


def merge(netlist):
    """Returns the merged netlist and the device counts before and after."""
    out = []
    groups = {}
    order = []
    before = 0
    for line in netlist.splitlines():
        match = MOS.match(line.strip())
        if not match:
            out.append(line)
            continue
        before += 1
        name, drain, gate, source, body, model, rest = match.groups()
        values = parameters(rest)
        if drain == gate == source == body:
            continue
        fingers = int(values.get("nf", 1))
        key = (min(drain, source), max(drain, source), gate, body, model.lower(),
               round(values["l"], 4), round(values["w"] / fingers, 4))
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, body), "model": model,
                           "l": values["l"], "w": 0.0, "nf": 0, **dict.fromkeys(JUNCTIONS, 0.0)}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["w"] += values["w"]
        group["nf"] += fingers
        for junction in JUNCTIONS:
            group[junction] += values.get(junction, 0.0)
    lines = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            junctions = " ".join(f"{junction}={group[junction]:.6g}" for junction in JUNCTIONS)
            lines.append(f"{group['name']} {' '.join(group['nets'])} {group['model']} {junctions} "
                         f"w={group['w']:.6g} l={group['l']:.6g} nf={group['nf']}")
        else:
            lines.append(item)
    return "\n".join(lines) + "\n", before, len(order)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("--write", type=Path, required=True)
    args = parser.parse_args()
    try:
        text, before, after = merge(args.extracted.read_text())
    except (OSError, MergeError) as error:
        sys.exit(f"merge_fingers: {error}")
    if before == 0:
        sys.exit(f"merge_fingers: no transistor in {args.extracted}")
    args.write.parent.mkdir(parents=True, exist_ok=True)
    args.write.write_text(f"* Written by scripts/merge_fingers.py from {args.extracted.name}: {before} transistors"
                          f" merged into {after}.\n" + text)
    print(f"merge_fingers: {before} transistors merged into {after}")


if __name__ == "__main__":
    main()
