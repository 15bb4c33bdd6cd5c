"""Tests of the model bench's measurement code (benches/meas/modelmeas.py):
curves with known answers (a Rapp AM-AM with its P1dB in closed form), tight
enough to catch a factor of 2 or a swapped sign; the least over frequencies in
both orders; the model chain's PAE from known powers; missing, garbled,
short and unsettled records, which must fail."""

import math
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "meas"))
import modelmeas as mm  # noqa: E402
import post  # noqa: E402
import rfmeas as m  # noqa: E402

CASES = os.path.join(HERE, "cases", "model")


def rapp_pout(avail_dbm, gain_db=12.0, limit_v=1.8, p=2.0):
    """Output power (dBm, 50 ohm) of a Rapp amplifier: a linear gain, then an
    output amplitude limited to limit_v with smoothness p."""
    vin = math.sqrt(2 * 50 * 1e-3 * 10 ** (avail_dbm / 10))
    lin = vin * 10 ** (gain_db / 20)
    vout = lin / (1 + (lin / limit_v) ** (2 * p)) ** (1 / (2 * p))
    return m.dbm(vout)


def rapp_p1db(gain_db=12.0, limit_v=1.8, p=2.0):
    """The same amplifier's P1dB in closed form: (1 + r^2p)^(1/2p) = 10^(1/20)
    at r = lin / limit_v, and the output there is lin / 10^(1/20)."""
    r = (10 ** (p / 10) - 1) ** (1 / (2 * p))
    return m.dbm(r * limit_v / 10 ** (1 / 20))


def expanding_pout(avail_dbm):
    """A class AB-like curve: the gain rises by up to 0.6 dB, then compresses."""
    base = rapp_pout(avail_dbm, gain_db=12.0, limit_v=2.0, p=1.5)
    return base + 0.6 * (1 - math.exp(-max(avail_dbm + 10, 0) / 6)) * math.exp(-max(avail_dbm - 2, 0) / 3)


def points(curve, drives):
    return [{"avail_dbm": a, "pout_dbm": curve(a)} for a in drives]


class P1dB(unittest.TestCase):
    def test_rapp_known_p1db_fine_sweep(self):
        drives = np.arange(-10, 12.01, 0.25)
        value, pair = mm.p1db(points(rapp_pout, drives), 12.0)
        self.assertAlmostEqual(value, rapp_p1db(), delta=0.02)
        self.assertEqual(len(pair), 2)

    def test_rapp_known_p1db_bench_sweep_and_refinement(self):
        # the bench's plan: 2-3 dB steps about the +10 dBm drive, then 0.25 dB either side of the crossing
        first = points(rapp_pout, [-2 + k for k in (-4, 0, 3, 5, 7, 9, 11, 14)])
        drive, _ = mm.crossing_drive(first, 12.0)
        refined = first + points(rapp_pout, [drive - 0.25, drive + 0.25])
        value, pair = mm.p1db(refined, 12.0)
        self.assertAlmostEqual(value, rapp_p1db(), delta=0.03)
        self.assertAlmostEqual(pair[0]["avail_dbm"], drive - 0.25, delta=1e-9)

    def test_other_limit_moves_p1db_by_its_ratio(self):
        # a limit twice as high: P1dB 6 dB higher (a factor of 2 in voltage)
        curve = lambda a: rapp_pout(a, limit_v=3.6)       # noqa: E731
        value, _ = mm.p1db(points(curve, np.arange(-10, 18.01, 0.25)), 12.0)
        self.assertAlmostEqual(value, rapp_p1db(limit_v=3.6), delta=0.02)
        self.assertAlmostEqual(value - rapp_p1db(), 20 * math.log10(2), delta=0.03)

    def test_expansion_before_compression(self):
        drives = np.arange(-10, 14.01, 0.25)
        pts = points(expanding_pout, drives)
        value, _ = mm.p1db(pts, 12.0)
        gains = [p["pout_dbm"] - p["avail_dbm"] for p in pts]
        self.assertGreater(max(gains), 12.15)       # the curve does expand
        # the answer: the first drive where the gain is 1 dB under, found by a fine scan
        fine = np.arange(-10, 14, 0.001)
        first = next(a for a in fine if expanding_pout(a) - a <= 11.0)
        self.assertAlmostEqual(value, expanding_pout(first), delta=0.03)

    def test_order_of_the_records_does_not_matter(self):
        pts = points(rapp_pout, np.arange(-10, 12.01, 0.5))
        forward, _ = mm.p1db(pts, 12.0)
        backward, _ = mm.p1db(list(reversed(pts)), 12.0)
        self.assertEqual(forward, backward)

    def test_sweep_short_of_compression_fails(self):
        with self.assertRaises(m.MeasureError):
            mm.p1db(points(rapp_pout, np.arange(-10, 1.01, 1)), 12.0)

    def test_sweep_starting_compressed_fails(self):
        with self.assertRaises(m.MeasureError):
            mm.p1db(points(rapp_pout, np.arange(8, 14.01, 1)), 12.0)

    def test_small_signal_gain_too_high_reads_earlier_compression(self):
        # a reference 1 dB higher puts the 1 dB point where the curve is only 0 dB compressed:
        # the figure must move down, not up (a swapped sign would move it up)
        pts = points(rapp_pout, np.arange(-10, 12.01, 0.25))
        base, _ = mm.p1db(pts, 12.0)
        shifted, _ = mm.p1db(pts, 12.5)
        self.assertLess(shifted, base - 1.0)


