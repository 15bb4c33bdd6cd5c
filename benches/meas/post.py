"""Figures of cielo-span's benches, from the records their decks write.

    python3 benches/meas/post.py BENCH [FOLDER]

(The power-up benches, cal and startup, run through benches/powerup.py, which
calls cal_figures, startup_figures and powerup_peaks here.)

FOLDER defaults to $SIGNOFF_DIR, the run's folder. Prints 'name = number' lines
in the units of the specification's rows. Exits non-zero, printing nothing that
looks like a figure, when a record is missing or cannot give its figure.

Every RF figure is read over the last window of its record: the output power of
each tone and the supply power (in dB) are also read over the two windows before
it, and a record whose figure is more than 0.02 dB from its settled value, by the
estimate of rfmeas.settle_db, is refused (design review V1, W1): the bench fails,
naming the record and the estimate on standard error, and prints no figure. The
check holds every record that a printed figure is read from: the two driven
records around the interpolated drive (+10 dBm of output; 0 dBm a tone for
imd3). The small-signal gain is an AC analysis's (compress), which has no tail.
settle_db, printed with each RF bench's figures, is the largest estimated
distance of the records checked.
"""

import glob
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas as m  # noqa: E402

Z0 = 50.0
IQ_TARGET = 12e-3          # N x M x I_ref = 12 x 50 x 20 uA
F_LOW, F_HIGH = 434e6, 895e6
F_PAE = 868e6
# Whole periods of each tone in one window: windows of 22-23 ns, three to a record
# (rfmeas.settled_figure); 20 ns or more, the spacing the settling floor is chosen for.
PERIODS = {F_LOW: 10, F_HIGH: 20, F_PAE: 20}
# The system bench's steps are set by the truncation-error control (29-54 ps
# while the tone is on), whose numerical scatter (up to 1e-3 dB between 23 ns
# windows) needs longer windows: 46 periods, 53 ns, whose
# floor (rfmeas.settle_floor) is 1.8e-3 dB.
SYSTEM_PERIODS = 46
IMD3_SPAN = 50e-9          # whole periods of every tone 20 MHz apart


def named_records(folder, pattern):
    """[(file name, table)] of the records matching pattern, in name order."""
    paths = sorted(glob.glob(os.path.join(folder, pattern)))
    if not paths:
        raise m.MeasureError(f"no record {pattern} in {folder}")
    return [(os.path.basename(path), m.read_table(path)) for path in paths]


def records(folder, pattern):
    return [table for _, table in named_records(folder, pattern)]


def tone_dbm(t, v, freq):
    """Power in dBm of v's component at freq over a window: figure(start, stop)."""
    return lambda start, stop: m.dbm(abs(m.phasor(t, v, freq, stop, span=stop - start)), Z0)


def log_of(figure):
    """A positive figure(start, stop) as 10 log10 of it: a power (or a current at a
    fixed supply) in dB, so that the settling limit is in dB for every figure."""
    def in_db(start, stop):
        value = figure(start, stop)
        if not value > 0:
            raise m.MeasureError(f"{value:.4g} is not positive: it has no value in dB")
        return 10 * math.log10(value)
    return in_db


def supply_power(table, start, stop):
    """Average power drawn from every supply source the deck wrote: columns
    named i(v...) paired with the node voltage v(<node>) it drives, as listed in SUPPLIES."""
    total = 0.0
    for source, node in SUPPLIES:
        current = -m.column(table, f"i({source})")   # ngspice: current into the source's + node
        volts = m.column(table, f"v({node})")
        total += m.average(table["time"], volts * current, start, stop)
    return total


SUPPLIES = (("vsdd", "vdd"), ("vsddpa", "vddpa"), ("vscore", "vcore"))


def need_three(t, span, name):
    """A record too short for three windows cannot be judged: it fails."""
    if t[-1] - 3 * span < t[0] - 1e-15:
        raise m.MeasureError(f"{name}: the record, {t[0]:.4g}..{t[-1]:.4g} s, is too short for three "
                             f"windows of {span:.4g} s")


def estimate(t, figure, span, what):
    """A figure(start, stop) over the last window of a record, with its settling
    estimate: (value, distance from settled in dB, None), or (value, None, the
    estimate's refusal); settled() refuses the records that a figure reads.
    The floor under which both steps pass is rfmeas.settle_floor(span): about
    7.5-7.7e-4 dB for the 22-23 ns windows of compress and pae, 1.7e-3 dB for
    imd3's 50 ns and 1.8e-3 dB for the system bench's 53 ns. Under it a tail of
    0.55 us (the slowest the design review names) or a faster one has at most
    0.018 dB to come. The bias's remaining tails under drive are 50-70 ns (the
    replica loop's recovery and the main gate's rectified offset, with
    opposite signs, design notes): where they cross, two steps can come out
    nearly equal at 5-8e-4 dB while 0.002 dB is left, which the fixed floor
    of 5e-4 dB refused."""
    floor = m.settle_floor(span)
    value = figure(t[-1] - span, t[-1])
    try:
        return value, m.settled_figure(t, figure, span, what, floor=floor)[1], None
    except m.MeasureError as error:
        return value, None, str(error)


