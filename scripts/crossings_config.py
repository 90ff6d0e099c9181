#!/usr/bin/env python3
"""Writes the configuration of the crossings run: signoff/genbq.toml's benches and own rows at the
corners that the specification's ranges allow beyond its three, plus the core alone."""

import argparse
from pathlib import Path

HEADER = '''# Written by scripts/crossings_config.py from signoff/genbq.toml; not hand-written.
kind = "models"
kit = "sky130"
name = "crossings"

[models]
no_liberty = "genbq is an analog IP judged by its own transistor benches"

# CROSSINGS
[[corner]]
name = "ss_cold_high_supply"
process = "ss"
vdd = 1.98
temp = -40

[[corner]]
name = "ff_hot_low_supply"
process = "ff"
vdd = 1.62
temp = 85

[[corner]]
name = "ss_passives_low"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_passives_high"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"
'''

CORE = '''
# THE CORE ALONE
[[bench]]
name = "core_tone"
deck = "benches/core_tone.sp"
post = "python3 -m genbq.post core_tone --tone-stop-ms 4.11764705882"

[[spec]]
name = "core_f0"
about = "Centre frequency of the extracted core alone on bench phases (limits of the f0 row)"
figure = "core_tone.f0_hz"
min = 3332.0
max = 3468.0
unit = "Hz"
'''


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--from", dest="source", type=Path, default=Path("signoff/genbq.toml"))
    parser.add_argument("--write", type=Path, required=True)
    args = parser.parse_args()
    lines = args.source.read_text().splitlines()
    body = [line for line in lines if not line.startswith("include = ")]
    if len(body) != len(lines) - 1:
        raise SystemExit("crossings_config: signoff/genbq.toml must have exactly one include")
    # the planted faults belong to CI, not to this run
    text = "\n".join(body)
    text = text[:text.index("# PLANTED FAULTS")] if "# PLANTED FAULTS" in text else text
    args.write.parent.mkdir(parents=True, exist_ok=True)
    args.write.write_text(HEADER + "\n" + text + CORE)


if __name__ == "__main__":
    main()
