"""Figures of the transient benches, from the records that their decks write in $SIGNOFF_DIR.

Run from the project's root as `python3 -m genbq.post BENCH [options]`; prints "name = number".
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .filter import CLOCK_HZ

TONE_HZ = 3400.0
REJECTED_HZ = 1600.0


def end_of_p1(record, vdd, start):
    """Instants at which p1 falls through half the supply, after start."""
    edges = measure.crossings(record["time"], record["p1"], vdd / 2, rising=False)
    edges = edges[edges > start]
    if len(edges) < 12:
        raise measure.MeasureError(f"only {len(edges)} ends of p1 after {start * 1e3:.3f} ms")
    return edges


def release(record, vdd):
    """The last fall of the integrator reset."""
    falls = measure.crossings(record["time"], record["rst"], vdd / 2, rising=False)
    if len(falls) == 0 or record["rst"][-1] > vdd / 2:
        raise measure.MeasureError("the integrator reset is never released")
    return falls[-1]


def last_rise(record, name, level):
    rises = measure.crossings(record["time"], record[name], level, rising=True)
    if len(rises) == 0:
        raise measure.MeasureError(f"{name} never rises through {level:g} V")
    return rises[-1]


def tone(folder, vdd, tone_stop):
    record = measure.read_table(folder / "tone.data", ["src", "vout", "p1", "rst"])
    instants = end_of_p1(record, vdd, release(record, vdd))
    x = measure.sample(record["time"], record["src"], instants)
    y = measure.sample(record["time"], record["vout"], instants)
    f0, q, gain = measure.tone_figures(x, y, CLOCK_HZ)
    on = instants < tone_stop
    thd = measure.thd_dbc(x[on], y[on], TONE_HZ, CLOCK_HZ)
    return {"f0_hz": f0, "q": q, "peak_gain_db": gain, "thd_dbc": thd, "samples": len(y)}


def select(folder, vdd, window):
    record = measure.read_table(folder / "select.data", ["src", "vout", "p1", "rst"])
    instants = end_of_p1(record, vdd, release(record, vdd))[-window:]
    if len(instants) < window:
        raise measure.MeasureError(f"fewer than {window} samples after the release")
    x = measure.sample(record["time"], record["src"], instants)
    y = measure.sample(record["time"], record["vout"], instants)
    wanted = round(TONE_HZ / CLOCK_HZ * window)
    unwanted = round(REJECTED_HZ / CLOCK_HZ * window)
    if abs(wanted - TONE_HZ / CLOCK_HZ * window) > 1e-9 or abs(unwanted - REJECTED_HZ / CLOCK_HZ * window) > 1e-9:
        raise measure.MeasureError(f"a window of {window} samples is not coherent with both tones")
    return {"rejection_db": measure.rejection_db(x, y, wanted, unwanted)}


def startup(folder, vdd, band, final_window):
    record = measure.read_table(folder / "startup.data", ["en", "vout", "p1"])
    enabled = last_rise(record, "en", vdd / 2)
    instants = end_of_p1(record, vdd, enabled)
    y = measure.sample(record["time"], record["vout"], instants)
    settled, final = measure.settle_time(instants, y, band, record["time"][-1] - final_window)
    return {"settle_ms": (settled - enabled) * 1e3, "operating_point_v": final}


def startup_ramp(folder, vdd, band, final_window):
    """Settle time counted from the moment both vdd and vmid last reach 99 % of their final values."""
    record = measure.read_table(folder / "startup_ramp.data", ["supply", "mid", "vout", "p1"])
    ready = max(last_rise(record, "supply", 0.99 * record["supply"][-1]), last_rise(record, "mid", 0.99 * record["mid"][-1]))
    instants = end_of_p1(record, record["supply"][-1], ready)
    y = measure.sample(record["time"], record["vout"], instants)
    settled, final = measure.settle_time(instants, y, band, record["time"][-1] - final_window)
    return {"settle_ms": (settled - ready) * 1e3, "operating_point_v": final}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["tone", "select", "startup", "startup_ramp"])
    parser.add_argument("--tone-stop-ms", type=float, default=3.235)
    parser.add_argument("--window", type=int, default=80)
    parser.add_argument("--band-mv", type=float, default=2.0)
    parser.add_argument("--final-ms", type=float, default=0.5)
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        if args.bench == "tone":
            figures = tone(folder, vdd, args.tone_stop_ms * 1e-3)
        elif args.bench == "select":
            figures = select(folder, vdd, args.window)
        elif args.bench == "startup":
            figures = startup(folder, vdd, args.band_mv * 1e-3, args.final_ms * 1e-3)
        else:
            figures = startup_ramp(folder, vdd, args.band_mv * 1e-3, args.final_ms * 1e-3)
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"genbq.post {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
