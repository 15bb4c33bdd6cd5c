"""Measurements of cielo-span's benches: what the decks write, reduced to figures.

Each function takes plain arrays and returns numbers; each raises MeasureError when
its input cannot give an answer (too short a record, no crossing, garbled data), so
that a bench that cannot be measured fails instead of printing a default.
"""

import math

import numpy as np


class MeasureError(Exception):
    """The record cannot give the figure asked for."""


# ---------------------------------------------------------------- records

def read_table(path):
    """A file written by ngspice's wrdata with wr_vecnames and wr_singlescale:
    a header of names, then rows of numbers. Returns {name: array}."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a row holds something that is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not have one number for each of the {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    # A complex vector is written as two columns under the same name: real, imaginary.
    table, index = {}, 0
    while index < len(names):
        name = names[index]
        if name in table:
            raise MeasureError(f"{path}: the name {name} stands twice apart")
        if index + 1 < len(names) and names[index + 1] == name:
            table[name] = rows[:, index] + 1j * rows[:, index + 1]
            index += 2
        else:
            table[name] = rows[:, index]
            index += 1
    return table


def column(table, name):
    """A named column, by exact name or case-insensitively."""
    for key in (name, name.lower()):
        if key in table:
            return table[key]
    for key, value in table.items():
        if key.lower() == name.lower():
            return value
    raise MeasureError(f"no column {name}; there are {', '.join(table)}")


# ---------------------------------------------------------------- spectra

def phasor(t, v, freq, stop=None, periods=None, span=None):
    """Complex peak amplitude of v at freq, over a window that ends at stop (default:
    the end of the record) and lasts a whole number of periods (or span seconds,
    which must hold a whole number of periods of every tone that is read).

    The record is resampled on a uniform grid (ngspice's steps are not uniform);
    the projection over whole periods rejects every other harmonic of the window."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if freq <= 0:
        raise MeasureError(f"frequency {freq} is not positive")
    if len(t) < 4 or np.any(np.diff(t) < 0):
        raise MeasureError("the time axis is too short or not increasing")
    stop = t[-1] if stop is None else stop
    if span is None:
        if not periods or periods < 1:
            raise MeasureError("give periods or span")
        span = periods / freq
    start = stop - span
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s is outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    points = max(64, int(round(span * freq)) * 64)
    grid = start + (np.arange(points) + 0.5) * span / points
    samples = np.interp(grid, t, v)
    return 2.0 / points * np.sum(samples * np.exp(-2j * math.pi * freq * grid))


def dbm(peak, load=50.0):
    """Power in dBm of a sine of this peak voltage across a resistive load."""
    if peak <= 0:
        raise MeasureError("a zero amplitude has no power in dBm")
    return 10 * math.log10(peak * peak / (2 * load) / 1e-3)


def average(t, y, start, stop):
    """Time average of y over [start, stop], by the trapezoid rule on the record's own steps."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if not t[0] - 1e-15 <= start < stop <= t[-1] + 1e-15:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s is outside the record")
    inside = (t > start) & (t < stop)
    tt = np.concatenate([[start], t[inside], [stop]])
    yy = np.concatenate([[np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]])
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2 / (stop - start))


# ---------------------------------------------------------------- settling

SETTLE_LIMIT_DB = 0.02     # a record more than this from its settled value is refused
SETTLE_FLOOR_DB = 5e-4     # steps this small are numerical noise: see settle_db
SETTLE_MIN_SPAN = 20e-9    # the shortest window spacing the floor is chosen for
SETTLE_TAU_DB = 0.55e-6    # the slowest tail a floor must not hide (design review W1)


def settle_floor(span, limit=SETTLE_LIMIT_DB):
    """A floor for long windows of span seconds: SETTLE_FLOOR_DB, or
    0.9 x limit x (1 - r) / r with r = exp(-span / 0.55 us), whichever is larger.
    Both steps of a 0.55 us tail (or a faster one) under this floor leave at most
    0.9 x limit to come (the sum d2 r / (1 - r)); a slower tail can hide more, as
    under any floor. The benches' measurement (benches/meas/post.py) judges
    every record with it; settled_figure's and settle_db's default stays
    SETTLE_FLOOR_DB."""
    r = math.exp(-span / SETTLE_TAU_DB)
    return max(SETTLE_FLOOR_DB, 0.9 * limit * (1 - r) / r)


def settle_db(f1, f2, f3, limit=SETTLE_LIMIT_DB, floor=SETTLE_FLOOR_DB, what="figure"):
    """Remaining distance of F3 from its settled value, F_settled - F3 (same unit,
    dB), from a figure read over three equally spaced, consecutive windows F1,
    F2, F3 (F3 the last).

    The tail is taken as exponential: the steps d1 = F2 - F1, d2 = F3 - F2 have
    the ratio r = d2/d1 = exp(-spacing/tau), and the steps still to come add up to
    d2 r / (1 - r). A tail that does not shrink (r >= 1), that grows while it
    alternates (r <= -1), or whose first step is zero while the second is not,
    cannot be resolved and is refused, unless both steps are under the floor:
    then the record is steady to within numerical noise and the last step is
    returned. Raises MeasureError when the estimate is more than limit from
    settled.

    The floor, 5e-4 dB, is 40 times under the 0.02 dB limit and 20 times over the
    step-to-step noise of a steady tone with harmonics in the phasor on the
    benches' 10 ps output steps (under 2.5e-5 dB, from the linear resampling;
    about 2e-4 dB on steps scattered from 3 to 17 ps). It cannot pass a tail of
    0.55 us (the cascode gate's time constant under drive), or a faster one, that
    is more than the limit from settled: over windows of 20 ns or more,
    r <= exp(-20/550) = 0.964, so a tail whose steps are both under 5e-4 dB has
    at most 5e-4 x 0.964 / 0.036 = 0.013 dB left; a 0.55 us tail 0.1 dB from
    settled steps by 0.0037 dB or more, 7 times the floor. The benches'
    measurement passes settle_floor(span) instead, which keeps the same bound
    (at most 0.9 x limit left under it) for each window length. A slower tail (tau of
    several us) could hide under the floor: the bias has none known. Exact for
    one exponential; where a fast tail and a slow one are both still moving, r
    leans to the fast one's and the slow one's remainder is underestimated: three
    windows cannot separate them, so the bias must have no slow tail under drive
    (design review W1)."""
    values = (f1, f2, f3)
    if not all(math.isfinite(v) for v in values):
        raise MeasureError(f"{what}: a window's value is not finite")
    d1, d2 = f2 - f1, f3 - f2
    if abs(d1) < floor and abs(d2) < floor:
        return d2
    if d1 == 0:
        raise MeasureError(f"{what}: steps {d1:.3g} then {d2:.3g} dB: the tail cannot be resolved")
    r = d2 / d1
    if r >= 1 or r <= -1:
        raise MeasureError(f"{what}: steps {d1:.3g} then {d2:.3g} dB: the figure does not settle "
                           f"(r = {r:.3g}), refused")
    remaining = d2 * r / (1 - r)
    if abs(remaining) > limit:
        raise MeasureError(f"{what}: still {remaining:+.3g} dB from settled (steps {d1:.3g}, {d2:.3g} dB), "
                           f"more than {limit:g} dB: refused")
    return remaining


def settled_figure(t, figure, span, what="figure", limit=SETTLE_LIMIT_DB, floor=SETTLE_FLOOR_DB):
    """A figure in dB read over the last window of a record, checked for settling:
    figure(start, stop) gives its value over one window; it is read over three
    consecutive windows of span seconds that end at the record's end.
    Returns (the last window's value, its remaining distance from settled, as
    settle_db). Raises MeasureError when the record is too short for three
    windows, the span shorter than SETTLE_MIN_SPAN, or the figure not settled."""
    t = np.asarray(t, float)
    if len(t) < 4:
        raise MeasureError(f"{what}: the record is too short")
    if span < SETTLE_MIN_SPAN:
        raise MeasureError(f"{what}: windows of {span:.3g} s are shorter than the {SETTLE_MIN_SPAN:g} s "
                           "that the settling floor is chosen for")
    stop = t[-1]
    if stop - 3 * span < t[0] - 1e-15:
        raise MeasureError(f"{what}: the record, {t[0]:.4g}..{stop:.4g} s, is too short for three "
                           f"windows of {span:.4g} s")
    values = [figure(stop - (k + 1) * span, stop - k * span) for k in (2, 1, 0)]
    return values[2], settle_db(*values, limit=limit, floor=floor, what=what)


# ---------------------------------------------------------------- figures

def gain_at_db(drive_dbm, pout_dbm, target_dbm):
    """Gain (output less available input power, dB) at the drive giving
    target_dbm of output. drive_dbm and pout_dbm are a sweep (available input
    power and fundamental output); the gain is interpolated linearly in pout
    between the two sweep points around target_dbm. The drive for target_dbm
    is target_dbm less this gain."""
    drive, pout = np.asarray(drive_dbm, float), np.asarray(pout_dbm, float)
    return interpolate_at(pout, pout - drive, target_dbm, "output power")


def bracket(x, x0, what):
    """Index k of the first pair of sweep points (k, k + 1) whose x bracket x0:
    the pair that interpolate_at reads."""
    x = np.asarray(x, float)
    if len(x) < 2:
        raise MeasureError(f"{what}: a sweep needs two points or more")
    for k in range(len(x) - 1):
        low, high = sorted((x[k], x[k + 1]))
        if low <= x0 <= high and x[k] != x[k + 1]:
            return k
    raise MeasureError(f"{what}: the sweep from {x.min():.3g} to {x.max():.3g} does not reach {x0:.3g}")


def interpolate_at(x, y, x0, what):
    """y at x0, linear between the first pair of sweep points whose x bracket x0."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) != len(y) or len(x) < 2:
        raise MeasureError(f"{what}: a sweep needs two points or more")
    k = bracket(x, x0, what)
    return float(y[k] + (y[k + 1] - y[k]) * (x0 - x[k]) / (x[k + 1] - x[k]))


def imd3_dbc(tone_low, tone_high, im_low, im_high):
    """Third-order intermodulation in dBc: the worse (higher) of the two products,
    against the weaker of the two tones. Arguments are powers in dBm."""
    return max(im_low, im_high) - min(tone_low, tone_high)


def pae_pct(pout_mw, pin_mw, pdc_mw):
    """Power-added efficiency in percent: (Pout - Pin) / Pdc."""
    if pdc_mw <= 0:
        raise MeasureError("supply power is not positive")
    return 100.0 * (pout_mw - pin_mw) / pdc_mw


def rollet(s11, s12, s21, s22):
    """Rollet's K and |Delta| at each frequency, from complex S-parameters."""
    s11, s12, s21, s22 = (np.asarray(s, complex) for s in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    product = np.abs(s12 * s21)
    if np.any(product == 0):
        raise MeasureError("S12 S21 is zero somewhere: K is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * product)
    return k, np.abs(delta)


def worst_db(freq, s, low, high):
    """The highest |s| in dB between low and high (inclusive)."""
    freq, s = np.asarray(freq, float), np.asarray(s, complex)
    inside = (freq >= low) & (freq <= high)
    if not np.any(inside):
        raise MeasureError(f"no point between {low:.4g} and {high:.4g} Hz")
    return float(20 * np.log10(np.max(np.abs(s[inside]))))


def phase_margin(freq, loop):
    """Phase margin in degrees of a loop gain T (closed loop A / (1 + T)):
    180 + arg T at the first frequency where |T| falls through 1, with the phase
    unwrapped from the lowest frequency and |T| interpolated on log scales.
    Returns (margin in degrees, crossover frequency in Hz)."""
    freq, loop = np.asarray(freq, float), np.asarray(loop, complex)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequency axis is too short or not increasing")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is not above 1 at the lowest frequency")
    phase = np.unwrap(np.angle(loop))
    # A negative-feedback loop gain starts near 0 degrees (mod 360): refer it there.
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    for k in range(len(freq) - 1):
        if magnitude[k] > 1 >= magnitude[k + 1]:
            share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
            cross = math.exp(math.log(freq[k]) + share * (math.log(freq[k + 1]) - math.log(freq[k])))
            at = phase[k] + share * (phase[k + 1] - phase[k])
            return 180.0 + math.degrees(at), cross
    raise MeasureError("the loop gain never falls through 1")


def double_injection(tv, ti):
    """Loop gain from Middlebrook's voltage and current injection ratios at one
    break point: T = (Tv Ti - 1) / (Tv + Ti + 2), exact for any impedance ratio."""
    tv, ti = np.asarray(tv, complex), np.asarray(ti, complex)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("Tv + Ti + 2 is zero: the injections are not independent")
    return (tv * ti - 1) / denominator


def settle_time(t, y, start, band):
    """Time from start until y stays within a band (a fraction) of its final value,
    the mean of the last 5% of the record. 0 if it is inside all along."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:.4g} s is outside the record")
    tail = t >= t[-1] - 0.05 * (t[-1] - t[0])
    final = float(np.mean(y[tail]))
    if final == 0:
        raise MeasureError("the final value is zero, so a relative band means nothing")
    outside = np.where((np.abs(y - final) > band * abs(final)) & (t >= start))[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if t[last] >= t[-1] - 0.05 * (t[-1] - t[0]):
        raise MeasureError("the record ends before the value settles")
    return float(t[last + 1] - start), final


def crossing(t, y, level, rising=True, after=None):
    """The first time y crosses level in the given sense (after a time), interpolated."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    for k in range(len(t) - 1):
        if after is not None and t[k + 1] < after:
            continue
        a, b = y[k] - level, y[k + 1] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            return float(t[k] + (t[k + 1] - t[k]) * (-a) / (b - a))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")


# ---------------------------------------------------------------- load mismatch

def spans_high(t, control, level=0.999):
    """The stretches [(start, stop)] where a control waveform stands at or above
    level (a fraction of 1): where the vswr deck's branch switch is fully on.
    Raises MeasureError when there is none."""
    t, control = np.asarray(t, float), np.asarray(control, float)
    if len(t) != len(control) or len(t) < 2:
        raise MeasureError("a control record needs two points or more, one value a time")
    high = control >= level
    if not np.any(high):
        raise MeasureError(f"the control never reaches {level:g}")
    edges = np.flatnonzero(np.diff(high.astype(int)))
    starts = [0] if high[0] else []
    stops = []
    for k in edges:
        (starts if high[k + 1] else stops).append(k + 1 if high[k + 1] else k)
    if high[-1]:
        stops.append(len(t) - 1)
    return [(float(t[a]), float(t[b])) for a, b in zip(starts, stops)]


def peak_abs(t, v, start, stop):
    """The largest |v| over [start, stop], on the record's own points and the
    window's interpolated ends."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if len(t) != len(v):
        raise MeasureError("a waveform needs one value for each time")
    if not t[0] - 1e-15 <= start < stop <= t[-1] + 1e-15:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s is outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    inside = v[(t > start) & (t < stop)]
    ends = np.interp([start, stop], t, v)
    return float(np.max(np.abs(np.concatenate([inside, ends]))))


def worst_pair(t, pairs, start, stop):
    """The largest |v_a - v_b| over a window, among pairs [(name, v_a, v_b)] of
    waveforms (v_b may be 0 for a node against gnd). Returns (volts, name)."""
    if not pairs:
        raise MeasureError("no terminal pair to read")
    best = None
    for name, a, b in pairs:
        value = peak_abs(t, np.asarray(a, float) - np.asarray(b, float), start, stop)
        if best is None or value > best[0]:
            best = (value, name)
    return best


def delivered_mw(t, v, i, freq, stop, span):
    """Power at freq into a port, in mW: Re(V I*) / 2 from the fundamental phasors
    of its voltage and of its current (flowing into the port) over a window of
    span seconds ending at stop. A port that gives power back fails."""
    volts = phasor(t, v, freq, stop, span=span)
    amps = phasor(t, i, freq, stop, span=span)
    power = 1e3 * float((volts * np.conj(amps)).real) / 2
    if not power > 0:
        raise MeasureError(f"the port takes {power:.4g} mW at {freq:.4g} Hz: it gives power back")
    return power


def reflection(t, v, i, freq, stop, span, z0=50.0):
    """The reflection coefficient at freq of a port against z0, from the
    fundamental phasors of its voltage and current (into the port)."""
    volts = phasor(t, v, freq, stop, span=span)
    amps = phasor(t, i, freq, stop, span=span)
    if abs(volts + z0 * amps) == 0:
        raise MeasureError("the port has neither voltage nor current at the tone")
    return complex((volts - z0 * amps) / (volts + z0 * amps))


def spur_dbc(t, v, freq, stop, periods, points_per_period=64):
    """The largest spectral line of v outside the tone and its harmonics, in dB
    against the tone: v over a window of a whole number of the tone's periods
    ending at stop, resampled uniformly, rectangular window; the harmonics
    (and DC) fall on every periods-th bin, every other bin is a spur. A
    component between bins leaks into its neighbours and reads up to 3.9 dB
    low. Returns (dBc, the spur's frequency in Hz)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    periods = int(periods)
    if periods < 2:
        raise MeasureError("a spectrum needs two periods or more to tell a spur from the tone")
    span = periods / freq
    start = stop - span
    if len(t) < 4 or start < t[0] - 1e-15 or stop > t[-1] + 1e-15:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s is outside the record")
    points = periods * points_per_period
    grid = start + np.arange(points) * span / points
    lines = np.abs(np.fft.rfft(np.interp(grid, t, v)))
    carrier = lines[periods]
    if not carrier > 0:
        raise MeasureError("no tone at the carrier's bin")
    others = np.array([k for k in range(1, len(lines)) if k % periods])
    k = int(others[np.argmax(lines[others])])
    level = lines[k]
    return (20 * math.log10(level / carrier) if level > 0 else -300.0), k * freq / periods
