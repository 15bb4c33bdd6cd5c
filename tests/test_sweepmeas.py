"""Tests of the compression sweeps' reading (benches/meas/sweepmeas.py) and of
the table it writes (docs/sweeps.py): a known compression curve gives back its
P1dB, tightly enough to catch a factor of 2 or a swapped sign; the least P1dB
of several frequencies in both orders; missing, garbled and unsettled records,
which must fail or be stated."""

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "meas"))
import rfmeas as m  # noqa: E402
import sweepmeas as s  # noqa: E402

SWEEPS = os.path.join(HERE, "..", "docs", "sweeps.py")


def record_time(seed):
    """195-270 ns at steps of 10 ps, each within 10%, as the deck writes them."""
    rng = np.random.default_rng(seed)
    t = 195e-9 + np.concatenate([[0.0], np.cumsum(10e-12 * (0.9 + 0.2 * rng.random(8000)))])
    return t[t <= 270e-9]


def drive_of(avail_dbm):
    """Peak of the matched input voltage for an available power in dBm."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (avail_dbm / 10))


def rapp(vin, gain_db, vsat, p=2.0):
    """Output peak of a Rapp limiter of small-signal voltage gain gain_db."""
    x = vin * 10 ** (gain_db / 20)
    return x / (1 + (x / vsat) ** (2 * p)) ** (1 / (2 * p))


def rapp_p1db(vsat, p=2.0):
    """Output power in dBm at 1 dB of compression of rapp(): u^2p = 10^(p/10) - 1."""
    u = (10 ** (p / 10) - 1) ** (1 / (2 * p))
    vout = vsat * u / (1 + u ** (2 * p)) ** (1 / (2 * p))
    return 10 * math.log10(vout ** 2 / 100 / 1e-3)


class Sweep(unittest.TestCase):
    GAIN_DB = 12.0

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write_columns(self, name, columns):
        names = list(columns)
        np.savetxt(os.path.join(self.folder, name), np.column_stack([columns[n] for n in names]),
                   fmt="%.10e", header=" ".join(names), comments=" ")

    def ac_record(self, mhz, gain_db):
        f = mhz * 1e6
        self.write_columns(f"sweep_{mhz}_ac.dat", {"frequency": np.array([f - 1e6, f, f + 1e6]),
                                                    "hmag": np.full(3, 0.5 * 10 ** (gain_db / 20))})

    def record(self, mhz, n, avail_dbm, vout, stage_ma=20.0, drain_peak=4.0, tail_db=0.0):
        """A driven record: EMF 2 x drive into a matched input, the output's peak
        vout (with a tail of tail_db from settled at the end, 0.55 us), vdd at
        4 mA and vddpa at stage_ma (3.3 V), vcore 0.1 mA (1.8 V); the drain
        swinging up to drain_peak."""
        t = record_time(seed=mhz + n)
        w = 2 * math.pi * mhz * 1e6
        vin = drive_of(avail_dbm) * np.sin(w * t)
        tail = 1 + (10 ** (tail_db / 20) - 1) * np.exp((t[-1] - t) / 0.55e-6)
        flat = 0 * t
        self.write_columns(f"sweep_{mhz}_{n}.dat", {
            "time": t, "v(src)": 2 * vin, "v(rfin)": vin, "v(rfout)": vout * tail * np.sin(w * t + 1.0),
            "v(xtop.drain)": 3.2 + (drain_peak - 3.2) * np.sin(w * t + 2.0), "v(xtop.g)": 0.73 + vin,
            "v(xtop.xcore.s1)": 1.2 + flat, "i(vsig)": -vin / 50, "v(vdd)": 3.3 + flat,
            "v(vddpa)": 3.3 + flat, "v(vcore)": 1.8 + flat, "i(vsdd)": -4e-3 + flat,
            "i(vsddpa)": -stage_ma * 1e-3 + flat, "i(vscore)": -1e-4 + flat})

    def rapp_sweep(self, mhz, vsat, levels, gain_db=None, ac_db=None, tails=None):
        gain_db = self.GAIN_DB if gain_db is None else gain_db
        self.ac_record(mhz, gain_db if ac_db is None else ac_db)
        for n, level in enumerate(levels):
            self.record(mhz, n, level, rapp(drive_of(level), gain_db, vsat),
                        tail_db=(tails or {}).get(n, 0.0))

    def test_known_p1db(self):
        # Rapp p = 2 with its 1 dB point at +14 dBm out (+3.0 dBm available);
        # 0.5 dB steps. A factor of 2 in the output voltage would be 6 dB.
        vsat = math.sqrt(0.1 * 10 ** 1.4) / 0.7794
        self.assertAlmostEqual(rapp_p1db(vsat), 14.0, delta=0.01)
        self.rapp_sweep(868, vsat, [-12, -8, -4] + list(np.arange(0, 7.01, 0.5)))
        r = s.frequency(self.folder, 868)
        self.assertAlmostEqual(r["gain_ss_db"], 12.0, delta=1e-4)
        self.assertAlmostEqual(r["p1db"], 14.0, delta=0.1)
        self.assertAlmostEqual(r["p1db_in"], 3.0, delta=0.1)
        self.assertEqual(r["end"], "compressed")
        self.assertEqual(r["failures"], [])
        low = r["points"][0]
        self.assertAlmostEqual(low["avail_dbm"], -12.0, delta=0.01)
        self.assertAlmostEqual(low["comp_db"], 0.0, delta=0.01)
        self.assertGreater(r["points"][-1]["comp_db"], 2.0)
        # PAE at -12 dBm available: Pout 0 dBm (1 mW), Pin 0.0631 mW, Pdc 3.3 x 24 + 0.18 mW
        pdc = 3.3 * 24 + 1.8 * 0.1
        self.assertAlmostEqual(low["pdc_mw"], pdc, delta=0.01)
        self.assertAlmostEqual(low["istage_ma"], 20.0, delta=0.01)
        self.assertAlmostEqual(low["pae_pct"], 100 * (1 - 10 ** -1.2) / pdc, delta=0.01)

    def test_expansion_is_negative_compression(self):
        # the records 0.5 dB above the AC gain: -0.5 dB of compression, never 1 dB
        self.rapp_sweep(434, 100.0, [-12, -8, -4, 0], gain_db=12.5, ac_db=12.0)
        r = s.frequency(self.folder, 434)
        for p in r["points"]:
            self.assertAlmostEqual(p["comp_db"], -0.5, delta=0.01)
        self.assertIsNone(r["p1db"])
        self.assertTrue(r["p1db_note"].startswith("not reached at +12.50 dBm"))
        self.assertEqual(r["end"], "short")
        self.assertEqual(len(r["failures"]), 1)

    def test_drain_limit_ends_the_sweep(self):
        self.ac_record(895, 12.0)
        for n, level in enumerate((-12, -8, -4)):
            self.record(895, n, level, drive_of(level) * 10 ** 0.6, drain_peak=6.6 if n == 2 else 4.0)
        r = s.frequency(self.folder, 895)
        self.assertEqual(r["end"], "drain limit")
        self.assertAlmostEqual(r["points"][-1]["drain_max"], 6.6, delta=0.01)
        self.assertEqual(r["failures"], [])

    def test_unsettled_record_around_p1db_is_not_read(self):
        vsat = math.sqrt(0.1 * 10 ** 1.4) / 0.7794
        levels = [-12, -8, -4] + list(np.arange(0, 7.01, 0.5))
        k = levels.index(3.0)                  # a record on either side of P1dB, 0.1 dB from settled
        self.rapp_sweep(860, vsat, levels, tails={k: 0.1})
        r = s.frequency(self.folder, 860)
        self.assertIsNone(r["p1db"])
        self.assertIn(f"sweep_860_{k}.dat", r["p1db_note"])
        self.assertTrue(any(f"sweep_860_{k}.dat" in why for why in r["failures"]))

    def test_missing_and_garbled_records_fail(self):
        self.rapp_sweep(430, 100.0, [-12, -8])
        os.remove(os.path.join(self.folder, "sweep_430_ac.dat"))
        with self.assertRaises(m.MeasureError):
            s.frequency(self.folder, 430)
        self.ac_record(430, 12.0)
        os.remove(os.path.join(self.folder, "sweep_430_1.dat"))
        with self.assertRaises(m.MeasureError):            # one level is no sweep
            s.frequency(self.folder, 430)
        self.rapp_sweep(430, 100.0, [-12, -8])
        with open(os.path.join(self.folder, "sweep_430_1.dat"), "a") as stream:
            stream.write(" 2.71e-07 0.1 x\n")
        with self.assertRaises(m.MeasureError):
            s.frequency(self.folder, 430)
        # a record without a column that the reading needs
        self.rapp_sweep(430, 100.0, [-12, -8])
        self.write_columns("sweep_430_1.dat", {"time": record_time(1), "v(src)": 0 * record_time(1)})
        with self.assertRaises(m.MeasureError):
            s.frequency(self.folder, 430)

    def test_least_p1db_both_orders(self):
        def result(mhz, p1db, top=18.0):
            return {"mhz": mhz, "p1db": p1db, "p1db_note": f"{p1db}" if p1db is not None else f"not reached at {top}",
                    "points": [{"pout_dbm": top - 5}, {"pout_dbm": top}]}
        band = [result(430, 15.2), result(434, 14.1), result(440, 16.0), result(868, 11.0)]
        for order in (band, band[::-1]):
            self.assertEqual(s.least_p1db(order, 430, 440), (14.1, 434, True))
            self.assertEqual(s.least_p1db(order, 860, 930), (11.0, 868, True))
        # a sweep that stopped short of P1dB at +13.5 dBm bounds the least from below
        short = band + [result(436, None, top=13.5)]
        for order in (short, short[::-1]):
            self.assertEqual(s.least_p1db(order, 430, 440), (13.5, 436, False))
        with self.assertRaises(m.MeasureError):
            s.least_p1db(band, 100, 200)

    def test_table_states_failures_and_exits_nonzero(self):
        vsat = math.sqrt(0.1 * 10 ** 1.4) / 0.7794
        self.rapp_sweep(868, vsat, [-12, -8, -4] + list(np.arange(0, 7.01, 0.5)))
        out = os.path.join(self.folder, "sweeps.md")
        done = subprocess.run([sys.executable, SWEEPS, self.folder, out], capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)           # six of the seven frequencies have no record
        with open(out) as stream:
            text = stream.read()
        self.assertTrue(text.startswith("<!-- Generated by docs/sweeps.py"))
        self.assertIn("| 868 | 12.00 | +14.0", text)
        self.assertIn("434 MHz: no record sweep_434_ac.dat", text)
        # no folder at all: a usage error, no table
        done = subprocess.run([sys.executable, SWEEPS, os.path.join(self.folder, "absent"), out],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 2)


if __name__ == "__main__":
    unittest.main()