def rf_point(table, freq, harmonics=(1,), name="record"):
    """One drive level of a single-tone run: available input power, output
    power at each harmonic, power into rfin, supply power, the stage's current
    (vddpa), drain minimum, all over the last window; for output power, supply
    power and stage current also their estimated distances from settled in dB
    ("settle") or the estimate's refusals ("unsettled")."""
    t = table["time"]
    periods = PERIODS[freq]
    stop, span = t[-1], periods / freq
    source = m.phasor(t, m.column(table, "v(src)"), freq, stop, periods)
    vin = m.phasor(t, m.column(table, "v(rfin)"), freq, stop, periods)
    iin = m.phasor(t, m.column(table, "i(vsig)"), freq, stop, periods)
    vout = m.column(table, "v(rfout)")
    out = {h: m.phasor(t, vout, h * freq, stop, periods * h) for h in harmonics}
    drain = m.column(table, "v(xtop.drain)")[t >= stop - span]
    stage = -m.column(table, "i(vsddpa)")
    need_three(t, span, name)
    settle, unsettled = {}, []
    figures = {"pout": tone_dbm(t, vout, freq), "pdc": log_of(lambda a, b: supply_power(table, a, b)),
               "istage": log_of(lambda a, b: m.average(t, stage, a, b))}
    what = {"pout": "output power", "pdc": "supply power", "istage": "stage current"}
    last = {}
    for key, figure in figures.items():
        last[key], left, refusal = estimate(t, figure, span, f"{name}: {what[key]}")
        if refusal is None:
            settle[key] = left
        else:
            unsettled.append(refusal)
    pout, pdc_db, istage_db = last["pout"], last["pdc"], last["istage"]
    return {
        "avail_dbm": m.dbm(abs(source) / 2, Z0),               # open-circuit EMF into a matched load
        "pout_dbm": pout,
        "harm_dbm": {h: m.dbm(abs(v), Z0) if abs(v) > 0 else -300.0 for h, v in out.items()},
        "pin_mw": 1e3 * (vin * np.conj(-iin)).real / 2,        # the source's current flows out of rfin
        "pdc_mw": 1e3 * 10 ** (pdc_db / 10),
        "istage_ma": 1e3 * 10 ** (istage_db / 10),
        "drain_min": float(np.min(drain)),
        "settle": settle,
        "unsettled": unsettled,
    }


def settled(points):
    """The records that figures are read from, judged: returns the largest
    estimated distance from settled, in dB, of their figures; raises MeasureError,
    naming each refusal, when the estimate refuses any of them."""
    refusals = [error for p in points for error in p["unsettled"]]
    if refusals:
        raise m.MeasureError("a record that a figure is read from is not settled: " + "; ".join(refusals))
    return max((abs(value) for p in points for value in p["settle"].values()), default=0.0)


def around(points, target=10.0):
    """The two records that at_pout interpolates between."""
    k = m.bracket([p["pout_dbm"] for p in points], target, "output power")
    return points[k:k + 2]


def sweep(folder, pattern, freq, harmonics=(1,)):
    points = sorted((rf_point(table, freq, harmonics, name) for name, table in named_records(folder, pattern)),
                    key=lambda p: p["avail_dbm"])
    if len(points) < 2:
        raise m.MeasureError(f"{pattern}: a drive sweep needs two levels or more")
    return points


def ac_gain_db(folder, pattern, freq):
    """Small-signal transducer gain in dB at freq from an AC record: hmag is
    |v(rfout)| for a generator EMF of 1 V behind 50 ohm (available power
    1/(8 x 50) W, output |v|^2/(2 x 50) W: gain 4 |H|^2), interpolated in
    frequency; a record that does not span freq fails."""
    table = records(folder, pattern)[0]
    freqs = np.real(m.column(table, "frequency"))
    hmag = np.abs(m.column(table, "hmag"))
    if np.any(np.diff(freqs) <= 0) or not freqs[0] <= freq <= freqs[-1]:
        raise m.MeasureError(f"{pattern}: the AC record, {freqs[0]:.4g}..{freqs[-1]:.4g} Hz, does not span {freq:.4g} Hz")
    h = float(np.interp(freq, freqs, hmag))
    if not h > 0:
        raise m.MeasureError(f"{pattern}: no transfer at {freq:.4g} Hz")
    return 20 * math.log10(2 * h)


def at_pout(points, key, target=10.0):
    return m.interpolate_at([p["pout_dbm"] for p in points], [key(p) for p in points], target, "output power")


