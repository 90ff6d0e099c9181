"""Leakage of genbq_seq in power-down from the kit's Liberty, cell by cell, in the state each cell holds.

Run from the project's root: python3 runs/seq_leakage/liberty_leakage.py
"""

import os
import re
import sys
from pathlib import Path

LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib"
LIBERTY_VDD = 1.95

# POWER-DOWN STATE
# arstn low clears both flops (state 00), so rst is high and rstb low; clk is the stopped level.
def instances(clk):
    return [
        ("x0", "inv_1", {"A": 0}),
        ("x1", "nor2b_1", {"A": 0, "B_N": 0}),
        ("x2", "nand2b_1", {"A_N": 0, "B": 0}),
        ("x3", "or2_0", {"A": 0, "B": 0}),
        ("x4", "dfrtp_1", {"CLK": clk, "D": 1, "RESET_B": 0, "Q": 0}),
        ("x5", "dfrtp_1", {"CLK": clk, "D": 0, "RESET_B": 0, "Q": 0}),
        ("x6", "clkbuf_1", {"A": clk}),
    ]


def cell_text(liberty, name):
    start = liberty.index(f'cell ("sky130_fd_sc_hd__{name}")')
    end = liberty.index("cell (", start + 1)
    return liberty[start:end]


def leakage_nw(text, pins):
    """The leakage_power value whose when condition the pins meet, and the cell's average."""
    average = float(re.search(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)", text).group(1))
    for value, condition in re.findall(r'leakage_power \(\) \{\s*value\s*:\s*([0-9.eE+-]+);\s*when\s*:\s*"([^"]+)"', text):
        terms = condition.split("&")
        if all(pins[term.lstrip("!")] == (0 if term.startswith("!") else 1) for term in terms):
            return float(value), average
    raise ValueError(f"no leakage state matches {pins}")


def main():
    liberty = LIBERTY.read_text()
    print(f"{LIBERTY.name}, nW at {LIBERTY_VDD} V and 100 C, nA = nW / {LIBERTY_VDD}")
    print("| Instance | Cell | State leakage, clk low (nW) | State leakage, clk high (nW) | Cell average (nW) |")
    print("|---|---|---|---|---|")
    totals = [0.0, 0.0, 0.0]
    for (instance, cell, low_pins), (_, _, high_pins) in zip(instances(0), instances(1)):
        text = cell_text(liberty, cell)
        low, average = leakage_nw(text, low_pins)
        high, _ = leakage_nw(text, high_pins)
        totals = [totals[0] + low, totals[1] + high, totals[2] + average]
        print(f"| {instance} | {cell} | {low:.2f} | {high:.2f} | {average:.2f} |")
    print(f"| all | | {totals[0]:.1f} | {totals[1]:.1f} | {totals[2]:.1f} |")
    print(f"current: clk low {totals[0] / LIBERTY_VDD:.2f} nA, clk high {totals[1] / LIBERTY_VDD:.2f} nA, "
          f"cell averages {totals[2] / LIBERTY_VDD:.2f} nA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
