"""The compression sweeps of the whole amplifier (benches/sweep.sp), reduced to
the datasheet's figures: a table a frequency and the transistors' P1dB.

Each driven record is read as the RF benches read theirs (benches/meas/post.py):
output power, supply power and stage current over the last window of whole
periods (22-23 ns), each also over the two windows before it, and judged by the
settling estimate (rfmeas.settle_db with post.py's floor for the window): a
record more than 0.02 dB from settled is marked unsettled, and no figure that
the datasheet prints as read (P1dB) is taken from it. Compression is the
small-signal gain of the deck's AC analysis (as in the compress bench) less the
gain of the record: negative where the stage expands.

Every function raises rfmeas.MeasureError when its records cannot give the
figure: a missing or garbled record, a sweep of fewer than two levels, two
records at one drive level, an AC record that does not span the frequency.
"""

import glob
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import post  # noqa: E402
import rfmeas as m  # noqa: E402

FREQS_MHZ = (430, 434, 440, 860, 868, 895, 930)     # the deck's frequencies
BANDS = (("433 MHz band", 430, 440), ("868/915 MHz band", 860, 930))
WINDOW = 22e-9             # least window: whole periods of 22 ns or more (post.PERIODS: 10 at 434, 20 at 868 and 895 MHz)
COMPRESSED_DB = 2.0        # the deck ends a frequency at this compression
DRAIN_LIMIT_V = 6.5        # or at this drain peak (the g5v0d10v5 cascode's, the architecture's budgets)
NFET01_LIMIT_V = 1.98      # nfet_01v8 gate and drain (design review R8)


def window_periods(freq):
    """Whole periods of freq in the shortest window of WINDOW seconds or more."""
    if not freq > 0:
        raise m.MeasureError(f"frequency {freq} is not positive")
    return math.ceil(WINDOW * freq - 1e-6)


def point(table, freq, name="record"):
    """One drive level: available power, output power at freq, power into rfin,
    supply power, the stage's current, drain minimum and peak, and the peak of
    the nfet_01v8 gate and drain nodes, over the last window; for output power,
    supply power and stage current their estimated distance from settled
    ("settle", dB) or the estimate's refusals ("unsettled")."""
    t = table["time"]
    periods = window_periods(freq)
    stop, span = t[-1], periods / freq
    post.need_three(t, span, name)
    source = m.phasor(t, m.column(table, "v(src)"), freq, stop, periods)
    vin = m.phasor(t, m.column(table, "v(rfin)"), freq, stop, periods)
    iin = m.phasor(t, m.column(table, "i(vsig)"), freq, stop, periods)
    vout = m.column(table, "v(rfout)")
    stage = -m.column(table, "i(vsddpa)")
    figures = {"pout": post.tone_dbm(t, vout, freq),
               "pdc": post.log_of(lambda a, b: post.supply_power(table, a, b)),
               "istage": post.log_of(lambda a, b: m.average(t, stage, a, b))}
    what = {"pout": "output power", "pdc": "supply power", "istage": "stage current"}
    last, settle, unsettled = {}, {}, []
    for key, figure in figures.items():
        last[key], left, refusal = post.estimate(t, figure, span, f"{name}: {what[key]}")
        if refusal is None:
            settle[key] = left
        else:
            unsettled.append(refusal)
    late = t >= stop - span
    drain = m.column(table, "v(xtop.drain)")
    if abs(source) <= 0:
        raise m.MeasureError(f"{name}: no drive at {freq:.4g} Hz in v(src)")
    return {
        "name": name,
        "avail_dbm": m.dbm(abs(source) / 2, post.Z0),          # the EMF into a matched load
        "pout_dbm": last["pout"],
        "pin_mw": 1e3 * (vin * np.conj(-iin)).real / 2,       # the source's current flows out of rfin
        "pdc_mw": 1e3 * 10 ** (last["pdc"] / 10),
        "istage_ma": 1e3 * 10 ** (last["istage"] / 10),
        "drain_min": float(np.min(drain[late])),
        "drain_max": float(np.max(drain)),
        "nfet01_max": max(float(np.max(m.column(table, "v(xtop.g)"))),
                          float(np.max(m.column(table, "v(xtop.xcore.s1)")))),
        "settle": settle,
        "unsettled": unsettled,
    }