def compress(folder):
    figures = {}
    pdc = []
    settle = []
    for label, freq in (("434", F_LOW), ("895", F_HIGH)):
        points = sweep(folder, f"compress_{label}_[0-9].dat", freq, (1, 2))
        small = ac_gain_db(folder, f"compress_{label}_ac.dat", freq)
        gain10 = m.gain_at_db([p["avail_dbm"] for p in points], [p["pout_dbm"] for p in points], 10.0)
        # signed: the gain at +10 dBm (the drive for +10 dBm is 10 less it) and
        # its step from the small-signal gain, above 0 where the stage expands;
        # the row judges the step's size
        step = gain10 - small
        figures[f"dev{label}_db"] = abs(step)
        figures[f"gain_ss{label}_db"] = small
        figures[f"gain10_{label}_db"] = gain10
        figures[f"gain_step{label}_db"] = step
        figures[f"drain_min{label}_v"] = at_pout(points, lambda p: p["drain_min"])
        figures[f"h2_{label}_dbc"] = at_pout(points, lambda p: p["harm_dbm"][2] - p["pout_dbm"])
        figures[f"istage{label}_ma"] = at_pout(points, lambda p: p["istage_ma"])   # Iq under full drive (R1)
        pdc.append(at_pout(points, lambda p: p["pdc_mw"]))
        settle.append(settled(around(points)))    # the two records around +10 dBm
    figures["pdc_mw"] = max(pdc)
    figures["settle_db"] = max(settle)
    return figures


def pae(folder):
    points = sweep(folder, "pae_*.dat", F_PAE)
    if min(p["pin_mw"] for p in points) <= 0:
        raise m.MeasureError("pae: the input takes no power at some drive: the source or its record is wrong")
    pin = 10 ** (at_pout(points, lambda p: math.log10(p["pin_mw"])))   # interpolated on a log scale, as pout
    pdc = at_pout(points, lambda p: p["pdc_mw"])
    return {"pae_pct": m.pae_pct(10.0, pin, pdc), "pae_pin_mw": pin, "pae_pdc_mw": pdc,
            "settle_db": settled(around(points))}


def imd3(folder):
    """IMD3 in dBc at 0 dBm a tone, interpolated between the two records around
    it. The two tones are read only from settled records; the products are not
    checked for settling: at 47-58 dBc under the tones they lie within a factor
    of a few of ngspice's relative tolerance, and their window-to-window scatter
    (0.1-5 dB at ff, 85 C) is numerical, not the bias moving."""
    tones = (860e6, 880e6)
    products = (840e6, 900e6)
    rows = []
    for name, table in named_records(folder, "imd3_*.dat"):
        t, v = table["time"], m.column(table, "v(rfout)")
        need_three(t, IMD3_SPAN, name)
        power, settle, unsettled = [], [], []
        for f in tones:                                  # each tone with its settling estimate
            value, left, refusal = estimate(t, tone_dbm(t, v, f), IMD3_SPAN, f"{name}: tone at {f / 1e6:g} MHz")
            power.append(value)
            if refusal is None:
                settle.append(abs(left))
            else:
                unsettled.append(refusal)
        power += [m.dbm(abs(m.phasor(t, v, f, t[-1], span=IMD3_SPAN)), Z0) for f in products]
        rows.append({"power": power, "settle": dict(enumerate(settle)), "unsettled": unsettled})
    rows.sort(key=lambda row: min(row["power"][0], row["power"][1]))
    if len(rows) < 2:
        raise m.MeasureError("imd3: two drive levels or more are needed")
    weaker = [min(row["power"][0], row["power"][1]) for row in rows]
    dbc = [m.imd3_dbc(*row["power"]) for row in rows]
    k = m.bracket(weaker, 0.0, "tone power")
    return {"imd3_dbc": m.interpolate_at(weaker, dbc, 0.0, "tone power"), "settle_db": settled(rows[k:k + 2])}


