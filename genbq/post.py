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


def release(record, vdd, after=0.0):
    """The one fall of the integrator reset after a time. A second fall means the sequencer misbehaved.

    While the supply itself ramps the logic levels are not yet those of vdd, so falls before
    `after` are not counted; a reset already released by then returns `after`.
    """
    falls = measure.crossings(record["time"], record["rst"], vdd / 2, rising=False)
    falls = falls[falls > after]
    if record["rst"][-1] > vdd / 2 or len(falls) == 0 and measure.sample(record["time"], record["rst"], [after])[0] > vdd / 2:
        raise measure.MeasureError("the integrator reset is never released")
    if len(falls) > 1:
        raise measure.MeasureError(f"the integrator reset was released {len(falls)} times")
    return float(falls[0]) if len(falls) else after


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
    record = measure.read_table(folder / "startup.data", ["en", "vout", "p1", "rst"])
    enabled = last_rise(record, "en", vdd / 2)
    release(record, vdd)
    instants = end_of_p1(record, vdd, enabled)
    y = measure.sample(record["time"], record["vout"], instants)
    settled, final = measure.settle_time(instants, y, band, record["time"][-1] - final_window)
    return {"settle_ms": (settled - enabled) * 1e3, "operating_point_v": final}


def startup_ramp(folder, vdd, band, final_window):
    """Settle time counted from the moment both vdd and vmid last reach 99 % of their final values."""
    record = measure.read_table(folder / "startup_ramp.data", ["supply", "mid", "vout", "p1", "rst"])
    ready = max(last_rise(record, "supply", 0.99 * record["supply"][-1]), last_rise(record, "mid", 0.99 * record["mid"][-1]))
    release(record, record["supply"][-1], after=ready)
    instants = end_of_p1(record, record["supply"][-1], ready)
    y = measure.sample(record["time"], record["vout"], instants)
    settled, final = measure.settle_time(instants, y, band, record["time"][-1] - final_window)
    return {"settle_ms": (settled - ready) * 1e3, "operating_point_v": final}


NOMINAL_BIAS_A = 1e-6


def bias(folder, band, final_window):
    """Start-up of both bias outputs from the en edge: the later of their last entries into the band.

    A current that ends below a tenth of its nominal value never started; it is given the whole
    record after the edge, which fails any sensible limit.
    """
    record = measure.read_table(folder / "bias.data", ["en", "ok", "ok_nomid", "i1", "i2", "ramp1", "ramp2", "late1", "late2",
                                                       "vmid_sweep", "ok_sweep"])
    level = record["en"][-1] / 2
    edge = last_rise(record, "en", level)
    after = record["time"] >= edge
    figures = {}
    times = []
    for name in ("i1", "i2"):
        current = record[name][after]
        final = float(np.mean(current[record["time"][after] >= record["time"][-1] - final_window]))
        figures[f"{name}_ua"] = final * 1e6
        if final < 0.1 * NOMINAL_BIAS_A:
            times.append(record["time"][-1] - edge)
            continue
        settled, _ = measure.settle_time(record["time"][after], current, band * final, record["time"][-1] - final_window)
        times.append(settled - edge)
    figures["startup_us"] = max(times) * 1e6
    # a bias that never started never raises ok; start-up above already fails then
    ok_rises = measure.crossings(record["time"], record["ok"], level, rising=True)
    if len(ok_rises):
        figures["ok_delay_us"] = (ok_rises[-1] - edge) * 1e6
    figures["ok_without_vmid_v"] = float(np.max(record["ok_nomid"][after]))
    figures.update(vmid_thresholds(record, 2 * level))
    # the ramped copies only have to start: both outputs above half the nominal current at the end
    end = record["time"] >= record["time"][-1] - final_window
    for name, pair in (("ramp_started", ("ramp1", "ramp2")), ("en_first_started", ("late1", "late2"))):
        figures[name] = float(all(np.min(record[one][end]) > 0.5 * NOMINAL_BIAS_A for one in pair))
    return figures


def vmid_thresholds(record, vdd):
    """vmid at which ok rises and falls again as vmid ramps up and back down, as fractions of vdd.

    A bias that never started never raises ok, and gives no figures here; its start-up fails.
    """
    time = record["time"]
    rises = measure.crossings(time, record["ok_sweep"], vdd / 2, rising=True)
    falls = measure.crossings(time, record["ok_sweep"], vdd / 2, rising=False)
    if len(rises) == 0 and len(falls) == 0 and record["ok_sweep"][-1] < vdd / 2:
        return {}
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise measure.MeasureError(f"ok rose {len(rises)} and fell {len(falls)} times as vmid went up and down, not once each")
    on, off = measure.sample(time, record["vmid_sweep"], [rises[0], falls[0]])
    return {"ok_on_ratio": on / vdd, "ok_off_ratio": off / vdd, "ok_hysteresis_mv": (on - off) * 1e3}


LOOPS = {"pm1_deg": ("11", "12"), "pm2_deg": ("22", "21")}


def loop(folder):
    """Phase margin of each OTA loop in each phase; each row's figure is the worse phase."""
    voltages = measure.read_ac_table(folder / "loop_voltage.data",
                                     [f"v({side}{name})" for pair in LOOPS.values() for name in pair for side in "ab"])
    currents = measure.read_ac_table(folder / "loop_current.data", [f"i(vt{name})" for pair in LOOPS.values() for name in pair])
    if not np.allclose(voltages["frequency"], currents["frequency"]):
        raise measure.MeasureError("the two injections ran at different frequencies")
    points = (folder / "loop_point.data").read_text().split() if (folder / "loop_point.data").is_file() else []
    if len(points) != 4:
        raise measure.MeasureError("loop_point.data must hold the four outputs' operating points")
    figures = {"dc_error_mv": max(abs(float(point)) for point in points)}
    for figure, names in LOOPS.items():
        margins = []
        for name in names:
            # i(vt) flows from the load side b through the probe to the OTA side a
            loop_gain = measure.double_injection_loop_gain(voltages[f"v(a{name})"], voltages[f"v(b{name})"], -currents[f"i(vt{name})"])
            margin, crossover = measure.phase_margin(voltages["frequency"], loop_gain)
            figures[f"pm{name}_deg"] = margin
            figures[f"ugf{name}_mhz"] = crossover / 1e6
            margins.append(margin)
        figures[figure] = min(margins)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["tone", "select", "startup", "startup_ramp", "loop", "bias"])
    parser.add_argument("--tone-stop-ms", type=float, default=3.235)
    parser.add_argument("--window", type=int, default=80)
    parser.add_argument("--band-mv", type=float, default=2.0)
    parser.add_argument("--final-ms", type=float, default=0.5)
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"]) if args.bench not in ("loop", "bias") else 0.0
        if args.bench == "tone":
            figures = tone(folder, vdd, args.tone_stop_ms * 1e-3)
        elif args.bench == "select":
            figures = select(folder, vdd, args.window)
        elif args.bench == "loop":
            figures = loop(folder)
        elif args.bench == "bias":
            figures = bias(folder, 0.05, 10e-6)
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
