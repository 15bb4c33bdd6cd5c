"""Measurements of the model bench (benches/model.py): gain at an output power,
the drive for the next record, P1dB, the least over frequencies, the model
chain's PAE and the agreement of two gains.

Each function takes plain numbers or the records the model bench writes, and
raises rfmeas.MeasureError when they cannot give the figure (a sweep that does
not reach the point, a missing column, a record not settled), so that the
bench fails instead of printing a default. Records are judged for settling by
post.estimate (three windows of whole periods, rfmeas.settle_floor), as every
RF bench of the project is.
"""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import post  # noqa: E402
import rfmeas as m  # noqa: E402

Z0 = 50.0
WINDOW = 23e-9          # about the RF benches' window: 10 periods at 434 MHz, 20 at 868 MHz
P1DB_DROP_DB = 1.0      # compression that P1dB is read at, against the small-signal gain


def periods(freq):
    """Whole periods of a tone in one window: the number nearest WINDOW x freq
    (10 at 430-440 MHz, 20 at 860-868 MHz, 21 at 895-930 MHz), at least 20 ns,
    for the settling estimate's floor."""
    count = max(1, round(WINDOW * freq))
    if count / freq < m.SETTLE_MIN_SPAN:
        count += 1
    return count


def amplitude(avail_dbm):
    """The deck's amp (V) for an available power in dBm: the 50 ohm source's EMF is
    2 amp, so the available power is amp^2 / (2 x 50 ohm)."""
    return math.sqrt(2 * Z0 * 1e-3 * 10 ** (avail_dbm / 10))


def small_signal_gain_db(table, freq):
    """Gain of an ac analysis driven by ac 1 on the 50 ohm source's EMF: the
    available power is that of a 0.5 V peak, so the gain is (2 |v(rfout)|)^2,
    in dB, at the grid point freq (within 1 kHz)."""
    grid = np.real(m.column(table, "frequency"))
    k = int(np.argmin(np.abs(grid - freq)))
    if abs(grid[k] - freq) > 1e3:
        raise m.MeasureError(f"the ac analysis has no point at {freq / 1e6:g} MHz")
    value = abs(m.column(table, "v(rfout)")[k])
    if not value > 0:
        raise m.MeasureError(f"no output at {freq / 1e6:g} MHz in the ac analysis")
    return 20 * math.log10(2 * value)


def next_drive_db(pout_dbm, target_dbm=10.0, margin_db=0.25):
    """Offset in dB for the second record from the first's output power, so
    that the two bracket the target: the distance to it, plus margin_db past it
    (the gain moves by much less than that over such a step)."""
    miss = target_dbm - pout_dbm
    return miss + math.copysign(margin_db, miss if miss != 0 else 1.0)


def gain_at(points, target_dbm=10.0):
    """Gain (pout - avail) at the output power target_dbm, linear between the
    first pair of records whose output powers bracket it; the pair. points are
    dicts with avail_dbm and pout_dbm, in drive order."""
    pout = [p["pout_dbm"] for p in points]
    gain = [p["pout_dbm"] - p["avail_dbm"] for p in points]
    k = m.bracket(pout, target_dbm, "output power")
    return m.interpolate_at(pout, gain, target_dbm, "output power"), points[k:k + 2]


def crossing_drive(points, small_gain_db, drop_db=P1DB_DROP_DB):
    """The available power at which the gain first falls to small_gain_db -
    drop_db, linear in the gain between the two records around it, and the index
    k of that pair (k, k + 1). points are dicts with avail_dbm and pout_dbm;
    they are taken in drive order. The first record must still be above the
    level, and some record at or below it."""
    points = sorted(points, key=lambda p: p["avail_dbm"])
    if len(points) < 2:
        raise m.MeasureError("P1dB: a sweep needs two drives or more")
    level = small_gain_db - drop_db
    gain = [p["pout_dbm"] - p["avail_dbm"] for p in points]
    if gain[0] <= level:
        raise m.MeasureError(f"P1dB: the weakest drive ({points[0]['avail_dbm']:.2f} dBm) is already "
                             f"{small_gain_db - gain[0]:.2f} dB under the small-signal gain")
    for k in range(len(points) - 1):
        if gain[k] > level >= gain[k + 1]:
            share = (gain[k] - level) / (gain[k] - gain[k + 1])
            a0, a1 = points[k]["avail_dbm"], points[k + 1]["avail_dbm"]
            return a0 + share * (a1 - a0), k
    raise m.MeasureError(f"P1dB: the sweep up to {points[-1]['avail_dbm']:.2f} dBm available never "
                         f"falls {drop_db:g} dB under the small-signal gain ({small_gain_db:.2f} dB)")