class Least(unittest.TestCase):
    def test_unequal_values_both_orders(self):
        self.assertEqual(mm.least({430e6: 16.2, 435e6: 15.1, 440e6: 16.0}), (15.1, 435e6))
        self.assertEqual(mm.least({440e6: 16.0, 435e6: 15.1, 430e6: 16.2}), (15.1, 435e6))
        self.assertEqual(mm.least({860e6: 14.0, 930e6: 17.0}), (14.0, 860e6))
        self.assertEqual(mm.least({930e6: 14.0, 860e6: 17.0}), (14.0, 930e6))

    def test_empty_or_not_finite_fails(self):
        with self.assertRaises(m.MeasureError):
            mm.least({})
        with self.assertRaises(m.MeasureError):
            mm.least({430e6: float("nan")})


class P1dbBands(unittest.TestCase):
    def test_known_list_split_and_sorted(self):
        bands = mm.p1db_bands("930,435,860, 430,895,440")
        self.assertEqual(bands, {"low": (430e6, 435e6, 440e6), "high": (860e6, 895e6, 930e6)})

    def test_band_edges_kept(self):
        # 440 MHz is the low band's top, 860 MHz the high band's foot: neither moves band
        bands = mm.p1db_bands("440,860")
        self.assertEqual(bands, {"low": (440e6,), "high": (860e6,)})

    def test_garbled_missing_or_outside_fails(self):
        for text in ("", "430,,930", "430.5,930", "430,9e2", "430,MHz", "429,930", "430,931",
                     "430,650", "430,440", "860,930", "430,430,930"):
            with self.assertRaises(m.MeasureError, msg=text):
                mm.p1db_bands(text)


class GainAtPower(unittest.TestCase):
    def test_known_gain_between_two_records(self):
        # gain 12 dB at 9.5 dBm out, 11.8 dB at 10.5 dBm out: 11.9 dB at 10 dBm
        pts = [{"avail_dbm": -2.5, "pout_dbm": 9.5}, {"avail_dbm": -1.3, "pout_dbm": 10.5}]
        gain, pair = mm.gain_at(pts)
        self.assertAlmostEqual(gain, 11.9, places=9)
        self.assertEqual(len(pair), 2)
        gain, _ = mm.gain_at(list(reversed(pts)))
        self.assertAlmostEqual(gain, 11.9, places=9)

    def test_records_that_do_not_bracket_fail(self):
        with self.assertRaises(m.MeasureError):
            mm.gain_at([{"avail_dbm": -2.5, "pout_dbm": 9.5}, {"avail_dbm": -2.3, "pout_dbm": 9.7}])

    def test_second_drive_brackets_on_a_known_curve(self):
        for curve in (rapp_pout, expanding_pout):
            for gain_ss in (12.0, 11.0, 13.0):       # the ac gain a little off the curve's
                first = 10.0 - gain_ss
                second = first + mm.next_drive_db(curve(first))
                pts = points(curve, [first, second])
                gain, _ = mm.gain_at(pts)
                exact = next(a for a in np.arange(-8, 4, 1e-4) if curve(a) >= 10.0)
                self.assertAlmostEqual(gain, 10.0 - exact, delta=0.01)

    def test_next_drive_signs(self):
        self.assertAlmostEqual(mm.next_drive_db(10.3), -0.55, places=12)
        self.assertAlmostEqual(mm.next_drive_db(9.6), 0.65, places=12)
        self.assertAlmostEqual(mm.next_drive_db(10.0), 0.25, places=12)


class Agreement(unittest.TestCase):
    def test_absolute_difference_both_orders(self):
        self.assertAlmostEqual(mm.agreement_db(12.33, 11.90), 0.43, places=12)
        self.assertAlmostEqual(mm.agreement_db(11.90, 12.33), 0.43, places=12)
        self.assertEqual(mm.agreement_db(11.0, 11.0), 0.0)