def frequency(folder, mhz):
    """The sweep at one frequency from the records in folder: sweep_<mhz>_ac.dat
    and sweep_<mhz>_<n>.dat. Returns {"mhz", "gain_ss_db", "points" (by
    available power, each with gain_db, comp_db, pae_pct), "p1db" (output dBm or
    None), "p1db_in" (available dBm or None), "p1db_note", "end", "failures"}.
    end says why the sweep stopped: "compressed" (the last record 2 dB or more
    compressed), "drain limit" (its drain at 6.5 V or more), or "short" (neither:
    a failure)."""
    freq = mhz * 1e6
    small = post.ac_gain_db(folder, f"sweep_{mhz}_ac.dat", freq)
    named = [(name, table) for name, table in post.named_records(folder, f"sweep_{mhz}_*.dat")
             if re.fullmatch(rf"sweep_{mhz}_\d+\.dat", name)]
    if len(named) < 2:
        raise m.MeasureError(f"sweep at {mhz} MHz: a sweep needs two drive levels or more, {len(named)} found")
    points = sorted((point(table, freq, name) for name, table in named), key=lambda p: p["avail_dbm"])
    levels = [p["avail_dbm"] for p in points]
    if min(np.diff(levels)) < 0.01:
        raise m.MeasureError(f"sweep at {mhz} MHz: two records at one drive level")
    failures = []
    for p in points:
        p["gain_db"] = p["pout_dbm"] - p["avail_dbm"]
        p["comp_db"] = small - p["gain_db"]
        p["pae_pct"] = m.pae_pct(10 ** (p["pout_dbm"] / 10), p["pin_mw"], p["pdc_mw"])
        if p["pin_mw"] <= 0:
            failures.append(f"{p['name']}: the input takes no power")
        failures += p["unsettled"]
    result = {"mhz": mhz, "gain_ss_db": small, "points": points, "p1db": None, "p1db_in": None}
    comp = [p["comp_db"] for p in points]
    last = points[-1]
    result["end"] = ("compressed" if last["comp_db"] >= COMPRESSED_DB else
                     "drain limit" if last["drain_max"] >= DRAIN_LIMIT_V else "short")
    if result["end"] == "short":
        failures.append(f"the sweep ends at {last['avail_dbm']:+.1f} dBm available, {last['comp_db']:.2f} dB "
                        f"compressed, drain peak {last['drain_max']:.2f} V: neither {COMPRESSED_DB:g} dB "
                        f"of compression nor the drain limit")
    try:
        k = m.bracket(comp, 1.0, "compression")
    except m.MeasureError:
        result["p1db_note"] = f"not reached at {max(p['pout_dbm'] for p in points):+.2f} dBm"
    else:
        pair = points[k:k + 2]
        if any(p["unsettled"] for p in pair):
            result["p1db_note"] = "not read: " + ", ".join(p["name"] for p in pair if p["unsettled"]) + " unsettled"
        else:
            result["p1db"] = m.interpolate_at(comp, [p["pout_dbm"] for p in points], 1.0, "compression")
            result["p1db_in"] = m.interpolate_at(comp, levels, 1.0, "compression")
            result["p1db_note"] = f"{result['p1db']:+.2f} dBm"
    result["failures"] = failures
    return result


def least_p1db(results, low_mhz, high_mhz):
    """The least P1dB over the frequencies from low_mhz to high_mhz: (dBm, MHz,
    exact). A frequency whose sweep did not reach P1dB counts with its highest
    output power as a lower bound; where such a bound is the least, exact is
    False (P1dB there is above it). No frequency in the range: MeasureError."""
    inside = [r for r in results if low_mhz <= r["mhz"] <= high_mhz]
    if not inside:
        raise m.MeasureError(f"no sweep from {low_mhz} to {high_mhz} MHz")
    best = None
    for r in inside:
        if r["p1db"] is not None:
            candidate = (r["p1db"], r["mhz"], True)
        elif r["p1db_note"].startswith("not reached"):
            candidate = (max(p["pout_dbm"] for p in r["points"]), r["mhz"], False)
        else:
            raise m.MeasureError(f"P1dB at {r['mhz']} MHz is {r['p1db_note']}: no least can be read")
        if best is None or candidate[0] < best[0]:
            best = candidate
    return best


def folders(run):
    """{MHz: folder} of a sweep run: run is signoff's --out folder (with
    spec/sweep/<point>/ under it) or one point's folder. Each frequency's AC
    record names it; a frequency found in two folders fails."""
    found = {}
    for path in sorted(glob.glob(os.path.join(run, "spec", "sweep", "*", "sweep_*_ac.dat"))
                       + glob.glob(os.path.join(run, "sweep_*_ac.dat"))):
        mhz = int(re.fullmatch(r"sweep_(\d+)_ac\.dat", os.path.basename(path))[1])
        if mhz in found:
            raise m.MeasureError(f"the sweep at {mhz} MHz is in two folders: {found[mhz]} and {os.path.dirname(path)}")
        found[mhz] = os.path.dirname(path)
    return found


def read_run(run, mhz_list=FREQS_MHZ):
    """Each frequency's result from a run folder, in order: (results, failures),
    where failures maps each frequency that could not be read to why."""
    where = folders(run)
    results, failures = [], {}
    for mhz in mhz_list:
        if mhz not in where:
            failures[mhz] = f"no record sweep_{mhz}_ac.dat under {run}"
            continue
        try:
            results.append(frequency(where[mhz], mhz))
        except m.MeasureError as error:
            failures[mhz] = str(error)
    return results, failures