def p1db(points, small_gain_db, drop_db=P1DB_DROP_DB):
    """Output power at 1 dB compression: the drive at which the gain has fallen
    drop_db under the small-signal gain (crossing_drive), plus the gain there;
    and the two records it is read between, in drive order."""
    ordered = sorted(points, key=lambda p: p["avail_dbm"])
    drive, k = crossing_drive(ordered, small_gain_db, drop_db)
    return drive + small_gain_db - drop_db, ordered[k:k + 2]


def p1db_bands(text, split_hz=650e6):
    """The P1dB frequencies of a longer sweep, from a comma-separated list of
    whole MHz ("430,435,440,860,895,930"): {"low": (Hz, ...), "high": (Hz, ...)},
    each band in rising order, the low band under split_hz. Both bands must be
    there, inside 430-440 and 860-930 MHz (the model chain's ac grid is 1 MHz
    over 430-930 MHz); anything else fails."""
    bands = {"low": [], "high": []}
    for item in text.split(","):
        item = item.strip()
        if not re.fullmatch(r"\d+", item):
            raise m.MeasureError(f"P1dB frequencies: {item!r} is not a whole number of MHz")
        freq = int(item) * 1e6
        if not (430e6 <= freq <= 440e6 or 860e6 <= freq <= 930e6):
            raise m.MeasureError(f"P1dB frequencies: {item} MHz is outside 430-440 and 860-930 MHz")
        band = bands["low" if freq < split_hz else "high"]
        if freq in band:
            raise m.MeasureError(f"P1dB frequencies: {item} MHz is given twice")
        band.append(freq)
    for name, freqs in bands.items():
        if not freqs:
            raise m.MeasureError(f"P1dB frequencies: none in the {name} band")
    return {name: tuple(sorted(freqs)) for name, freqs in bands.items()}


def least(values):
    """The least of {key: value} and its key: the worst P1dB over frequencies."""
    if not values:
        raise m.MeasureError("no value to take the least of")
    key = min(values, key=lambda k: values[k])
    if not math.isfinite(values[key]):
        raise m.MeasureError(f"the value at {key} is not finite")
    return values[key], key


def agreement_db(gain_model_db, gain_transistors_db):
    """|gain of the model chain - gain of the transistor chain|, in dB."""
    return abs(gain_model_db - gain_transistors_db)


def at_pout(points, key, target_dbm=10.0):
    """A record's quantity key(p) at the output power target_dbm, linear in the
    output power between the two records around it."""
    return m.interpolate_at([p["pout_dbm"] for p in points], [key(p) for p in points], target_dbm,
                            "output power")


def model_pae_pct(model_points, transistor_points, target_dbm=10.0):
    """PAE of the model chain at target_dbm of output: (Pout - Pin) / Pdc, with
    Pin and the stage's supply power (vddpa) from the model chain's records, and
    the power of the other rails (vdd: driver, bias, OTA, DAC, comparator;
    vcore) from the transistor chain's records at the same output power and
    frequency; each interpolated at target_dbm (Pin on a log scale, as the pae
    bench does). Returns (PAE in %, Pin mW, stage mW, rails mW)."""
    if min(p["pin_mw"] for p in model_points) <= 0:
        raise m.MeasureError("model PAE: the input takes no power at some drive")
    pin = 10 ** at_pout(model_points, lambda p: math.log10(p["pin_mw"]), target_dbm)
    stage = at_pout(model_points, lambda p: p["pstage_mw"], target_dbm)
    rails = at_pout(transistor_points, lambda p: p["prails_mw"], target_dbm)
    if not (stage > 0 and rails > 0):
        raise m.MeasureError(f"model PAE: supply power not positive (stage {stage:.4g} mW, rails {rails:.4g} mW)")
    return m.pae_pct(10 ** (target_dbm / 10), pin, stage + rails), pin, stage, rails