class Pae(unittest.TestCase):
    def test_known_powers(self):
        # at 10 dBm out: Pin 0.6 mW, the stage 60 mW (model), the rails 14 mW (transistors):
        # PAE = (10 - 0.6) / 74 = 12.70%
        model = [{"pout_dbm": 9.0, "pin_mw": 0.6 * 10 ** -0.1, "pstage_mw": 58.0},
                 {"pout_dbm": 11.0, "pin_mw": 0.6 * 10 ** 0.1, "pstage_mw": 62.0}]
        tx = [{"pout_dbm": 9.5, "prails_mw": 13.5}, {"pout_dbm": 10.5, "prails_mw": 14.5}]
        pae, pin, stage, rails = mm.model_pae_pct(model, tx)
        self.assertAlmostEqual(pin, 0.6, places=9)
        self.assertAlmostEqual(stage, 60.0, places=9)
        self.assertAlmostEqual(rails, 14.0, places=9)
        self.assertAlmostEqual(pae, 100 * 9.4 / 74, places=9)

    def test_no_input_power_fails(self):
        model = [{"pout_dbm": 9.0, "pin_mw": 0.0, "pstage_mw": 58.0},
                 {"pout_dbm": 11.0, "pin_mw": 0.7, "pstage_mw": 62.0}]
        tx = [{"pout_dbm": 9.5, "prails_mw": 13.5}, {"pout_dbm": 10.5, "prails_mw": 14.5}]
        with self.assertRaises(m.MeasureError):
            mm.model_pae_pct(model, tx)


class Drives(unittest.TestCase):
    def test_amplitude_of_available_power(self):
        self.assertAlmostEqual(mm.amplitude(10.0), 1.0, places=12)     # 1 V peak EMF/2: 10 mW
        self.assertAlmostEqual(mm.amplitude(-20.0), 0.1 / math.sqrt(10), places=12)

    def test_periods_whole_and_long_enough(self):
        for f, n in ((430e6, 10), (434e6, 10), (440e6, 10), (860e6, 20), (868e6, 20), (895e6, 21), (930e6, 21)):
            self.assertEqual(mm.periods(f), n)
            self.assertGreaterEqual(mm.periods(f) / f, m.SETTLE_MIN_SPAN)
            self.assertLess(abs(mm.periods(f) / f - mm.WINDOW), 0.5 / f)

    def test_small_signal_gain_from_the_ac_table(self):
        table = m.read_table(os.path.join(CASES, "ac.dat"))
        # v(rfout) = 0.5 x 10^(G/20) at 434 MHz (G = 11.6 dB) and 868 MHz (G = 11.8 dB), any phase
        self.assertAlmostEqual(mm.small_signal_gain_db(table, 434e6), 11.6, delta=1e-6)
        self.assertAlmostEqual(mm.small_signal_gain_db(table, 868e6), 11.8, delta=1e-6)
        with self.assertRaises(m.MeasureError):
            mm.small_signal_gain_db(table, 895e6)


def bench_time(stop, seed):
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(20e-12 * (0.9 + 0.2 * rng.random(int(1.2 * stop / 20e-12))))])
    return t[t <= stop]