def sparam(folder):
    table = records(folder, "sparam.dat")[0]
    freq = np.real(m.column(table, "frequency"))
    s = {name: m.column(table, name) for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")}
    k, delta = m.rollet(s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"])
    inside = (freq >= 10e6) & (freq <= 5e9)
    if not np.any(inside):
        raise m.MeasureError("sparam: no point between 10 MHz and 5 GHz")
    return {
        "s11_db": m.worst_db(freq, s["s_1_1"], 430e6, 930e6),
        "k_min": float(np.min(k[inside])),
        "delta_max": float(np.max(delta[inside])),
        "s21_868_db": float(20 * np.log10(np.abs(np.interp(868e6, freq, np.abs(s["s_2_1"]))))),
    }


def loop(folder):
    """Least phase margin over the loop records (one a trim code), each from
    Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    margins, crossings = [], []
    for table in records(folder, "loop_*.dat"):
        loop_gain = m.double_injection(m.column(table, "tv"), m.column(table, "ti"))
        margin, cross = m.phase_margin(np.real(m.column(table, "frequency")), loop_gain)
        margins.append(margin)
        crossings.append(cross)
    return {"pm_deg": min(margins), "ugf_mhz": max(crossings) / 1e6}


def system(folder):
    table = records(folder, "system.dat")[0]
    t = table["time"]
    span = SYSTEM_PERIODS / F_PAE
    start = t[-1] - 3 * span                     # done must be high over all three windows
    vcore = m.column(table, "v(vcore)")
    done = m.column(table, "v(done)")
    if np.interp(start, t, done) < 0.5 * np.interp(start, t, vcore):
        raise m.MeasureError("system: done is not high in the measured window: the amplifier never released")
    need_three(t, span, "system")
    point = {"settle": {}, "unsettled": []}
    pout, left, refusal = estimate(t, tone_dbm(t, m.column(table, "v(rfout)"), F_PAE), span,
                                   "system: output power")
    if refusal is None:
        point["settle"]["pout"] = left
    else:
        point["unsettled"].append(refusal)
    return {"pout_dbm": pout, "settle_db": settled([point])}


def code_of(table, when):
    bits = [m.column(table, f"v(code{k})") for k in range(6)]
    vcore = np.interp(when, table["time"], m.column(table, "v(vcore)"))
    return sum((np.interp(when, table["time"], bit) > vcore / 2) << k for k, bit in enumerate(bits))


def quiescent(table, window=0.5e-6):
    """Stage current over the last window of a run: the vddpa source's current."""
    t = table["time"]
    return m.average(t, -m.column(table, "i(vsddpa)"), t[-1] - window, t[-1])


def cal_figures(calibrated, precal=None):
    """Quiescent current after calibration and, when its record is given, in the
    test mode that releases the stage at the reset code, against 12 mA; the
    final code. Records of power-ups. Without the test mode's record (a
    mismatch sample, whose rows read the calibrated current alone) the
    pre-calibration figures are not printed. iq_err_signed_pct keeps the
    error's sign, for the spread over samples (abs(mean) + 3 sigma is what
    a row judges between -5 and +5 with the 3-sigma statistic, which takes
    mean - 3 sigma and mean + 3 sigma); iq_err_pct is its magnitude."""
    t = calibrated["time"]
    vcore = np.interp(t[-1], t, m.column(calibrated, "v(vcore)"))
    if np.interp(t[-1], t, m.column(calibrated, "v(done)")) < 0.5 * vcore:
        raise m.MeasureError("cal: done never rose: the calibration did not finish")
    iq = quiescent(calibrated)
    error = (iq / IQ_TARGET - 1) * 100
    figures = {
        "iq_err_pct": abs(error),
        "iq_err_signed_pct": error,
        "code": int(code_of(calibrated, t[-1])),
        "iq_ma": iq * 1e3,
    }
    if precal is not None:
        tp = precal["time"]
        if np.interp(tp[-1], tp, m.column(precal, "v(rel)")) < 0.5 * np.interp(tp[-1], tp, m.column(precal, "v(vcore)")):
            raise m.MeasureError("cal: the test mode never released the stage")
        iq_pre = quiescent(precal)
        figures["iq_precal_err_pct"] = abs(iq_pre / IQ_TARGET - 1) * 100
        figures["iq_precal_ma"] = iq_pre * 1e3
    return figures


def startup_figures(tables, iq_only=()):
    """Each power-up: time from both supplies at 90% to the stage current within 2%
    of its final value, and the final current against its 12 mA target. The
    records of iq_only (the slow ramps and the steady 3.0 V power-up) give
    their final current alone."""
    settle, error = [], []
    for table, timed in [(table, True) for table in tables] + [(table, False) for table in iq_only]:
        t = table["time"]
        vdd, vcore = m.column(table, "v(vdd)"), m.column(table, "v(vcore)")
        # 90% of each supply's own final level.
        up = max(m.crossing(t, vdd, 0.9 * vdd[-1]), m.crossing(t, vcore, 0.9 * vcore[-1]))
        stage = -m.column(table, "i(vsddpa)")
        seconds, final = m.settle_time(t, stage, up, 0.02)
        if timed:
            settle.append(seconds * 1e6)
        error.append(abs(final / IQ_TARGET - 1) * 100)
    if not settle:
        raise m.MeasureError("startup: no power-up record")
    return {"settle_us": max(settle), "iq_final_err_pct": max(error)}


def final_code(table, who):
    """The code a power-up record holds at its end; fails unless done is high there."""
    t = table["time"]
    if np.interp(t[-1], t, m.column(table, "v(done)")) < 0.5 * np.interp(t[-1], t, m.column(table, "v(vcore)")):
        raise m.MeasureError(f"{who}: done is not high at the end of the record: no code was found")
    return int(code_of(table, t[-1]))


def ramp_figures(steady, ramps):
    """Design review X1: the code found on each slow ramp (ramps: name ->
    record) against the code of the steady 3.0 V power-up; ramp_code_lsb is
    the largest distance, in LSB."""
    if not ramps:
        raise m.MeasureError("startup: no slow-ramp record")
    base = final_code(steady, "startup steady_3v0")
    figures = {"code_3v0": base}
    for name, table in ramps.items():
        figures[f"code_{name}"] = final_code(table, f"startup {name}")
    figures["ramp_code_lsb"] = max(abs(figures[f"code_{name}"] - base) for name in ramps)
    return figures


def cmp_settle(table, tclk):
    """Design review X6: in a calibration record with clock period tclk, the
    time from each of the six trial edges (the code set with a bit on trial) to
    the last crossing of cmp through vcore/2 before the edge that samples it,
    in ns; 0 where cmp did not move. The logic's outputs all change at the
    same delay after a clock edge, and done rises seven periods after the
    first trial edge (the MSB's), so the trial edges are done's rise less 7..2
    periods."""
    t = table["time"]
    half = 0.5 * m.column(table, "v(vcore)")[-1]
    done = m.crossing(t, m.column(table, "v(done)"), half)
    cmp = m.column(table, "v(cmp)") - half
    settle = []
    for k in range(6):
        edge = done - (7 - k) * tclk
        if edge < t[0]:
            raise m.MeasureError("cmp_settle: the record does not hold the search")
        inside = np.nonzero((t >= edge) & (t < edge + tclk))[0]
        if len(inside) < 2:
            raise m.MeasureError("cmp_settle: no points between the edges")
        a, b = inside[0], inside[-1]
        flips = np.nonzero(np.sign(cmp[a:b]) != np.sign(cmp[a + 1:b + 1]))[0]
        if len(flips) == 0:
            settle.append(0.0)
            continue
        j = a + flips[-1]
        cross = t[j] + (t[j + 1] - t[j]) * (-cmp[j]) / (cmp[j + 1] - cmp[j])
        settle.append((cross - edge) * 1e9)
    return settle


def halfrate_figures(calibrated, half, tclk_half):
    """Design review X6: the code of the calibration at half the clock rate
    (record half, period tclk_half; it may end where done rises) against the
    4 MHz one (calibrated), in LSB, and the comparator path's settling in the
    half-rate record (cmp_settle: from a code edge to a settled cmp), the
    slowest of the decisions that moved cmp, against the 4 MHz clock's half
    period. Fails when cmp moved after none of them."""
    code_half = final_code(half, "cal half")
    lsb = abs(code_half - final_code(calibrated, "cal run"))
    settle = cmp_settle(half, tclk_half)
    if max(settle) <= 0:
        raise m.MeasureError("cal half: cmp moved after none of the six trial edges: no settling to read")
    return {"halfrate_code_lsb": lsb, "code_half": code_half,
            "cmp_settle_ns": max(settle), "half_period_ns": tclk_half / 4 * 1e9}


# The core's nfet_01v8 units as drawn (pa_core): each unit's drain is its own
# node, the gates are g (main) and vg (replica), every source is on gnd.
MAIN_UNITS = tuple(f"s{k}" for k in range(1, 25))
REPLICA_UNITS = ("rs", "rs2", "rs3", "rs4", "rs5", "rs6")
MAIN_DRAINS = [f"v(xtop.xcore.{unit})" for unit in MAIN_UNITS]
REPLICA_DRAINS = [f"v(xtop.xcore.{unit})" for unit in REPLICA_UNITS]


def unit_peaks(table, mask=None):
    """The highest terminal voltages of the core's nfet_01v8 units in one record
    (over the points where mask is true, or all of it): drain-source, drain
    above gate, and gate-source of either sign (every source is on gnd), each
    the worst over the 24 main units and the 4 replica units."""
    column = m.column
    keep = slice(None) if mask is None else np.asarray(mask, bool)
    g, vg = column(table, "v(xtop.g)")[keep], column(table, "v(xtop.vg)")[keep]
    if len(g) == 0:
        raise m.MeasureError("unit_peaks: no point to read")
    ds = dg = -math.inf
    for gate, drains in ((g, MAIN_DRAINS), (vg, REPLICA_DRAINS)):
        for name in drains:
            drain = column(table, name)[keep]
            ds = max(ds, float(np.max(drain)))
            dg = max(dg, float(np.max(drain - gate)))
    gs = max(float(np.max(np.abs(g))), float(np.max(np.abs(vg))))
    return {"ds": ds, "dg": dg, "gs": gs}


HOLD_RECORD = re.compile(r"^hold_(\d+)_(\d+)\.dat$")


def hold(folder):
    """RF while the stage is held (design review X3). Each record hold_F_P.dat
    (F the tone in MHz, P the available drive in dBm) starts held with the tone
    on, is released, then held again (a recalibration while transmitting).
    Figures: the highest nfet_01v8 drain-source, drain-gate and gate-source
    voltages over every unit and the whole of every record; the highest
    drain-source and drain-gate while transmitting (the second half of the
    stretch from the release to the second hold, past the release's
    transient: the full-drive peaks); at the highest drive, the highest output power
    while held (the last whole periods before the release) and while
    transmitting (the last whole periods before the second hold)."""
    found = named_records(folder, "hold_*.dat")
    peaks = {"ds": -math.inf, "dg": -math.inf, "gs": -math.inf}
    sent_peaks = {"ds": -math.inf, "dg": -math.inf}
    held, sent, drives = [], [], set()
    for name, table in found:
        match = HOLD_RECORD.match(name)
        if not match:
            raise m.MeasureError(f"hold: record {name} is not named hold_MHZ_DBM.dat")
        freq, drive = float(match.group(1)) * 1e6, int(match.group(2))
        drives.add(drive)
        t, rel, out = table["time"], m.column(table, "v(rel)"), m.column(table, "v(rfout)")
        level = 0.5 * float(np.max(rel))
        if level <= 0:
            raise m.MeasureError(f"hold: {name}: rel never rises")
        release = m.crossing(t, rel, level, rising=True)
        rehold = m.crossing(t, rel, level, rising=False, after=release)
        span = PERIODS.get(freq, 20) / freq
        if rehold - span - 1e-9 < release:
            raise m.MeasureError(f"hold: {name}: the transmitting stretch is shorter than a window")
        held.append((drive, m.dbm(abs(m.phasor(t, out, freq, stop=release - 1e-9, span=span)))))
        sent.append((drive, m.dbm(abs(m.phasor(t, out, freq, stop=rehold - 1e-9, span=span)))))
        for key, value in unit_peaks(table).items():
            peaks[key] = max(peaks[key], value)
        during = unit_peaks(table, (t >= 0.5 * (release + rehold)) & (t <= rehold))
        for key in sent_peaks:
            sent_peaks[key] = max(sent_peaks[key], during[key])
    top = max(drives)
    return {"ds01_peak_v": peaks["ds"], "dg01_peak_v": peaks["dg"], "gs01_peak_v": peaks["gs"],
            "sent_ds01_peak_v": sent_peaks["ds"], "sent_dg01_peak_v": sent_peaks["dg"],
            "pout_held_dbm": max(p for d, p in held if d == top),
            "pout_sent_dbm": max(p for d, p in sent if d == top), "drive_dbm": float(top)}


def powerup_peaks(tables):
    """Over every power-up record: the highest voltage on the nfet_01v8 devices
    (design review R8, X4) -- main and replica gate, main and replica drain over
    every unit (their sources are on gnd), drain above gate over every unit --
    and the stage current while held, with the supplies up and rel still low
    (R9), in uA, where a record has such a stretch."""
    tables = list(tables)
    if not tables:
        raise m.MeasureError("powerup: no power-up record")
    column = m.column
    found = {name: max(float(np.max(column(table, node))) for table in tables) for name, node in (
        ("gate_peak_v", "v(xtop.g)"), ("repgate_peak_v", "v(xtop.vg)"))}
    found["drain01_peak_v"] = max(float(np.max(column(table, node))) for table in tables for node in MAIN_DRAINS)
    found["repdrain01_peak_v"] = max(float(np.max(column(table, node)))
                                     for table in tables for node in REPLICA_DRAINS)
    found["gd01_peak_v"] = max(unit_peaks(table)["dg"] for table in tables)
    held = []
    for table in tables:
        vdd, vcore, rel = column(table, "v(vdd)"), column(table, "v(vcore)"), column(table, "v(rel)")
        mask = (vdd > 0.9 * vdd[-1]) & (rel < 0.5 * vcore[-1])
        if np.any(mask):
            held.append(float(np.max(np.abs(column(table, "i(vsddpa)")[mask]))) * 1e6)
    if held:
        found["iq_held_ua"] = max(held)
    return found


# ---------------------------------------------------------------- load mismatch

# The vswr bench (benches/vswr.sp): one record a frequency, the load switched
# along it: 50 ohm (k50), then 3:1 at the phases of VSWR_PHASES (branches k0..k7).
VSWR_FREQS = {"868": 868e6, "434": 434e6}
VSWR_PHASES = tuple(45 * k for k in range(8))
VSWR_GAMMA = 0.5
VSWR_WINDOW = 23.04e-9         # 20 periods at 868 MHz, 10 at 434 MHz
# The ratings the own rows judge the peaks against (signoff/pa.toml, vswr_*;
# the deck's header gives their source), in volts.
VSWR_RATINGS = {"nfet01_ds": 1.98, "nfet01_dg": 1.98, "nfet01_gs": 1.98,
                "hv_ds": 11.0, "hv_dg": 5.5, "hv_gs": 5.5}
# A peak read over a stretch's last window may differ from the window before
# by at most this share of its rating (5 mV for the nfet_01v8, 27.5 mV for
# the cascode's drain-source), or the record is refused as unsettled.
VSWR_PEAK_STEP = 0.0025
# The load must be what the bench says: |Gamma| within 0.01 and its angle
# within 1.5 degrees of the branch's (the line's reflection at the tone,
# read from the port's own voltage and current).
VSWR_GAMMA_TOL = 0.01
VSWR_ANGLE_TOL_DEG = 1.5
# The 50 ohm stretch must deliver +10 dBm within this much (the drive's aim).
VSWR_DRIVE_TOL_DB = 0.15


def vswr_pairs(table):
    """Every terminal pair of the core's devices, by device type:
    {'nfet01_ds': [(unit, v_a, v_b)], ...}. nfet_01v8: each unit's drain
    (s1..s24 main, rs..rs6 replica; sources and bodies on gnd) against gnd and
    against its gate (g main, vg replica), the gate against gnd. g5v0d10v5
    cascode: its drain (drain main, rep_d replica) against its source (the
    nfet_01v8's drain below it) and its gate (vcas), the gate against the
    source."""
    col = lambda node: m.column(table, f"v(xtop.{node})")
    zero = np.zeros(len(table["time"]))
    units = [(s, col(f"xcore.{s}"), col("g"), col("drain")) for s in MAIN_UNITS]
    units += [(s, col(f"xcore.{s}"), col("vg"), col("rep_d")) for s in REPLICA_UNITS]
    vcas = col("vcas")
    pairs = {"nfet01_ds": [], "nfet01_dg": [], "nfet01_gs": [], "hv_ds": [], "hv_dg": [], "hv_gs": []}
    for name, s, gate, drain in units:
        pairs["nfet01_ds"].append((name, s, zero))
        pairs["nfet01_dg"].append((name, s, gate))
        pairs["nfet01_gs"].append((name, gate, zero))
        pairs["hv_ds"].append((name, drain, s))
        pairs["hv_dg"].append((name, drain, vcas))
        pairs["hv_gs"].append((name, vcas, s))
    return pairs


def vswr_stretch(table, freq, start, stop, pairs):
    """The figures of one load over the last window of its stretch of the
    record: peak of each pair type (volts, unit) and its step from the window
    before, power into the load (mW), reflection at rfout, stage and total
    supply current (mA), the largest non-harmonic line at rfout (dBc) over
    the last two windows."""
    t = table["time"]
    span = VSWR_WINDOW
    if stop - start < 2 * span:
        raise m.MeasureError(f"a load's stretch of {stop - start:.4g} s is shorter than two windows of {span:.4g} s")
    last, before = (stop - span, stop), (stop - 2 * span, stop - span)
    peaks, step = {}, 0.0
    for kind, group in pairs.items():
        peaks[kind] = m.worst_pair(t, group, *last)
        step = max(step, abs(peaks[kind][0] - m.worst_pair(t, group, *before)[0]) / VSWR_RATINGS[kind])
    v, i = m.column(table, "v(rfout)"), m.column(table, "i(vline)")
    stage = -m.column(table, "i(vsddpa)")
    total = stage - m.column(table, "i(vsdd)")
    periods = int(round(span * freq))
    return {
        "peaks": peaks, "peak_step": step,
        "pout_mw": m.delivered_mw(t, v, i, freq, stop, span),
        "pout_before_mw": m.delivered_mw(t, v, i, freq, stop - span, span),
        "gamma": m.reflection(t, v, i, freq, stop, span),
        "istage_ma": 1e3 * m.average(t, stage, *last),
        "idd_ma": 1e3 * m.average(t, total, *last),
        "spur": m.spur_dbc(t, v, freq, stop, 2 * periods),
    }


def vswr(folder):
    """The vswr bench's figures (design review X7): over both frequencies and
    the eight phases, the peak of each terminal pair of each device type, with
    the phase (degrees) and frequency (MHz) where it stands; per frequency the
    spread of output power (into the load) and of stage (vddpa) and total
    (vdd + vddpa) current over the phases, the 50 ohm stretch's output power,
    and the largest non-harmonic line at rfout; per frequency and phase the
    output power, stage current and worst nfet_01v8 peak. Fails when a
    stretch is missing, its load is not 3:1 at its phase, a peak has not
    settled, or the 50 ohm stretch misses +10 dBm."""
    figures, worst, steps, gamma_err = {}, {}, [], []
    for label, freq in VSWR_FREQS.items():
        table = records(folder, f"vswr_{label}.dat")[0]
        t = table["time"]
        pairs = vswr_pairs(table)
        stretch50 = m.spans_high(t, m.column(table, "v(k50)"))[0]
        p50 = vswr_stretch(table, freq, *stretch50, pairs)
        pout50 = 10 * math.log10(p50["pout_mw"])
        if abs(pout50 - 10.0) > VSWR_DRIVE_TOL_DB:
            raise m.MeasureError(f"vswr_{label}.dat: {pout50:.3f} dBm into 50 ohm, not +10 dBm "
                                 f"within {VSWR_DRIVE_TOL_DB} dB: the drive is wrong")
        figures[f"pout50_{label}_dbm"] = pout50
        rows = []
        for k, phase in enumerate(VSWR_PHASES):
            spans = m.spans_high(t, m.column(table, f"v(k{k})"))
            if len(spans) != 1:
                raise m.MeasureError(f"vswr_{label}.dat: branch k{k} is on {len(spans)} times, not once")
            row = vswr_stretch(table, freq, *spans[0], pairs)
            want = VSWR_GAMMA * np.exp(1j * math.radians(phase))
            miss = abs(row["gamma"]) - VSWR_GAMMA
            turn = math.degrees(np.angle(row["gamma"] / want))
            if abs(miss) > VSWR_GAMMA_TOL or abs(turn) > VSWR_ANGLE_TOL_DEG:
                raise m.MeasureError(f"vswr_{label}.dat, phase {phase}: the load reflects {abs(row['gamma']):.3f} "
                                     f"at {math.degrees(np.angle(row['gamma'])):.1f} deg, not {VSWR_GAMMA} at {phase}")
            gamma_err.append(abs(row["gamma"] - want))
            if row["peak_step"] > VSWR_PEAK_STEP:
                raise m.MeasureError(f"vswr_{label}.dat, phase {phase}: a peak moved {row['peak_step'] * 100:.2f}% "
                                     f"of its rating between the last two windows: not settled")
            steps.append(row["peak_step"])
            for kind, (volts, unit) in row["peaks"].items():
                if kind not in worst or volts > worst[kind][0]:
                    worst[kind] = (volts, phase, freq, unit)
            rows.append(row)
            figures[f"pout_{label}_p{phase}_dbm"] = 10 * math.log10(row["pout_mw"])
            figures[f"istage_{label}_p{phase}_ma"] = row["istage_ma"]
            figures[f"nfet01_{label}_p{phase}_v"] = max(row["peaks"][k][0] for k in ("nfet01_ds", "nfet01_dg", "nfet01_gs"))
        pout = [10 * math.log10(r["pout_mw"]) for r in rows]
        figures[f"pout_{label}_min_dbm"], figures[f"pout_{label}_max_dbm"] = min(pout), max(pout)
        for key in ("istage", "idd"):
            values = [r[f"{key}_ma"] for r in rows]
            figures[f"{key}_{label}_min_ma"], figures[f"{key}_{label}_max_ma"] = min(values), max(values)
        figures[f"pout_step_{label}_db"] = max(abs(10 * math.log10(r["pout_mw"] / r["pout_before_mw"])) for r in rows)
        figures[f"spur_{label}_dbc"] = max(r["spur"][0] for r in rows + [p50])
    for kind, (volts, phase, freq, unit) in worst.items():
        figures[f"{kind}_v"] = volts
        figures[f"{kind}_phase_deg"] = phase
        figures[f"{kind}_mhz"] = freq / 1e6
        figures[f"{kind}_unit"] = unit_number(unit)
    figures["peak_step_pct"] = 100 * max(steps)
    figures["gamma_err"] = max(gamma_err)
    return figures


def unit_number(name):
    """A core unit by number: s1..s24 are 1..24, the replica's rs, rs2..rs6 25..30."""
    if name in MAIN_UNITS:
        return MAIN_UNITS.index(name) + 1
    if name in REPLICA_UNITS:
        return 25 + REPLICA_UNITS.index(name)
    raise m.MeasureError(f"no core unit {name}")


BENCHES = {"compress": compress, "pae": pae, "imd3": imd3, "sparam": sparam, "loop": loop, "system": system, "hold": hold,
           "vswr": vswr}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder or not os.path.isdir(folder):
        print(f"post.py: no run folder (give one, or set SIGNOFF_DIR): {folder!r}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except m.MeasureError as error:
        print(f"post.py {argv[1]}: cannot measure: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, f"post.py {argv[1]}")


def print_figures(figures, who):
    """Prints 'name = value' for every figure and returns 0; if any is not
    finite, prints none of them, names it on standard error and returns 1.
    The benches' scripts (post.py, powerup.py, model.py) end with it."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{who}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
