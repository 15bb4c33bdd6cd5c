"""Tests of the benches' measurement code (benches/meas): signals with known answers,
tight enough to catch a factor of 2 or a swapped sign or edge; worst-of choices in
both orders; missing and garbled records, which must fail."""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
MEAS = os.path.join(HERE, "..", "benches", "meas")
sys.path.insert(0, MEAS)
import post  # noqa: E402
import rfmeas as m  # noqa: E402
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import powerup  # noqa: E402


def uneven_time(stop, step, seed=7):
    """A time axis with uneven steps, as ngspice writes them."""
    rng = np.random.default_rng(seed)
    steps = step * (0.3 + 1.4 * rng.random(int(2 * stop / step)))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def bench_time(stop, seed=7):
    """A time axis like the RF benches' records: steps of 10 ps, each within 10%."""
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(10e-12 * (0.9 + 0.2 * rng.random(int(1.2 * stop / 10e-12))))])
    return t[t <= stop]


class Phasor(unittest.TestCase):
    def test_amplitude_and_phase(self):
        t = uneven_time(60e-9, 8e-12)
        v = 0.7 * np.cos(2 * math.pi * 868e6 * t + 0.4) + 0.2 * np.cos(2 * math.pi * 1736e6 * t) + 1.3
        a = m.phasor(t, v, 868e6, periods=20)
        self.assertAlmostEqual(abs(a), 0.7, delta=0.002)
        self.assertAlmostEqual(np.angle(a), 0.4, delta=0.01)
        h2 = m.phasor(t, v, 1736e6, periods=40)
        self.assertAlmostEqual(abs(h2), 0.2, delta=0.002)

    def test_window_outside_record_fails(self):
        t = np.linspace(0, 10e-9, 1000)
        with self.assertRaises(m.MeasureError):
            m.phasor(t, np.sin(t), 868e6, periods=20)

    def test_two_tones_in_a_common_window(self):
        t = uneven_time(150e-9, 10e-12)
        v = 0.3 * np.sin(2 * math.pi * 860e6 * t) + 0.003 * np.sin(2 * math.pi * 840e6 * t)
        self.assertAlmostEqual(abs(m.phasor(t, v, 860e6, span=100e-9)), 0.3, delta=0.001)
        self.assertAlmostEqual(abs(m.phasor(t, v, 840e6, span=100e-9)), 0.003, delta=0.0002)
        self.assertLess(abs(m.phasor(t, v, 900e6, span=100e-9)), 0.0002)


class Units(unittest.TestCase):
    def test_dbm(self):
        self.assertAlmostEqual(m.dbm(1.0), 10.0, places=6)          # 1 V peak in 50 ohm is 10 mW
        self.assertAlmostEqual(m.dbm(2.0) - m.dbm(1.0), 6.0206, places=3)
        with self.assertRaises(m.MeasureError):
            m.dbm(0.0)

    def test_average(self):
        t = uneven_time(1e-6, 1e-9)
        self.assertAlmostEqual(m.average(t, 3 + 0 * t, 0.1e-6, 0.9e-6), 3.0, places=9)
        self.assertAlmostEqual(m.average(t, t, 0.2e-6, 0.6e-6), 0.4e-6, delta=1e-12)
        with self.assertRaises(m.MeasureError):
            m.average(t, t, 0.5e-6, 2e-6)