class Records(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="modelmeas")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def record(self, name, freq=868e6, drive=0.25, gain_db=12.0, stage_ma=18.0, tail_db=0.0, tau=0.55e-6,
               drop=None):
        """A synthetic model-chain record: EMF 2 drive into a matched 50 ohm input,
        the output at gain_db (with an exponential tail tail_db from settled at
        the end), the stage's supply at stage_ma from 3.3 V, 75 ns long."""
        t = bench_time(75e-9, seed=len(name))
        w = 2 * math.pi * freq
        tail = 1 + (10 ** (tail_db / 20) - 1) * np.exp((t[-1] - t) / tau)
        columns = {
            "time": t, "v(src)": 2 * drive * np.sin(w * t), "v(rfin)": drive * np.sin(w * t),
            "v(rfout)": drive * 10 ** (gain_db / 20) * tail * np.sin(w * t + 1.0),
            "v(drain)": 3.16 + 1.2 * np.sin(w * t + 2.0),
            "i(vsig)": -drive / 50 * np.sin(w * t),
            "v(vddpa)": np.full_like(t, 3.3), "i(vsddpa)": np.full_like(t, -stage_ma * 1e-3)}
        if drop:
            del columns[drop]
        names = list(columns)
        path = os.path.join(self.folder, name)
        np.savetxt(path, np.column_stack([columns[n] for n in names]), fmt="%.10e", header=" ".join(names),
                   comments=" ")
        return m.read_table(path)

    def test_known_point(self):
        point = mm.chain_point(self.record("a.dat"), 868e6, {"stage": [("vsddpa", "vddpa")]}, "a")
        self.assertAlmostEqual(point["avail_dbm"], m.dbm(0.25), delta=0.01)
        self.assertAlmostEqual(point["pout_dbm"] - point["avail_dbm"], 12.0, delta=0.01)
        self.assertAlmostEqual(point["pin_mw"], 1e3 * 0.25 ** 2 / 100, delta=0.005)
        self.assertAlmostEqual(point["pstage_mw"], 3.3 * 18.0, delta=0.01)
        self.assertAlmostEqual(point["drain_min"], 3.16 - 1.2, delta=0.01)
        self.assertEqual(point["unsettled"], [])
        self.assertLess(post.settled([point]), 1e-3)

    def test_434_mhz_windows(self):
        point = mm.chain_point(self.record("b.dat", freq=434e6, gain_db=11.0), 434e6,
                               {"stage": [("vsddpa", "vddpa")]}, "b")
        self.assertAlmostEqual(point["pout_dbm"] - point["avail_dbm"], 11.0, delta=0.01)

    def test_unsettled_record_refused(self):
        # 0.1 dB from settled with a 0.55 us tail (design review W1): refused by post.settled
        point = mm.chain_point(self.record("c.dat", tail_db=0.1), 868e6, {"stage": [("vsddpa", "vddpa")]}, "c")
        self.assertTrue(point["unsettled"])
        with self.assertRaises(m.MeasureError):
            post.settled([point])

    def test_missing_column_fails(self):
        with self.assertRaises(m.MeasureError):
            mm.chain_point(self.record("d.dat", drop="i(vsig)"), 868e6, {"stage": [("vsddpa", "vddpa")]}, "d")
        with self.assertRaises(m.MeasureError):
            mm.chain_point(self.record("e.dat", drop="i(vsddpa)"), 868e6, {"stage": [("vsddpa", "vddpa")]}, "e")

    def test_missing_garbled_or_short_record_fails(self):
        with self.assertRaises(m.MeasureError):
            m.read_table(os.path.join(self.folder, "absent.dat"))
        with self.assertRaises(m.MeasureError):
            m.read_table(os.path.join(CASES, "garbled.dat"))
        with self.assertRaises(m.MeasureError):
            mm.chain_point(m.read_table(os.path.join(CASES, "short.dat")), 868e6,
                           {"stage": [("vsddpa", "vddpa")]}, "short")



class P1dbRecord(unittest.TestCase):
    """model_p1db.dat: what model.py writes is what read_p1db gives back."""

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="modelp1db")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, text):
        path = os.path.join(self.folder, "model_p1db.dat")
        with open(path, "w") as stream:
            stream.write(text)
        return path

    def test_known_rows_in_rising_frequency(self):
        path = self.write("# model bench\n" + mm.P1DB_HEADER + "\n895 17.53 13.10 0\n430 16.20 14.40 1\n")
        self.assertEqual(mm.read_p1db(path), [(430.0, 16.2, 14.4, True), (895.0, 17.53, 13.1, False)])

    def test_the_bench_writes_what_is_read(self):
        sys.path.insert(0, os.path.join(HERE, "..", "benches"))
        import model  # noqa: E402
        model.write_p1db(self.folder, [(930e6, 17.61234, 12.9, True), (430e6, 16.2, 14.45678, False)])
        self.assertEqual(mm.read_p1db(os.path.join(self.folder, "model_p1db.dat")),
                         [(430.0, 16.2, 14.4568, False), (930.0, 17.6123, 12.9, True)])

    def test_missing_garbled_or_empty_fails(self):
        cases = ["", mm.P1DB_HEADER + "\n", "freq_mhz gss_db p1db_dbm settled\n430 14.4 16.2 1\n",
                 "freq_mhz p1db_dbm gss_db\n430 16.2 14.4\n",
                 mm.P1DB_HEADER + "\n430 16.2 1\n", mm.P1DB_HEADER + "\n430 16.2 x 1\n",
                 mm.P1DB_HEADER + "\n430 16.2 14.4\n", mm.P1DB_HEADER + "\n430 16.2 14.4 yes\n",
                 mm.P1DB_HEADER + "\n430 16.2 14.4 2\n", mm.P1DB_HEADER + "\n430 16.2 14.4 1 0\n",
                 mm.P1DB_HEADER + "\n430 nan 14.4 1\n", mm.P1DB_HEADER + "\n430 16.2 14.4 1\n430 16.1 14.4 1\n"]
        for text in cases:
            with self.assertRaises(m.MeasureError, msg=text):
                mm.read_p1db(self.write(text))
        with self.assertRaises(m.MeasureError):
            mm.read_p1db(os.path.join(self.folder, "absent.dat"))


if __name__ == "__main__":
    unittest.main()