def _supply_mw(table, pairs, start, stop):
    """Average power, in mW, from supply sources (column i(source), node v(node))."""
    t = table["time"]
    total = 0.0
    for source, node in pairs:
        current = -np.real(m.column(table, f"i({source})"))   # ngspice: current into the + node
        total += m.average(t, np.real(m.column(table, f"v({node})")) * current, start, stop)
    return 1e3 * total


def chain_point(table, freq, supplies, name="record"):
    """One drive of a single-tone record, over its last window of whole periods:
    available power, output power, input power (mW), the listed supplies'
    power (mW) as key "p<label>_mw" for each (label, [(source, node), ...]),
    the drain's minimum where there is v(drain), and for the output power and
    each supply power in dB their settling estimates (post.estimate) under
    "settle", or the refusals under "unsettled" (post.settled judges them)."""
    t = np.real(m.column(table, "time"))
    count = periods(freq)
    span = count / freq
    post.need_three(t, span, name)
    stop = t[-1]
    source = m.phasor(t, np.real(m.column(table, "v(src)")), freq, stop, count)
    vin = m.phasor(t, np.real(m.column(table, "v(rfin)")), freq, stop, count)
    iin = m.phasor(t, np.real(m.column(table, "i(vsig)")), freq, stop, count)
    point = {"avail_dbm": m.dbm(abs(source) / 2, Z0),
             "pin_mw": 1e3 * (vin * np.conj(-iin)).real / 2,     # the source's current flows out of rfin
             "settle": {}, "unsettled": []}
    figures = {"pout": post.tone_dbm(t, np.real(m.column(table, "v(rfout)")), freq)}
    for label, pairs in supplies.items():
        figures[label] = post.log_of(lambda a, b, pairs=pairs: _supply_mw(table, pairs, a, b))
    for key, figure in figures.items():
        value, left, refusal = post.estimate(t, figure, span, f"{name}: {key}")
        if refusal is None:
            point["settle"][key] = left
        else:
            point["unsettled"].append(refusal)
        point["pout_dbm" if key == "pout" else f"p{key}_mw"] = value if key == "pout" else 10 ** (value / 10)
    for column in ("v(drain)", "v(xtop.drain)"):
        if column in table:
            point["drain_min"] = float(np.min(np.real(table[column])[t >= stop - span]))
    return point


P1DB_HEADER = "freq_mhz p1db_dbm gss_db settled"


def read_p1db(path):
    """model_p1db.dat, as the model bench writes it: [(MHz, P1dB dBm, small-signal
    gain dB, settled)] in rising frequency, settled True where both records
    that P1dB is read between passed the settling estimate. A missing file, a
    missing or other header, a line that is not three finite numbers and a
    settled flag of 0 or 1, a frequency given twice or no line at all fails."""
    try:
        with open(path) as stream:
            lines = [line.strip() for line in stream if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise m.MeasureError(f"{path}: {error.strerror}") from None
    if not lines or lines[0].split() != P1DB_HEADER.split():
        raise m.MeasureError(f"{path}: no header '{P1DB_HEADER}'")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        try:
            values = [float(field) for field in fields[:3]]
        except ValueError:
            values = []
        if (len(fields) != 4 or len(values) != 3 or not all(math.isfinite(v) for v in values)
                or fields[3] not in ("0", "1")):
            raise m.MeasureError(f"{path}: line '{line}' is not three numbers and a flag 0 or 1")
        rows.append((*values, fields[3] == "1"))
    if not rows:
        raise m.MeasureError(f"{path}: no frequency")
    freqs = [row[0] for row in rows]
    if len(set(freqs)) != len(freqs):
        raise m.MeasureError(f"{path}: a frequency is given twice")
    return sorted(rows)