class Figures(unittest.TestCase):
    def test_gain_at_compression_and_expansion(self):
        drive = np.array([-20, -10, -4, -1.75, 0, 2])
        gain = np.array([12, 12, 12, 11.75, 11.5, 11.0])          # +10 dBm out at -1.75 dBm in
        self.assertAlmostEqual(m.gain_at_db(drive, drive + gain, 10.0), 11.75, places=6)
        # expanding: +10.5 dBm out at -1.75 dBm in, the gain above its small-signal 12 dB
        gain_up = 24 - gain
        self.assertAlmostEqual(m.gain_at_db(drive, drive + gain_up, 10.5), 12.25, places=6)
        # halfway between two points in output power (10 and 11.5 dBm): halfway in gain
        self.assertAlmostEqual(m.gain_at_db(drive, drive + gain, 10.75), 11.625, places=6)
        with self.assertRaises(m.MeasureError):
            m.gain_at_db(drive, drive + gain, 30.0)

    def test_imd3_worse_side_both_orders(self):
        self.assertEqual(m.imd3_dbc(0.0, 0.0, -40.0, -35.0), -35.0)
        self.assertEqual(m.imd3_dbc(0.0, 0.0, -35.0, -40.0), -35.0)
        # against the weaker tone, in both orders
        self.assertEqual(m.imd3_dbc(0.0, -1.0, -40.0, -36.0), -35.0)
        self.assertEqual(m.imd3_dbc(-1.0, 0.0, -36.0, -40.0), -35.0)

    def test_pae(self):
        self.assertAlmostEqual(m.pae_pct(10.0, 0.5, 95.0), 10.0, places=9)
        with self.assertRaises(m.MeasureError):
            m.pae_pct(10.0, 0.5, 0.0)

    def test_rollet_known_networks(self):
        # a matched 6 dB attenuator: K = (1 + |D|^2) / (2 |S12 S21|) = 1.0625 / 0.5
        k, delta = m.rollet([0], [0.5], [0.5], [0])
        self.assertAlmostEqual(k[0], 2.125, places=9)
        self.assertAlmostEqual(delta[0], 0.25, places=9)
        # a unilateral-ish amplifier with gain and reflection: K falls below 1
        k, _ = m.rollet([0.9], [0.2], [3.0], [0.8])
        self.assertLess(k[0], 1.0)

    def test_worst_db_picks_highest_in_band(self):
        freq = np.array([100e6, 430e6, 600e6, 930e6, 2e9])
        s = np.array([0.9, 0.1, 0.2, 0.15, 0.9])
        self.assertAlmostEqual(m.worst_db(freq, s, 430e6, 930e6), 20 * math.log10(0.2), places=9)
        self.assertAlmostEqual(m.worst_db(freq, s[::-1], 430e6, 930e6), 20 * math.log10(0.2), places=9)

    def test_phase_margin_two_poles(self):
        freq = np.logspace(3, 10, 2000)
        s = 2j * math.pi * freq
        a0, p1, p2 = 1000.0, 2 * math.pi * 1e4, 2 * math.pi * 5e6
        loop = a0 / ((1 + s / p1) * (1 + s / p2))
        # analytic: find |T| = 1 on a fine grid
        fine = np.logspace(5, 9, 400001)
        w = 2 * math.pi * fine
        mag = a0 / np.sqrt((1 + (w / p1) ** 2) * (1 + (w / p2) ** 2))
        wc = w[np.argmin(abs(mag - 1))]
        expect = 180 - math.degrees(math.atan(wc / p1) + math.atan(wc / p2))
        margin, cross = m.phase_margin(freq, loop)
        self.assertAlmostEqual(margin, expect, delta=0.3)
        self.assertAlmostEqual(cross, wc / 2 / math.pi, delta=0.01 * wc / 2 / math.pi)
        # the same magnitude with the sign swapped (positive feedback) is 180 degrees away
        swapped, _ = m.phase_margin(freq, -loop)
        self.assertGreater(abs(swapped - margin), 170)

    def test_double_injection_recovers_loop_gain(self):
        # Tv and Ti of a break point with source-to-load impedance ratio a
        freq = np.logspace(3, 9, 400)
        loop = 300.0 / ((1 + 1j * freq / 1e4) * (1 + 1j * freq / 3e6))
        for a in (0.3, 4.0):
            tv = (loop + 1) * (1 + a) - 1
            ti = (loop + 1) * (1 + 1 / a) - 1
            self.assertTrue(np.allclose(m.double_injection(tv, ti), loop))
            # the voltage ratio alone is off by the impedance ratio
            self.assertGreater(np.max(np.abs(tv - loop)), 0.2)

    def test_loop_figure_is_the_least_margin(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        freq = np.logspace(3, 9, 400)
        margins = []
        for name, p2 in (("loop_a.dat", 3e6), ("loop_b.dat", 30e6)):
            loop = 300.0 / ((1 + 1j * freq / 1e4) * (1 + 1j * freq / p2))
            margins.append(m.phase_margin(freq, loop)[0])
            tv, ti = loop, 1e12 + 0 * loop          # an ideal current injection: Ti -> infinity
            rows = np.column_stack([freq, tv.real, tv.imag, ti.real, ti.imag])
            with open(os.path.join(folder, name), "w") as stream:
                stream.write(" frequency tv tv ti ti\n")
                stream.writelines(" ".join(f"{x:.12e}" for x in row) + "\n" for row in rows)
        figures = post.loop(folder)
        self.assertAlmostEqual(figures["pm_deg"], min(margins), delta=0.05)
        self.assertLess(min(margins), max(margins) - 10)

    def test_phase_margin_needs_gain(self):
        freq = np.logspace(3, 9, 100)
        with self.assertRaises(m.MeasureError):
            m.phase_margin(freq, 0.5 / (1 + 1j * freq / 1e6))

    def test_settle_time(self):
        t = uneven_time(20e-6, 5e-9)
        tau, start = 1e-6, 2e-6
        y = np.where(t < start, 0.0, 12e-3 * (1 - np.exp(-(t - start) / tau)))
        seconds, final = m.settle_time(t, y, start, 0.02)
        self.assertAlmostEqual(seconds, tau * math.log(50), delta=0.02e-6)
        self.assertAlmostEqual(final, 12e-3, delta=1e-7)
        with self.assertRaises(m.MeasureError):
            m.settle_time(t, np.where(t < 19.5e-6, 0.0, 1.0), 1e-6, 0.02)

    def test_crossing_edges(self):
        t = np.linspace(0, 4, 401)
        y = np.where(t < 2, t, 4 - t)          # up to 2 at t = 2, down after
        self.assertAlmostEqual(m.crossing(t, y, 1.0, rising=True), 1.0, places=6)
        self.assertAlmostEqual(m.crossing(t, y, 1.0, rising=False), 3.0, places=6)
        with self.assertRaises(m.MeasureError):
            m.crossing(t, y, 5.0)


def tailed_tone(t, freq, dbm_settled, tail_db, tau, load=50.0):
    """A tone whose power approaches dbm_settled with an exponential tail in its
    amplitude: tail_db above (below, if negative) settled at the record's end."""
    peak = math.sqrt(2 * load * 1e-3 * 10 ** (dbm_settled / 10))
    excess = 10 ** (tail_db / 20) - 1                  # relative amplitude excess at the end
    return peak * (1 + excess * np.exp((t[-1] - t) / tau)) * np.sin(2 * math.pi * freq * t + 0.3)


def window_tail_db(tail_db, tau, span):
    """The tail of tailed_tone in dB over its last window of span: the amplitude's
    excess averaged over the window (tau / span (exp(span / tau) - 1) times its end value)."""
    excess = (10 ** (tail_db / 20) - 1) * tau / span * math.expm1(span / tau)
    return 20 * math.log10(1 + excess)


class Settle(unittest.TestCase):
    """The three-window settling estimate (design review V1, W1)."""
    F = 868e6
    SPAN = 20 / 868e6                   # the pae and system benches' window, 23 ns

    def tone_figure(self, t, v):
        return post.tone_dbm(t, v, self.F)

    def grid(self, stop=120e-9):
        return np.arange(0.0, stop + 1e-15, 10e-12)   # the benches' 10 ps output steps

    def test_known_remaining_of_an_exponential(self):
        # F(t) = 10 - 0.05 exp(-t / 40 ns), windows 23 ns apart ending at 100 ns
        tau, s = 40e-9, 23e-9
        f = [10 - 0.05 * math.exp(-(100e-9 - k * s) / tau) for k in (2, 1, 0)]
        expect = 0.05 * math.exp(-100e-9 / tau)        # still to rise
        self.assertAlmostEqual(m.settle_db(*f), expect, delta=1e-9)
        g = [20 - x for x in f]                        # the same tail falling
        self.assertAlmostEqual(m.settle_db(*g), -expect, delta=1e-9)

    def test_known_remaining_of_a_tone(self):
        # a tone 0.012 dB below settled at the end, tau 30 ns: the estimate is
        # the window's own distance, within 3% and with its sign
        t = self.grid()
        for tail in (-0.012, 0.012):
            v = tailed_tone(t, self.F, 10.0, tail, 30e-9)
            value, left = m.settled_figure(t, self.tone_figure(t, v), self.SPAN)
            expect = -window_tail_db(tail, 30e-9, self.SPAN)
            self.assertGreater(abs(expect), 0.012)
            self.assertAlmostEqual(left, expect, delta=0.03 * abs(expect))
            self.assertAlmostEqual(value, 10.0 - expect, delta=0.003)   # 0.002 dB: linear resampling at 10 ps

    def test_slow_tail_of_055us_refused(self):
        # 0.1 dB still to go with the cascode gate's 0.55 us: refused, either sign,
        # though its two steps are only 0.004 dB each
        t = self.grid()
        for tail in (0.1, -0.1):
            v = tailed_tone(t, self.F, 10.0, tail, 0.55e-6)
            with self.assertRaises(m.MeasureError):
                m.settled_figure(t, self.tone_figure(t, v), self.SPAN)
        # the same tail on the bare figure, by the formula: 0.1 dB, not 0.05 or 0.2
        r = math.exp(-self.SPAN / 0.55e-6)
        f = [10 + 0.1 * r ** -2, 10 + 0.1 / r, 10 + 0.1]
        self.assertAlmostEqual(m.settle_db(*f, limit=1.0), -0.1, delta=1e-6)

    def test_steady_tone_passes(self):
        t = self.grid()
        v = tailed_tone(t, self.F, 10.0, 0.0, 1e-9) + 0.3 * np.sin(4 * math.pi * self.F * t)
        value, left = m.settled_figure(t, self.tone_figure(t, v), self.SPAN)
        self.assertAlmostEqual(value, 10.0, delta=0.003)
        self.assertLess(abs(left), 1e-4)

    def test_fast_tail_passes(self):
        # 2 dB at the start, tau 8 ns: about 2e-5 dB of it is left at 120 ns
        t = self.grid()
        tail_end = 2.0 * math.exp(-120e-9 / 8e-9)
        for sign in (1, -1):
            v = tailed_tone(t, self.F, 10.0, sign * tail_end, 8e-9)
            value, left = m.settled_figure(t, self.tone_figure(t, v), self.SPAN)
            self.assertLess(abs(left), 0.001)
            self.assertAlmostEqual(value, 10.0, delta=0.003)

    def test_tail_of_either_sign_refused_past_the_limit(self):
        # tau 30 ns, 0.05 dB left at the end: the estimate gives it with its sign, over the limit
        t = self.grid()
        for tail in (0.05, -0.05):
            v = tailed_tone(t, self.F, 10.0, tail, 30e-9)
            with self.assertRaises(m.MeasureError):
                m.settled_figure(t, self.tone_figure(t, v), self.SPAN)
            value, left = m.settled_figure(t, self.tone_figure(t, v), self.SPAN, limit=1.0)
            expect = -window_tail_db(tail, 30e-9, self.SPAN)
            self.assertAlmostEqual(left, expect, delta=0.03 * abs(expect))

    def test_tail_that_does_not_shrink_refused(self):
        self.assertRaises(m.MeasureError, m.settle_db, 10.0, 10.001, 10.002)      # a ramp, r = 1
        self.assertRaises(m.MeasureError, m.settle_db, 10.0, 10.001, 10.003)      # growing
        self.assertRaises(m.MeasureError, m.settle_db, 10.0, 10.001, 10.0)        # r = -1
        self.assertRaises(m.MeasureError, m.settle_db, 10.0, 10.0, 10.001)        # no first step
        self.assertRaises(m.MeasureError, m.settle_db, 10.0, 10.0001, 10.0011)    # out of the floor, growing
        self.assertRaises(m.MeasureError, m.settle_db, 10.0, math.nan, 10.0)
        # both steps under the floor: steady within noise, however their ratio
        self.assertAlmostEqual(m.settle_db(10.0, 10.0002, 10.0004), 0.0002, delta=1e-12)
        # a step that shrinks to almost nothing is settled
        self.assertAlmostEqual(m.settle_db(10.0, 10.01, 10.0101), 0.0001 * 0.01 / 0.99, delta=1e-9)

    def test_long_windows_get_a_floor_that_still_refuses_the_slow_tail(self):
        # 53 ns windows (the system bench): floor about 1.9e-3 dB, so steps of
        # +-8e-4 dB pass; a 0.55 us tail 0.1 dB from settled is still refused, and
        # one whose steps sit just under that floor keeps less than the limit
        span = 46 / 868e6
        floor = m.settle_floor(span)
        self.assertGreater(floor, 1.5e-3)
        self.assertLess(floor, 2.5e-3)
        for short in (20e-9, 23e-9):                            # the other benches' windows
            rs = math.exp(-short / 0.55e-6)
            self.assertGreaterEqual(m.settle_floor(short), m.SETTLE_FLOOR_DB)
            self.assertLess(m.settle_floor(short) * rs / (1 - rs), m.SETTLE_LIMIT_DB)
        r = math.exp(-span / 0.55e-6)
        self.assertLess(floor * r / (1 - r), m.SETTLE_LIMIT_DB)
        t = bench_time(170e-9)
        steady = 1 + 1e-4 * np.sin(2 * math.pi * 3e6 * t)       # a slow numerical wobble, +-1e-3 dB
        tone = steady * np.sin(2 * math.pi * 868e6 * t)
        value, left = m.settled_figure(t, lambda a, b: m.dbm(abs(m.phasor(t, tone, 868e6, b, span=b - a))),
                                       span, floor=floor)
        self.assertLess(abs(left), m.SETTLE_LIMIT_DB)
        tail = 1 + (10 ** (0.1 / 20) - 1) * np.exp((t[-1] - t) / 0.55e-6)
        slow = tail * np.sin(2 * math.pi * 868e6 * t)
        with self.assertRaises(m.MeasureError):
            m.settled_figure(t, lambda a, b: m.dbm(abs(m.phasor(t, slow, 868e6, b, span=b - a))), span,
                             floor=floor)

    def test_floor_cannot_pass_the_slow_tail(self):
        # the most a 0.55 us tail can keep while both its steps stay under the
        # floor, over the shortest spacing allowed, is under the limit
        r = math.exp(-m.SETTLE_MIN_SPAN / 0.55e-6)
        self.assertLess(m.SETTLE_FLOOR_DB * r / (1 - r), m.SETTLE_LIMIT_DB)

    def test_too_short_a_record_fails(self):
        t = self.grid(60e-9)                           # 2.6 windows of 23 ns
        v = tailed_tone(t, self.F, 10.0, 0.0, 1e-9)
        with self.assertRaises(m.MeasureError):
            m.settled_figure(t, self.tone_figure(t, v), self.SPAN)
        with self.assertRaises(m.MeasureError):         # windows under 20 ns
            m.settled_figure(t, post.tone_dbm(t, v, self.F), 15 / self.F)


class Records(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as stream:
            stream.write(text)
        return path

    def test_missing_file_fails(self):
        with self.assertRaises(m.MeasureError):
            m.read_table(os.path.join(self.folder, "absent.dat"))

    def test_garbled_rows_fail(self):
        with self.assertRaises(m.MeasureError):
            m.read_table(self.write("a.dat", " time v(a)\n 0 1\n 1e-9 x\n 2e-9 3\n"))
        with self.assertRaises(m.MeasureError):
            m.read_table(self.write("b.dat", " time v(a)\n 0 1\n 1e-9\n 2e-9 3\n"))
        with self.assertRaises(m.MeasureError):
            m.read_table(self.write("c.dat", " time v(a)\n 0 nan\n 1e-9 2\n 2e-9 3\n"))

    def test_complex_columns(self):
        table = m.read_table(self.write("s.dat", " frequency s_1_1 s_1_1\n 1e6 0.5 -0.5\n 2e6 0.1 0.2\n"))
        self.assertAlmostEqual(table["s_1_1"][0], 0.5 - 0.5j)
        self.assertAlmostEqual(table["s_1_1"][1], 0.1 + 0.2j)

    def test_post_fails_without_records(self):
        done = subprocess.run([sys.executable, os.path.join(MEAS, "post.py"), "compress", self.folder],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn(" = ", done.stdout)

    def write_columns(self, name, columns):
        names = list(columns)
        np.savetxt(os.path.join(self.folder, name), np.column_stack([columns[n] for n in names]),
                   fmt="%.10e", header=" ".join(names), comments=" ")

    def rf_record(self, name, drive, gain_db, freq=868e6, supply_ma=(25.0, 20.0, 0.1), stop=75e-9,
                  tail_db=0.0, tau=0.55e-6):
        """A synthetic single-tone run: EMF 2*drive into 50 ohm, matched input,
        output at a given gain (with an exponential tail, tail_db from settled at
        the end), supplies at fixed currents in mA (vdd, vddpa, vcore); the
        stage's (vddpa) is supply_ma[1](available power in mW) when callable."""
        t = bench_time(stop, seed=len(name))
        w = 2 * math.pi * freq
        vin = drive * np.sin(w * t)
        tail = 1 + (10 ** (tail_db / 20) - 1) * np.exp((t[-1] - t) / tau)
        vout = drive * 10 ** (gain_db / 20) * tail * np.sin(w * t + 1.0)
        stage = supply_ma[1](1e3 * drive ** 2 / 100) if callable(supply_ma[1]) else supply_ma[1]
        self.write_columns(name, {
            "time": t, "v(src)": 2 * vin, "v(rfin)": vin, "i(vsig)": -vin / 50, "v(rfout)": vout,
            "v(xtop.drain)": 3.0 + 0 * t, "v(vdd)": 3.3 + 0 * t, "v(vddpa)": 3.3 + 0 * t, "v(vcore)": 1.8 + 0 * t,
            "i(vsdd)": -supply_ma[0] * 1e-3 + 0 * t, "i(vsddpa)": -stage * 1e-3 + 0 * t,
            "i(vscore)": -supply_ma[2] * 1e-3 + 0 * t})

    @staticmethod
    def drive_of(pin_dbm):
        """Peak of the matched input voltage for an available power in dBm."""
        return math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))

    def test_pae_end_to_end(self):
        # gain 12 dB flat: +10 dBm out at -2 dBm in (0.631 mW); supplies 3.3 V x 45 mA + 1.8 V x 0.1 mA
        for k, pin_dbm in enumerate((-12, -6, -3, -1, 1)):
            drive = math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
            self.rf_record(f"pae_{k}.dat", drive, 12.0)
        figures = post.pae(self.folder)
        pdc = 3.3 * 45 + 1.8 * 0.1
        self.assertAlmostEqual(figures["pae_pdc_mw"], pdc, delta=0.01)
        self.assertAlmostEqual(figures["pae_pin_mw"], 10 ** (-0.2), delta=0.01)
        self.assertAlmostEqual(figures["pae_pct"], 100 * (10 - 10 ** (-0.2)) / pdc, delta=0.02)
        self.assertLess(figures["settle_db"], 1e-3)

    def test_pae_refuses_an_unsettled_record(self):
        # one drive level that PAE is read from, its output still 0.1 dB high
        # (tau 0.55 us): the bench fails, names the record and prints no figure
        for k, pin_dbm in enumerate((-12, -6, -3, -1, 1)):
            self.rf_record(f"pae_{k}.dat", self.drive_of(pin_dbm), 12.0, tail_db=0.1 if k == 3 else 0.0)
        with self.assertRaises(m.MeasureError):
            post.pae(self.folder)
        done = subprocess.run([sys.executable, os.path.join(MEAS, "post.py"), "pae", self.folder],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn(" = ", done.stdout)
        self.assertIn("pae_3.dat", done.stderr)

    def ac_record(self, name, freq, gain_db):
        """An AC record as the compress deck writes it: |v(rfout)| for a 1 V EMF
        behind 50 ohm at three frequencies around freq, a flat gain_db."""
        hmag = 0.5 * 10 ** (gain_db / 20)
        self.write_columns(name, {"frequency": np.array([freq - 1e6, freq, freq + 1e6]),
                                  "hmag": np.full(3, hmag)})

    def compress_records(self, stage_434, stage_895, tail=None, pins=(-2.5, 0)):
        """Both bands, gain 12 dB flat (+10 dBm out at -2 dBm available), vdd at
        25 mA; the stage's current at each band a function of the drive in mW.
        Two driven records (compress_<band>_1 and _2, at the available powers
        pins) and the AC record, as the deck writes them."""
        for label, freq, stage in (("434", 434e6, stage_434), ("895", 895e6, stage_895)):
            self.ac_record(f"compress_{label}_ac.dat", freq, 12.0)
            for k, pin_dbm in enumerate(pins, 1):
                name = f"compress_{label}_{k}.dat"
                self.rf_record(name, self.drive_of(pin_dbm), 12.0, freq, (25.0, stage, 0.1),
                               tail_db=tail[1] if tail and tail[0] == name else 0.0, tau=tail[2] if tail else 0.55e-6)

    def test_ac_gain_known_answer(self):
        # |H| = 1.99 for a 1 V EMF: gain 4 |H|^2, 12.0 dB (a factor of 2 in |H| is 6 dB)
        self.ac_record("g_ac.dat", 434e6, 12.0)
        self.assertAlmostEqual(post.ac_gain_db(self.folder, "g_ac.dat", 434e6), 12.0, places=6)
        self.write_columns("h_ac.dat", {"frequency": np.array([433e6, 434e6, 435e6]),
                                        "hmag": np.array([1.0, 2.0, 3.0])})
        self.assertAlmostEqual(post.ac_gain_db(self.folder, "h_ac.dat", 434.5e6), 20 * math.log10(5.0), places=6)
        # a record that does not span the frequency, or none at all, fails
        with self.assertRaises(m.MeasureError):
            post.ac_gain_db(self.folder, "g_ac.dat", 895e6)
        with self.assertRaises(m.MeasureError):
            post.ac_gain_db(self.folder, "absent_ac.dat", 434e6)

    def test_compress_gain_deviation_known_answer(self):
        # the driven records at 12 dB, the AC analysis at 12.5 dB: 0.5 dB of compression
        const = (lambda p: 20.0)
        self.compress_records(const, const)
        for label, freq in (("434", 434e6), ("895", 895e6)):
            self.ac_record(f"compress_{label}_ac.dat", freq, 12.5)
        figures = post.compress(self.folder)
        self.assertAlmostEqual(figures["dev434_db"], 0.5, delta=0.005)
        self.assertAlmostEqual(figures["gain_ss895_db"], 12.5, delta=0.001)
        # signed: the gain at +10 dBm is the records' 12 dB, 0.5 dB under the AC's
        self.assertAlmostEqual(figures["gain10_434_db"], 12.0, delta=0.005)
        self.assertAlmostEqual(figures["gain_step434_db"], -0.5, delta=0.005)
        self.assertAlmostEqual(figures["gain_step895_db"], -0.5, delta=0.005)
        # no AC record: no figure
        os.remove(os.path.join(self.folder, "compress_895_ac.dat"))
        with self.assertRaisesRegex(m.MeasureError, "compress_895_ac.dat"):
            post.compress(self.folder)

    def test_compress_expansion_has_its_sign(self):
        # the AC analysis at 11.5 dB under driven records at 12 dB: the stage
        # expands by 0.5 dB, the same distance as the compression above
        const = (lambda p: 20.0)
        self.compress_records(const, const)
        for label, freq in (("434", 434e6), ("895", 895e6)):
            self.ac_record(f"compress_{label}_ac.dat", freq, 11.5)
        figures = post.compress(self.folder)
        self.assertAlmostEqual(figures["dev434_db"], 0.5, delta=0.005)
        self.assertAlmostEqual(figures["gain_step434_db"], 0.5, delta=0.005)
        self.assertAlmostEqual(figures["gain10_895_db"], 12.0, delta=0.005)
        self.assertAlmostEqual(figures["gain_step895_db"], 0.5, delta=0.005)

    def test_compress_records_that_do_not_bracket_fail(self):
        const = (lambda p: 20.0)
        self.compress_records(const, const, pins=(-1, 0))      # +11 and +12 dBm out
        with self.assertRaises(m.MeasureError):
            post.compress(self.folder)

    def test_compress_stage_current_and_worst_supply_both_orders(self):
        # stage current rises with drive: 18 mA + 4 mA/mW at 434 MHz, 15 + 10 mA/mW at 895;
        # the records at -2.5 and 0 dBm available (9.5 and 12 dBm out): +10 dBm is a
        # fifth of the way, read linearly in output power between them: 20.59 and 21.48 mA
        low, high = (lambda p: 18.0 + 4.0 * p), (lambda p: 15.0 + 10.0 * p)

        def at10(stage):
            return stage(10 ** -0.25) + 0.2 * (stage(1.0) - stage(10 ** -0.25))

        for stages in ((low, high), (high, low)):
            for name in os.listdir(self.folder):
                os.remove(os.path.join(self.folder, name))
            self.compress_records(*stages)
            figures = post.compress(self.folder)
            self.assertAlmostEqual(figures["istage434_ma"], at10(stages[0]), delta=0.01)
            self.assertAlmostEqual(figures["istage895_ma"], at10(stages[1]), delta=0.01)
            # the supply power is the higher band's: 3.3 V x (25 + stage) + 1.8 V x 0.1 mA
            self.assertAlmostEqual(figures["pdc_mw"], 3.3 * (25 + at10(high)) + 0.18, delta=0.05)
            self.assertAlmostEqual(figures["dev434_db"], 0.0, delta=0.005)
            self.assertAlmostEqual(figures["dev895_db"], 0.0, delta=0.005)
            self.assertLess(figures["settle_db"], 1e-3)

    def test_compress_refuses_an_unsettled_record(self):
        const = (lambda p: 20.0)
        self.compress_records(const, const, ("compress_895_1.dat", -0.1, 0.55e-6))
        with self.assertRaisesRegex(m.MeasureError, "compress_895_1.dat"):
            post.compress(self.folder)
        for old in os.listdir(self.folder):
            os.remove(os.path.join(self.folder, old))
        self.compress_records(const, const, ("compress_434_2.dat", 0.1, 0.55e-6))
        with self.assertRaisesRegex(m.MeasureError, "compress_434_2.dat"):
            post.compress(self.folder)

    def test_unsettled_record_outside_the_figures_does_not_void_them(self):
        # pae: +10 dBm out lies between -3 and -1 dBm available (9 and 11 dBm
        # out); a 0.1 dB tail at -12 dBm, which no figure reads, leaves the
        # figures; at -3 dBm it voids them
        for k, pin_dbm in enumerate((-12, -6, -3, -1, 1)):
            self.rf_record(f"pae_{k}.dat", self.drive_of(pin_dbm), 12.0, tail_db=0.1 if k == 0 else 0.0)
        self.assertLess(post.pae(self.folder)["settle_db"], 1e-3)
        for old in os.listdir(self.folder):
            os.remove(os.path.join(self.folder, old))
        for k, pin_dbm in enumerate((-12, -6, -3, -1, 1)):
            self.rf_record(f"pae_{k}.dat", self.drive_of(pin_dbm), 12.0, tail_db=0.1 if k == 2 else 0.0)
        with self.assertRaisesRegex(m.MeasureError, "pae_2.dat"):
            post.pae(self.folder)

    def test_compress_settle_figure_is_the_worst_record(self):
        # a passing tail (tau 20 ns, 0.01 dB at the end) in one record of either band
        const = (lambda p: 20.0)
        found = []
        for name in ("compress_434_1.dat", "compress_895_1.dat"):
            for old in os.listdir(self.folder):
                os.remove(os.path.join(self.folder, old))
            self.compress_records(const, const, (name, 0.01, 20e-9))
            found.append(post.compress(self.folder)["settle_db"])
        span = {"compress_434_1.dat": 10 / 434e6, "compress_895_1.dat": 20 / 895e6}
        for value, name in zip(found, span):
            self.assertAlmostEqual(value, window_tail_db(0.01, 20e-9, span[name]), delta=0.001)
            self.assertGreater(value, 0.005)

    def imd3_record(self, name, tone_v, im_v, tail_db=0.0, tail_on=860e6, stop=155e-9):
        t = bench_time(stop, seed=len(name))
        tail = 1 + (10 ** (tail_db / 20) - 1) * np.exp((t[-1] - t) / 0.55e-6)
        v = (tone_v[0] * (tail if tail_on == 860e6 else 1) * np.sin(2 * math.pi * 860e6 * t)
             + tone_v[1] * (tail if tail_on == 880e6 else 1) * np.sin(2 * math.pi * 880e6 * t + 0.5)
             + im_v[0] * np.sin(2 * math.pi * 840e6 * t) + im_v[1] * np.sin(2 * math.pi * 900e6 * t + 1.0))
        self.write_columns(name, {"time": t, "v(rfout)": v})

    def test_imd3_both_orders_and_refusal(self):
        # tones at -4 and +4 dBm (weaker tone 0 dBm between them), products 35 and
        # 40 dBc under the weaker tone, on either side
        for sides in ((0, 1), (1, 0)):
            for name in os.listdir(self.folder):
                os.remove(os.path.join(self.folder, name))
            for k, level in enumerate((-4.0, 4.0)):
                tone = math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
                weaker = (tone, tone * 1.1)[::1 if sides[0] == 0 else -1]
                im = [tone * 10 ** (-35 / 20), tone * 10 ** (-40 / 20)]
                self.imd3_record(f"imd3_{k}.dat", weaker, (im[sides[0]], im[sides[1]]))
            figures = post.imd3(self.folder)
            self.assertAlmostEqual(figures["imd3_dbc"], -35.0, delta=0.01)
            self.assertLess(figures["settle_db"], 1e-3)
        # the stronger tone of one record still 0.1 dB low (0.55 us): refused
        self.imd3_record("imd3_1.dat", (0.501, 0.551), (0.005, 0.0025), tail_db=-0.1, tail_on=880e6)
        with self.assertRaisesRegex(m.MeasureError, "imd3_1.dat: tone at 880 MHz"):
            post.imd3(self.folder)
        # too short for three windows of 50 ns
        self.imd3_record("imd3_1.dat", (0.501, 0.551), (0.005, 0.0025), stop=140e-9)
        with self.assertRaises(m.MeasureError):
            post.imd3(self.folder)

    def system_record(self, tail_db=0.0, done_at=5e-9, stop=170e-9):
        t = bench_time(stop) + 6.9e-6
        tail = 1 + (10 ** (tail_db / 20) - 1) * np.exp((t[-1] - t) / 0.55e-6)
        peak = math.sqrt(2 * 50 * 1e-3 * 10 ** (12.0 / 10))
        vcore = 1.8 + 0 * t
        self.write_columns("system.dat", {"time": t, "v(rfout)": peak * tail * np.sin(2 * math.pi * 868e6 * t),
                                          "v(done)": np.where(t > 6.9e-6 + done_at, 1.8, 0.0), "v(vcore)": vcore})

    def test_system_output_settled(self):
        self.system_record()
        figures = post.system(self.folder)
        self.assertAlmostEqual(figures["pout_dbm"], 12.0, delta=0.003)
        self.assertLess(figures["settle_db"], 1e-3)
        self.system_record(tail_db=0.1)
        with self.assertRaises(m.MeasureError):
            post.system(self.folder)
        self.system_record(done_at=40e-9)              # done rises inside the three windows
        with self.assertRaises(m.MeasureError):
            post.system(self.folder)
        self.system_record(stop=150e-9)                # too short for three windows of 53 ns
        with self.assertRaises(m.MeasureError):
            post.system(self.folder)


class PowerUp(unittest.TestCase):
    """The figures of the power-up benches, from synthetic records."""

    @staticmethod
    def record(iq, done=True, rel=True, code=23, settle_tau=0.1e-6, release=5e-6, stop=8e-6):
        t = uneven_time(stop, 5e-9)
        vcore = np.clip(t / 0.5e-6, 0, 1) * 1.8
        vdd = np.clip(t / 1e-6, 0, 1) * 3.3
        stage = np.where(t < release, 0.0, iq * (1 - np.exp(-(t - release) / settle_tau)))
        table = {"time": t, "v(vdd)": vdd, "v(vcore)": vcore, "i(vsddpa)": -stage,
                 "v(done)": vcore * done * (t > release), "v(rel)": vcore * rel * (t > release)}
        for k in range(6):
            table[f"v(code{k})"] = vcore * ((code >> k) & 1)
        return table

    def test_cal_known_currents(self):
        figures = post.cal_figures(self.record(12.6e-3, code=37), self.record(10.8e-3, done=False))
        self.assertAlmostEqual(figures["iq_err_pct"], 5.0, delta=0.01)
        self.assertAlmostEqual(figures["iq_precal_err_pct"], 10.0, delta=0.01)
        self.assertEqual(figures["code"], 37)
        # swapped: the calibrated record is the one read for iq_err_pct
        figures = post.cal_figures(self.record(10.8e-3), self.record(12.6e-3, done=False))
        self.assertAlmostEqual(figures["iq_err_pct"], 10.0, delta=0.01)

    def test_cal_signed_error(self):
        # the sign kept, both ways, unequal magnitudes; the magnitude beside it
        high = post.cal_figures(self.record(12.6e-3))
        low = post.cal_figures(self.record(11.7e-3))
        self.assertAlmostEqual(high["iq_err_signed_pct"], 5.0, delta=0.01)
        self.assertAlmostEqual(low["iq_err_signed_pct"], -2.5, delta=0.01)
        self.assertAlmostEqual(low["iq_err_pct"], 2.5, delta=0.01)

    def test_cal_without_the_test_mode_record(self):
        # a mismatch sample: the calibrated figures alone, no pre-calibration figure
        figures = post.cal_figures(self.record(11.4e-3, code=12))
        self.assertAlmostEqual(figures["iq_err_pct"], 5.0, delta=0.01)
        self.assertEqual(figures["code"], 12)
        self.assertNotIn("iq_precal_err_pct", figures)
        with self.assertRaises(m.MeasureError):
            post.cal_figures(self.record(12e-3, done=False))

    def test_cal_fails_without_done_or_release(self):
        with self.assertRaises(m.MeasureError):
            post.cal_figures(self.record(12e-3, done=False), self.record(12e-3))
        with self.assertRaises(m.MeasureError):
            post.cal_figures(self.record(12e-3), self.record(12e-3, rel=False))

    def test_startup_takes_the_slowest_and_the_worst(self):
        fast = self.record(12e-3, settle_tau=0.2e-6, release=4e-6, stop=14e-6)
        slow = self.record(11.4e-3, settle_tau=1e-6, release=6e-6, stop=14e-6)
        for order in ((fast, slow), (slow, fast)):
            figures = post.startup_figures(order)
            # both supplies at 90% at 0.9 us; slow: release at 6 us, 1 us x ln(50) to 2%
            self.assertAlmostEqual(figures["settle_us"], 6 - 0.9 + math.log(50), delta=0.03)
            self.assertAlmostEqual(figures["iq_final_err_pct"], 5.0, delta=0.05)
        with self.assertRaises(m.MeasureError):
            post.startup_figures([])

    def test_startup_iq_only_records_skip_the_settling(self):
        fast = self.record(12e-3, settle_tau=0.2e-6, release=4e-6, stop=14e-6)
        slow = self.record(12.6e-3, settle_tau=0.5e-6, release=6e-6, stop=14e-6)
        figures = post.startup_figures([fast], [slow])
        # settle_us from fast alone (4 - 0.9 + 0.2 ln 50, not slow's 6 - 0.9 + 0.5 ln 50); slow's Iq counts
        self.assertAlmostEqual(figures["settle_us"], 4 - 0.9 + 0.2 * math.log(50), delta=0.03)
        self.assertAlmostEqual(figures["iq_final_err_pct"], 5.0, delta=0.05)
        with self.assertRaises(m.MeasureError):
            post.startup_figures([], [slow])

    def test_ramp_code_distance_both_signs(self):
        steady = self.record(12e-3, code=25)
        for codes, worst in (((27, 24), 2), ((24, 27), 2), ((22, 26), 3), ((25, 25), 0)):
            ramps = {"ramp_100u": self.record(12e-3, code=codes[0]), "ramp_1m": self.record(12e-3, code=codes[1])}
            figures = post.ramp_figures(steady, ramps)
            self.assertEqual(figures["ramp_code_lsb"], worst)
            self.assertEqual(figures["code_ramp_100u"], codes[0])
            self.assertEqual(figures["code_3v0"], 25)
        with self.assertRaises(m.MeasureError):       # a ramp whose search never ended
            post.ramp_figures(steady, {"ramp_1m": self.record(12e-3, code=25, done=False)})
        with self.assertRaises(m.MeasureError):
            post.ramp_figures(steady, {})

    @staticmethod
    def search(tclk, delays, final=(0, 1, 0, 0, 1, 1), stop=None):
        """A calibration record: done at 9 tclk, the six trial edges 7..2 periods
        before it; after trial edge k cmp moves to final[k] delays[k] later
        (a delay of None: cmp already there)."""
        done_at = 9 * tclk + 1.5e-9
        stop = stop or done_at + 2 * tclk
        t = uneven_time(stop, 2e-9)
        vcore = np.full_like(t, 1.8)
        cmp = np.zeros_like(t)
        level = 0
        for k in range(6):
            edge = done_at - (7 - k) * tclk
            if delays[k] is not None:
                cmp = np.where(t >= edge + delays[k], final[k], cmp)
            level = final[k]
        cmp = np.where(t >= done_at, level, cmp) * 1.8
        table = {"time": t, "v(vcore)": vcore, "v(cmp)": cmp, "v(done)": 1.8 * (t >= done_at),
                 "v(vdd)": 3.3 + 0 * t}
        for k in range(6):
            table[f"v(code{k})"] = vcore * ((25 >> k) & 1)
        return table

    def test_cmp_settle_known_delays(self):
        tclk = 500e-9
        table = self.search(tclk, [60e-9, 90e-9, None, 30e-9, 150e-9, None])
        settle = post.cmp_settle(table, tclk)
        for got, want in zip(settle, [0, 90, 0, 30, 150, 0]):      # cmp moves only where its level changes
            self.assertAlmostEqual(got, want, delta=3)
        # a late crossing near the end of the window is still inside it, an early one is first
        table = self.search(tclk, [None, 450e-9, None, None, 20e-9, None])
        self.assertAlmostEqual(max(post.cmp_settle(table, tclk)), 450, delta=3)
        with self.assertRaises(m.MeasureError):        # done never rose
            table["v(done)"] = 0 * table["v(done)"]
            post.cmp_settle(table, tclk)

    def test_halfrate_code_and_settle(self):
        tclk = 500e-9
        half = self.search(tclk, [None, 100e-9, None, None, 40e-9, None])
        for run_code, lsb in ((25, 0), (27, 2), (23, 2)):
            figures = post.halfrate_figures(self.record(12e-3, code=run_code, stop=12e-6), half, tclk)
            self.assertEqual(figures["halfrate_code_lsb"], lsb)
            self.assertAlmostEqual(figures["cmp_settle_ns"], 100, delta=3)
            self.assertAlmostEqual(figures["half_period_ns"], 125, delta=1e-6)
        with self.assertRaises(m.MeasureError):
            post.halfrate_figures(self.record(12e-3, code=25, done=False), half, tclk)
        # a half-rate record that ends where done rises (the bench's run) reads the same
        ended = self.search(tclk, [None, 100e-9, None, None, 40e-9, None], stop=9 * tclk + 6e-9)
        figures = post.halfrate_figures(self.record(12e-3, code=25, stop=12e-6), ended, tclk)
        self.assertEqual(figures["halfrate_code_lsb"], 0)
        self.assertAlmostEqual(figures["cmp_settle_ns"], 100, delta=3)
        with self.assertRaises(m.MeasureError):        # cmp never moved: nothing measured
            still = self.search(tclk, [None] * 6)
            post.halfrate_figures(self.record(12e-3, code=25, stop=12e-6), still, tclk)

    @staticmethod
    def nodes(table, gate, drain, repgate, repdrain, main_unit=1, replica_unit="rs"):
        """Gates and drains peaking at 6 us: every main unit's drain at half of
        drain but main_unit's, every replica unit's at half of repdrain but
        replica_unit's."""
        t = table["time"]
        bump = np.exp(-((t - 6e-6) / 0.2e-6) ** 2)      # a peak at 6 us
        table |= {"v(xtop.g)": gate * bump, "v(xtop.vg)": repgate * bump}
        for k in range(1, 25):
            table[f"v(xtop.xcore.s{k})"] = (drain if k == main_unit else 0.5 * drain) * bump
        for name in post.REPLICA_UNITS:
            table[f"v(xtop.xcore.{name})"] = (repdrain if name == replica_unit else 0.5 * repdrain) * bump
        return table

    def test_startup_sample_and_corner_forms(self):
        """powerup.figures_of: a sample's slow ramp alone gives the peaks and
        no ramp code; a corner's three slow-ramp records give the codes; one
        of the three missing fails."""
        def run(iq=12e-3, code=23):
            return self.nodes(self.record(iq, code=code, release=5e-6), 0.7, 1.8, 0.6, 1.2)
        alone = powerup.figures_of("startup", {"slow": run()})
        self.assertAlmostEqual(alone["drain01_peak_v"], 1.8, delta=0.005)
        self.assertNotIn("ramp_code_lsb", alone)
        corner = {name: run() for name in ("fast", "slow", "late_core", "late_vdd")}
        corner |= {"steady_3v0": run(code=23), "ramp_100u": run(code=24), "ramp_1m": run(code=21)}
        self.assertEqual(powerup.figures_of("startup", corner)["ramp_code_lsb"], 2)
        del corner["ramp_1m"]
        with self.assertRaises(m.MeasureError):
            powerup.figures_of("startup", corner)

    def test_peaks_on_any_unit(self):
        table = self.nodes(self.record(12e-3, release=5e-6), 0.7, 1.9, 0.3, 1.5, main_unit=17, replica_unit="rs6")
        found = post.powerup_peaks([table])
        self.assertAlmostEqual(found["drain01_peak_v"], 1.9, delta=0.005)
        self.assertAlmostEqual(found["repdrain01_peak_v"], 1.5, delta=0.005)
        self.assertAlmostEqual(found["gd01_peak_v"], 1.5 - 0.3, delta=0.005)     # rs6 against vg
        del table["v(xtop.xcore.s24)"]
        with self.assertRaises(m.MeasureError):
            post.powerup_peaks([table])

    def test_peaks_take_the_highest_over_runs(self):
        low = self.nodes(self.record(12e-3, release=5e-6), 0.7, 1.2, 0.8, 1.0)
        high = self.nodes(self.record(12e-3, release=5e-6), 1.1, 1.9, 0.6, 1.5)
        for order in ((low, high), (high, low)):
            found = post.powerup_peaks(order)
            self.assertAlmostEqual(found["gate_peak_v"], 1.1, delta=0.005)
            self.assertAlmostEqual(found["drain01_peak_v"], 1.9, delta=0.005)
            self.assertAlmostEqual(found["repgate_peak_v"], 0.8, delta=0.005)
            self.assertAlmostEqual(found["repdrain01_peak_v"], 1.5, delta=0.005)
            # drain above gate: 1.9 - 1.1 on the main device, 1.0 - 0.8 ... 1.5 - 0.6 on the replica
            self.assertAlmostEqual(found["gd01_peak_v"], 0.9, delta=0.005)

    def test_held_current_before_release(self):
        table = self.nodes(self.record(12e-3, release=5e-6), 0.7, 1.2, 0.8, 1.0)
        t = table["time"]
        table["i(vsddpa)"] = table["i(vsddpa)"] - np.where(t < 5e-6, 3e-6, 0.0)   # 3 uA leaks while held
        self.assertAlmostEqual(post.powerup_peaks([table])["iq_held_ua"], 3.0, delta=0.01)
        with self.assertRaises(m.MeasureError):
            post.powerup_peaks([])
        del table["v(xtop.vg)"]
        with self.assertRaises(m.MeasureError):
            post.powerup_peaks([table])


class Hold(unittest.TestCase):
    """RF while held (post.unit_peaks, post.hold): records with a known peak on
    one unit, held, released at 70 ns and held again at 190 ns."""

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    @staticmethod
    def table(freq=868e6, held_out=1e-3, sent_out=1.0, unit=7, drain=1.8, replica=1.5, gate=-0.15,
              vg=0.65, when=30e-9):
        """Every drain at 1.2 V but unit (s<unit>) at drain and rs3 at replica at
        time when; g swinging +-|gate| at freq (its trough at -|gate|) and vg
        steady; rfout held_out (peak, V) while held and sent_out while released."""
        t = bench_time(250e-9)
        w = 2 * math.pi * freq
        rel = 1.8 * ((t > 70e-9) & (t < 190e-9))
        amp = np.where(rel > 0.9, sent_out, held_out)
        bump = np.exp(-((t - when) / 2e-9) ** 2)
        table = {"time": t, "v(rel)": rel, "v(rfout)": amp * np.sin(w * t),
                 "v(xtop.g)": abs(gate) * np.sin(w * t), "v(xtop.vg)": vg + 0 * t}
        for name in post.MAIN_DRAINS + post.REPLICA_DRAINS:
            table[name] = 1.2 + 0 * t
        table[f"v(xtop.xcore.s{unit})"] = 1.2 + (drain - 1.2) * bump
        table["v(xtop.xcore.rs3)"] = 1.2 + (replica - 1.2) * bump
        return table

    def write(self, name, table):
        names = list(table)
        np.savetxt(os.path.join(self.folder, name), np.column_stack([table[n] for n in names]),
                   fmt="%.10e", header=" ".join(names), comments=" ")

    def test_unit_peaks_known(self):
        # s7 at 1.8 V when g is near its trough: drain-gate up to 1.8 + |g|
        # at the bump (g = 0.15 sin, the bump 2 ns wide spans its trough)
        found = post.unit_peaks(self.table(drain=1.8, gate=0.15))
        self.assertAlmostEqual(found["ds"], 1.8, delta=0.002)
        self.assertGreater(found["dg"], 1.8 + 0.1)
        self.assertLess(found["dg"], 1.8 + 0.15 + 0.002)
        self.assertAlmostEqual(found["gs"], 0.65, delta=0.002)          # vg above |g|
        found = post.unit_peaks(self.table(drain=1.0, replica=1.95, vg=0.3))
        self.assertAlmostEqual(found["ds"], 1.95, delta=0.002)         # the replica's rs3
        self.assertAlmostEqual(found["dg"], 1.95 - 0.3, delta=0.002)
        found = post.unit_peaks(self.table(gate=0.9, vg=0.3))
        self.assertAlmostEqual(found["gs"], 0.9, delta=0.005)          # either sign of g

    def test_unit_peaks_every_unit(self):
        for unit in (1, 24):
            self.assertAlmostEqual(post.unit_peaks(self.table(unit=unit, drain=1.9))["ds"], 1.9, delta=0.002)

    def test_unit_peaks_mask_and_missing(self):
        table = self.table(drain=1.9, when=30e-9)
        t = table["time"]
        self.assertAlmostEqual(post.unit_peaks(table, t > 100e-9)["ds"], 1.2, delta=0.002)
        with self.assertRaises(m.MeasureError):
            post.unit_peaks(table, t < 0)
        del table["v(xtop.xcore.s13)"]
        with self.assertRaises(m.MeasureError):
            post.unit_peaks(table)

    def test_hold_worst_over_records_and_powers(self):
        # 868 MHz +6 dBm: 10 mV held (-30 dBm), 0.7 V released (+6.9 dBm); the
        # +2 dBm record is louder held but is not the top drive
        low = self.table(freq=434e6, drain=1.7, held_out=0.05, sent_out=0.5)
        high = self.table(freq=868e6, drain=1.9, held_out=0.01, sent_out=0.7)
        for names in (("hold_434_2.dat", "hold_868_6.dat"), ("hold_868_2.dat", "hold_434_6.dat")):
            for name in os.listdir(self.folder):
                os.remove(os.path.join(self.folder, name))
            self.write(names[0], low if names[0].startswith("hold_434") else high)
            self.write(names[1], high if names[1].startswith("hold_868") else low)
            found = post.hold(self.folder)
            self.assertAlmostEqual(found["ds01_peak_v"], 1.9, delta=0.002)
            self.assertEqual(found["drive_dbm"], 6.0)
            top = high if names[1].startswith("hold_868") else low
            held = 0.01 if top is high else 0.05
            sent = 0.7 if top is high else 0.5
            self.assertAlmostEqual(found["pout_held_dbm"], m.dbm(held), delta=0.05)
            self.assertAlmostEqual(found["pout_sent_dbm"], m.dbm(sent), delta=0.05)
            self.assertAlmostEqual(found["sent_ds01_peak_v"], 1.2, delta=0.002)   # both peaks at 30 ns, held

    def test_hold_peaks_while_transmitting(self):
        self.write("hold_868_2.dat", self.table(drain=1.9, when=30e-9, gate=0.05))   # held
        # released: main drains at 1.2 V under g = 0.05 sin (1.25 V over it), the
        # replica's rs3 at 1.6 V over vg 0.3 V
        self.write("hold_868_6.dat", self.table(drain=1.2, replica=1.6, when=160e-9, gate=0.05, vg=0.3))
        found = post.hold(self.folder)
        self.assertAlmostEqual(found["ds01_peak_v"], 1.9, delta=0.002)
        self.assertAlmostEqual(found["sent_ds01_peak_v"], 1.6, delta=0.002)
        self.assertAlmostEqual(found["sent_dg01_peak_v"], 1.6 - 0.3, delta=0.002)

    def test_hold_fails_on_missing_or_garbled(self):
        with self.assertRaises(m.MeasureError):
            post.hold(self.folder)                                      # no record
        table = self.table()
        table["v(rel)"] = 0 * table["time"]                             # never released
        self.write("hold_868_2.dat", table)
        with self.assertRaises(m.MeasureError):
            post.hold(self.folder)
        os.remove(os.path.join(self.folder, "hold_868_2.dat"))
        self.write("hold_868.dat", self.table())                        # no drive in the name
        with self.assertRaises(m.MeasureError):
            post.hold(self.folder)


if __name__ == "__main__":
    unittest.main()


class PowerUpRuns(unittest.TestCase):
    """benches/powerup.py: which power-ups a corner and a mismatch sample run."""

    def header(self, text):
        handle, path = tempfile.mkstemp(suffix=".spice")
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_corner_and_sample(self):
        corner = self.header("* run at tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1\n")
        sample = self.header("* run at tt\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=1\n")
        self.assertFalse(powerup.mismatch_sample(corner))
        self.assertTrue(powerup.mismatch_sample(sample))
        self.assertEqual(sorted(powerup.runs("cal", False)), ["half", "pre", "run"])
        self.assertEqual(sorted(powerup.runs("cal", True)), ["half", "run"])
        self.assertEqual(len(powerup.runs("startup", False)), len(powerup.RUNS["startup"]))
        self.assertEqual(sorted(powerup.runs("startup", True)), ["slow"])   # the highest peaks alone

    def test_clock_and_supply_forms(self):
        fixture = open(os.path.join(HERE, "..", "benches", "powerup.inc")).read()
        self.assertEqual(powerup.clocked(fixture, "pulse"), fixture)
        events = powerup.clocked(fixture, "events")
        self.assertNotIn("\nvck ", events)
        self.assertNotIn("\nbclk ", events)
        self.assertIn("xclock dclk vcore pa_clock_events", events)
        self.assertIn("pa_cal_cosim_dclk\n", events)
        wave = "pwl(0 0 1u 2.6 10u 3.0)"
        ramp = powerup.supplied(fixture, wave)
        self.assertEqual(ramp.count(wave), 2)
        self.assertEqual(powerup.supplied(fixture, None), fixture)
        for broken in (fixture.replace("\nvck ", "\nvclock "), fixture.replace(" pa_cal_cosim\n", " other\n")):
            with self.assertRaises(RuntimeError):
                powerup.clocked(broken, "events")
        with self.assertRaises(RuntimeError):
            powerup.clocked(fixture, "sine")
        half = powerup.clocked(fixture, "pulse_2mhz")
        self.assertEqual(half.count("pulse(0 1 0 1n 1n 249n 500n)"), 1)
        self.assertEqual(powerup.TCLK_HALF, 500e-9)          # the period of that pulse
        self.assertEqual(half.replace("249n 500n", "124n 250n"), fixture)
        with self.assertRaises(RuntimeError):
            powerup.clocked(fixture.replace("124n 250n", "124n 251n"), "pulse_2mhz")
        with self.assertRaises(RuntimeError):
            powerup.supplied(fixture.replace("{vtop})\nvsddpa", "{vdd})\nvsddpa"), wave)

    def test_deck_forms(self):
        """Every run's form makes a deck; "until" puts ngspice's stop before the
        transient, "method" an .options line after the fixture's gear; a
        method other than gear or trap fails."""
        header = self.header(".param MC_MM_SWITCH=0\n")
        saved = {key: os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"] = header, header
        for key, value in saved.items():
            self.addCleanup(lambda key=key, value=value: os.environ.pop(key) if value is None
                            else os.environ.__setitem__(key, value))
        for bench in powerup.RUNS:
            for params, stop, form in powerup.RUNS[bench].values():
                self.assertIn(f"tran 1n {stop} 0 {form.get('step', powerup.STEP)}\n", powerup.deck(params, stop, **form))
        lines = powerup.deck({}, "2u", "50n", "events", None, "v(done) > 1.2", "trap").splitlines()
        self.assertLess(lines.index("stop when v(done) > 1.2"), lines.index("tran 1n 2u 0 50n"))
        self.assertLess(lines.index(".options method=gear"), lines.index(".options method=trap"))
        self.assertIn("xclock dclk vcore pa_clock_events", lines)
        plain = powerup.deck({}, "2u").splitlines()
        self.assertFalse([line for line in plain if line.startswith(("stop", ".options method=trap"))])
        with self.assertRaises(RuntimeError):
            powerup.deck({}, "2u", method="euler")
        # the half-rate run: the pulse at 2 MHz, ended where done rises
        half = powerup.RUNS["cal"]["half"][2]
        self.assertEqual((half["clock"], half["until"]), ("pulse_2mhz", "v(done) > 1.2"))
        lines = powerup.deck(*powerup.RUNS["cal"]["half"][:2], **half).splitlines()
        self.assertIn("vck  ck1 0 pulse(0 1 0 1n 1n 249n 500n)", lines)
        self.assertNotIn("vck  ck1 0 pulse(0 1 0 1n 1n 124n 250n)", lines)
        self.assertNotIn("xclock dclk vcore pa_clock_events", lines)

    def test_event_clock_breakpoints(self):
        """The event clock's breakpoints (vbrk's corners, read from the
        fixture) fall 2 ns before each rising and falling edge (the phase of
        pa_clock_osc, read from the fixture), at both clock rates."""
        fixture = open(os.path.join(HERE, "..", "benches", "powerup.inc")).read()
        wave = re.search(r"^vbrk brk 0 pwl\(0 0 \{(.+?)\} 1 \{(.+?)\} 0\) td=\{(.+?)\} r=0$", fixture, re.M)
        phase = re.search(r"init_phase=\{(.+?)\}", fixture)
        self.assertIsNotNone(wave)
        self.assertIsNotNone(phase)

        def value(text, tclk):
            return eval(re.sub(r"(\d)n\b", r"\1e-9", text), {"tclk": tclk})

        for tclk in (250e-9, 500e-9):
            half, period, delay = (value(wave.group(k), tclk) for k in (1, 2, 3))
            self.assertAlmostEqual(period, tclk)
            first = (180 - value(phase.group(1), tclk)) / 360 * tclk    # the first rising edge
            edges = [first + k * tclk / 2 for k in range(2, 8)]         # rising and falling
            corners = [delay + k * half for k in range(6)]
            for corner, edge in zip(corners, edges):
                self.assertAlmostEqual((edge - corner) * 1e9, 2.0, places=6)

    def test_header_without_a_single_switch_fails(self):
        for text in ("* run at tt\n.option seed=1\n", ".param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=0\n",
                     ".param MC_MM_SWITCH=yes\n"):
            with self.assertRaises(m.MeasureError):
                powerup.mismatch_sample(self.header(text))



class LoadMismatch(unittest.TestCase):
    """The vswr bench's measurement: rfmeas's load-mismatch functions and post.vswr."""

    W = 2 * math.pi * 868e6

    def test_spans_high(self):
        t = np.linspace(0, 1e-6, 10001)
        control = ((t >= 0.2e-6) & (t <= 0.4e-6)) | (t >= 0.7e-6)
        spans = m.spans_high(t, control.astype(float))
        self.assertEqual(len(spans), 2)
        self.assertAlmostEqual(spans[0][0], 0.2e-6, delta=1e-10)
        self.assertAlmostEqual(spans[0][1], 0.4e-6, delta=1e-10)
        self.assertAlmostEqual(spans[1][1], 1e-6, delta=1e-15)
        with self.assertRaises(m.MeasureError):
            m.spans_high(t, 0.99 * control)            # never fully on
        with self.assertRaises(m.MeasureError):
            m.spans_high(t, control[:-1].astype(float))

    def test_peak_of_either_sign(self):
        t = uneven_time(40e-9, 10e-12)
        v = 0.4 + 1.3 * np.sin(self.W * t)
        self.assertAlmostEqual(m.peak_abs(t, v, 10e-9, 30e-9), 1.7, delta=2e-3)
        self.assertAlmostEqual(m.peak_abs(t, -2 * v, 10e-9, 30e-9), 3.4, delta=4e-3)
        with self.assertRaises(m.MeasureError):
            m.peak_abs(t, v, 30e-9, 50e-9)

    def test_worst_pair_in_both_orders(self):
        t = uneven_time(40e-9, 10e-12)
        a = 1.2 * np.sin(self.W * t)
        b = 1.5 * np.sin(self.W * t + 1.0)
        zero = 0 * t
        for pairs in ([("a", a, zero), ("b", b, zero)], [("b", b, zero), ("a", a, zero)]):
            volts, name = m.worst_pair(t, pairs, 5e-9, 35e-9)
            self.assertEqual(name, "b")
            self.assertAlmostEqual(volts, 1.5, delta=3e-3)
        # a difference, not a sum: |a - b| of two in-phase swings
        volts, _ = m.worst_pair(t, [("d", 1.5 * np.sin(self.W * t), 1.2 * np.sin(self.W * t))], 5e-9, 35e-9)
        self.assertAlmostEqual(volts, 0.3, delta=1e-3)
        with self.assertRaises(m.MeasureError):
            m.worst_pair(t, [], 5e-9, 35e-9)

    def test_delivered_power_and_reflection(self):
        t = uneven_time(60e-9, 10e-12)
        v = np.cos(self.W * t)
        # 1 V peak and 20 mA in phase: 10 mW, 50 ohm, no reflection
        self.assertAlmostEqual(m.delivered_mw(t, v, 0.02 * v, 868e6, t[-1], 23.04e-9), 10.0, delta=0.02)
        self.assertAlmostEqual(abs(m.reflection(t, v, 0.02 * v, 868e6, t[-1], 23.04e-9)), 0.0, delta=1e-3)
        # 150 ohm: Gamma +0.5; 16.7 ohm: -0.5; 50 (1 + 0.5j) / (1 - 0.5j): 0.5 at +90 degrees
        for z, want in ((150.0, 0.5), (50.0 / 3, -0.5), (50 * (1 + 0.5j) / (1 - 0.5j), 0.5j)):
            current = np.real(np.exp(1j * self.W * t) / z)
            gamma = m.reflection(t, v, current, 868e6, t[-1], 23.04e-9)
            self.assertAlmostEqual(gamma.real, want.real if isinstance(want, complex) else want, delta=2e-3)
            self.assertAlmostEqual(gamma.imag, want.imag if isinstance(want, complex) else 0.0, delta=2e-3)
        # a port that gives power back, or takes only reactive current, fails
        with self.assertRaises(m.MeasureError):
            m.delivered_mw(t, v, -0.02 * v, 868e6, t[-1], 23.04e-9)
        with self.assertRaises(m.MeasureError):
            m.delivered_mw(t, v, 0.02 * np.sin(self.W * t), 868e6, t[-1], 23.04e-9)

    def test_spur_beside_the_harmonics(self):
        t = uneven_time(60e-9, 8e-12)
        f = 868e6
        tone = np.cos(self.W * t) + 0.3 * np.cos(2 * self.W * t) + 0.1 * np.cos(3 * self.W * t) + 0.5
        dbc, where = m.spur_dbc(t, tone, f, t[-1], 40)
        self.assertLess(dbc, -60)                       # harmonics and DC are not spurs
        spur = tone + 0.01 * np.cos(1.5 * self.W * t)   # -40 dBc at 1302 MHz, on a bin
        dbc, where = m.spur_dbc(t, spur, f, t[-1], 40)
        self.assertAlmostEqual(dbc, -40.0, delta=0.3)
        self.assertAlmostEqual(where, 1.5 * f, delta=1e3)
        low = tone + 0.05 * np.cos(0.25 * self.W * t)   # a subharmonic: -26 dBc at 217 MHz
        self.assertAlmostEqual(m.spur_dbc(t, low, f, t[-1], 40)[0], -26.02, delta=0.3)
        with self.assertRaises(m.MeasureError):
            m.spur_dbc(t, tone, f, t[-1], 1)
        with self.assertRaises(m.MeasureError):
            m.spur_dbc(t, tone, f, t[-1], 100)             # longer than the record

    # ---- post.vswr on synthetic records ----
    T50, TPH = 80e-9, 60e-9

    def vswr_record(self, folder, label, freq, hot=None, drive_db=0.0, gamma=0.5, skip=()):
        """A record as benches/vswr.sp writes it: 50 ohm until T50, then each
        phase for TPH; rfout 1 V peak (10 dBm into 50 ohm, moved by drive_db)
        and the current of the load; every unit's drain at 1.2 + 0.5 sin,
        gates at 0.6 - 0.2 sin, the cascode drains at 3.3 - 1.5 sin, vcas at
        2.2; hot = (phase index, unit, amplitude) raises one unit's swing."""
        t = np.arange(0, self.T50 + 8 * self.TPH, 20e-12)
        w = 2 * math.pi * freq
        cols = {"time": t}
        volt = 10 ** (drive_db / 20)
        v = volt * np.cos(w * t)
        current = volt * np.cos(w * t) / 50
        stretch = np.minimum(np.floor(np.maximum(t - self.T50, -1) / self.TPH), 7)   # -1 at 50 ohm
        for k in range(8):
            on = stretch == k
            g = gamma * np.exp(1j * math.radians(45 * k))
            current[on] = np.real(volt * (1 - g) / (1 + g) / 50 * np.exp(1j * w * t[on]))
            cols[f"v(k{k})"] = on.astype(float)
        cols["v(k50)"] = (stretch < 0).astype(float)
        cols["v(rfout)"], cols["i(vline)"] = v, current
        sine = np.sin(w * t)
        for name in post.MAIN_UNITS + post.REPLICA_UNITS:
            swing = 0.5 + 0 * t
            if hot and name == hot[1]:
                swing[stretch == hot[0]] = hot[2]
            cols[f"v(xtop.xcore.{name})"] = 1.2 + swing * sine
        for node, value in (("g", 0.6 - 0.2 * sine), ("vg", 0.6 - 0.2 * sine), ("drain", 3.3 - 1.5 * sine),
                            ("rep_d", 3.3 - 1.5 * sine), ("vcas", 2.2 + 0 * t)):
            cols[f"v(xtop.{node})"] = value
        cols["i(vsddpa)"] = -(0.02 + 0.001 * np.maximum(stretch, 0))      # 20 mA, then 20..27 mA
        cols["i(vsdd)"] = -0.005 + 0 * t
        for name in skip:
            del cols[name]
        names = list(cols)
        np.savetxt(os.path.join(folder, f"vswr_{label}.dat"), np.column_stack([cols[n] for n in names]),
                   fmt="%.10e", header=" ".join(names), comments=" ")

    def vswr_folder(self, **kw434):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        self.vswr_record(folder, "868", 868e6)
        self.vswr_record(folder, "434", 434e6, **kw434)
        return folder

    def test_vswr_end_to_end(self):
        for hot, where in (((3, "s17", 0.7), (135, 17)), ((6, "rs3", 0.65), (270, 27))):
            figures = post.vswr(self.vswr_folder(hot=hot))
            self.assertAlmostEqual(figures["nfet01_ds_v"], 1.2 + hot[2], delta=3e-3)
            self.assertEqual(figures["nfet01_ds_phase_deg"], where[0])
            self.assertEqual(figures["nfet01_ds_mhz"], 434)
            self.assertEqual(figures["nfet01_ds_unit"], where[1])
            # drain-gate: 0.6 + (swing + 0.2) sin; gate-source 0.8; cascode drain-source
            # 2.1 - (1.5 + swing) sin, drain-gate 1.1 - 1.5 sin, gate-source 1.0 - swing sin
            self.assertAlmostEqual(figures["nfet01_dg_v"], 0.8 + hot[2], delta=3e-3)
            self.assertAlmostEqual(figures["nfet01_gs_v"], 0.8, delta=3e-3)
            self.assertAlmostEqual(figures["hv_ds_v"], 3.6 + hot[2], delta=5e-3)
            self.assertAlmostEqual(figures["hv_dg_v"], 2.6, delta=3e-3)
            self.assertAlmostEqual(figures["hv_gs_v"], 1.0 + hot[2], delta=3e-3)
        self.assertAlmostEqual(figures["pout50_868_dbm"], 10.0, delta=0.01)
        # into 3:1 at 0 degrees (150 ohm, 1 V): 3.33 mW; at 180 degrees (16.7 ohm): 30 mW
        self.assertAlmostEqual(figures["pout_434_min_dbm"], 10 * math.log10(1e3 / 300), delta=0.02)
        self.assertAlmostEqual(figures["pout_434_max_dbm"], 10 * math.log10(30.0), delta=0.02)
        self.assertAlmostEqual(figures["istage_868_min_ma"], 20.0, delta=0.01)
        self.assertAlmostEqual(figures["istage_868_max_ma"], 27.0, delta=0.01)
        self.assertAlmostEqual(figures["idd_868_max_ma"], 32.0, delta=0.01)
        self.assertLess(figures["spur_868_dbc"], -60)
        self.assertLess(figures["gamma_err"], 2e-3)
        self.assertLess(figures["peak_step_pct"], 0.05)

    def test_vswr_refuses_what_it_cannot_stand_on(self):
        for bad in ({"drive_db": 0.3},                       # the 50 ohm stretch misses +10 dBm
                    {"gamma": 0.45},                         # not a 3:1 load
                    {"skip": ("v(xtop.xcore.s9)",)},         # a unit missing
                    {"skip": ("v(k5)",)}):                   # a phase missing
            with self.assertRaises(m.MeasureError, msg=str(bad)):
                post.vswr(self.vswr_folder(**bad))
        folder = self.vswr_folder()
        os.remove(os.path.join(folder, "vswr_434.dat"))
        done = subprocess.run([sys.executable, os.path.join(MEAS, "post.py"), "vswr", folder],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn(" = ", done.stdout)

    def test_vswr_refuses_an_unsettled_peak(self):
        # one unit's swing still growing over the last stretch at 434 MHz: 10 mV a
        # window, 0.5% of the nfet_01v8's 1.98 V (0.25% allowed)
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        self.vswr_record(folder, "868", 868e6)
        self.vswr_record(folder, "434", 434e6)
        path = os.path.join(folder, "vswr_434.dat")
        table = m.read_table(path)
        t = table["time"]
        ramp = np.clip((t - (self.T50 + 7 * self.TPH)) / 23.04e-9, 0, None) * 0.01
        table["v(xtop.xcore.s4)"] = 1.2 + (0.5 + ramp) * np.sin(2 * math.pi * 434e6 * t)
        names = list(table)
        np.savetxt(path, np.column_stack([table[n] for n in names]), fmt="%.10e", header=" ".join(names), comments=" ")
        with self.assertRaises(m.MeasureError) as caught:
            post.vswr(folder)
        self.assertIn("not settled", str(caught.exception))


class PrintFigures(unittest.TestCase):
    """post.print_figures, which every bench script ends with."""

    def test_prints_all_or_none(self):
        import contextlib
        import io
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            self.assertEqual(post.print_figures({"a_db": 1.5, "b_pct": 2.0}, "t"), 0)
        self.assertEqual(out.getvalue(), "a_db = 1.5\nb_pct = 2\n")
        # a non-finite figure after a good one: nothing that looks like a figure
        for bad in ({"a_db": 1.5, "b_pct": float("nan")}, {"b_pct": float("inf"), "a_db": 1.5}):
            out, err = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                self.assertEqual(post.print_figures(bad, "t"), 1)
            self.assertNotIn(" = ", out.getvalue())
            self.assertIn("b_pct is not finite", err.getvalue())
