"""Tests of the datasheet's reading of the runs (docs/datasheet.py): the
statistics of the mismatch samples on values with a known answer, the worst of
a row in both orders and both directions, and missing or garbled inputs,
which must fail."""

import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "docs"))
import datasheet as ds  # noqa: E402


class Statistics(unittest.TestCase):
    def test_known_values(self):
        # mean 1, sample sigma 2 (deviations -2, 0, 2 over n - 1 = 2 gives sqrt(8 / 2))
        n, mean, sigma, bound, worst = ds.statistics([-1.0, 1.0, 3.0])
        self.assertEqual(n, 3)
        self.assertAlmostEqual(mean, 1.0)
        self.assertAlmostEqual(sigma, 2.0)
        self.assertAlmostEqual(bound, 7.0)
        self.assertAlmostEqual(worst, 3.0)

    def test_negative_mean_counts_by_its_size(self):
        n, mean, sigma, bound, worst = ds.statistics([-3.0, -1.0, 1.0])
        self.assertAlmostEqual(mean, -1.0)
        self.assertAlmostEqual(bound, 7.0)
        self.assertAlmostEqual(worst, 3.0)

    def test_scaled_values_scale_the_spread(self):
        # twice the values: twice the sigma (a factor of 2 in the spread is caught)
        _, _, sigma1, _, _ = ds.statistics([0.5, 1.0, 2.5])
        _, _, sigma2, _, _ = ds.statistics([1.0, 2.0, 5.0])
        self.assertAlmostEqual(sigma2, 2 * sigma1)

    def test_too_few_or_not_finite_fails(self):
        for values in ([], [1.0], [1.0, float("nan")], [1.0, float("inf")]):
            with self.assertRaises(ds.DatasheetError, msg=str(values)):
                ds.statistics(values)


class Worst(unittest.TestCase):
    def test_both_directions_both_orders(self):
        self.assertEqual(ds.worst([3.0, 1.0, 2.0], {"max": 5}), 3.0)
        self.assertEqual(ds.worst([2.0, 1.0, 3.0], {"max": 5}), 3.0)
        self.assertEqual(ds.worst([3.0, 1.0, 2.0], {"min": 0}), 1.0)
        self.assertEqual(ds.worst([1.0, 3.0, 2.0], {"min": 0}), 1.0)
        self.assertEqual(ds.worst([-49.3, -59.3], {"max": -30}), -49.3)
        self.assertEqual(ds.worst([-59.3, -49.3], {"max": -30}), -49.3)

    def test_reported_row_gives_its_greatest(self):
        self.assertEqual(ds.worst([1.98, 16.1, 5.0], {}), 16.1)

    def test_nothing_fails(self):
        with self.assertRaises(ds.DatasheetError):
            ds.worst([], {"max": 1})


class Values(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="datasheet")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, text):
        path = os.path.join(self.folder, "values.csv")
        with open(path, "w") as stream:
            stream.write(text)
        return path

    def test_corners_samples_and_at(self):
        path = self.write("row,where,value,unit,netlist\n"
                          "pae,ff_hot,10.75,%,schematic\n"
                          "iq_cal_mismatch,ss_cold sample 14,2.84,%,schematic\n"
                          "comp_decision,ff_cold vcore=1.98,36.7,ns,schematic\n"
                          "iq_cal_mismatch_3sigma,\"ff_cold, 3sigma of 20 samples\",6.05,%,schematic\n")
        self.assertEqual(ds.read_values(path), [
            ("pae", "ff_hot", None, None, 10.75, "%"),
            ("iq_cal_mismatch", "ss_cold", 14, None, 2.84, "%"),
            ("comp_decision", "ff_cold", None, "vcore=1.98", 36.7, "ns"),
            ("iq_cal_mismatch_3sigma", "ff_cold", None, "3sigma", 6.05, "%")])

    def test_band_worst_is_farthest_from_its_middle(self):
        # a row held between -5 and 5: -4.1 is nearer the middle than 6.05, in either order
        self.assertEqual(ds.worst([-4.1, 6.05], {"min": -5, "max": 5}), 6.05)
        self.assertEqual(ds.worst([4.0, -5.5], {"min": -5, "max": 5}), -5.5)

    def test_missing_garbled_or_empty_fails(self):
        cases = ["", "row,where,value,unit\n", "name,corner,figure\npae,tt,10\n",
                 "row,where,value,unit\npae,tt,ten,%\n", "row,where,value,unit\npae,,10,%\n",
                 "row,where,value,unit\npae,tt sample x,10,%\n", "row,where,value,unit\npae,tt at once,10,%\n"]
        for text in cases:
            with self.assertRaises(ds.DatasheetError, msg=text):
                ds.read_values(self.write(text))
        with self.assertRaises(ds.DatasheetError):
            ds.read_values(os.path.join(self.folder, "absent.csv"))


class Printed(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="datasheet")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_post_log_first_and_last_value(self):
        with open(os.path.join(self.folder, "run.log"), "w") as stream:
            stream.write("h2_434_dbc = -1.0\n")
        with open(os.path.join(self.folder, "post.log"), "w") as stream:
            stream.write("h2_434_dbc = -10.35\nnoise line\nh2_434_dbc = -9.7\n")
        self.assertEqual(ds.figure(self.folder, "h2_434_dbc"), -9.7)

    def test_missing_log_or_figure_fails(self):
        with self.assertRaises(ds.DatasheetError):
            ds.figure(self.folder, "iq_ma")
        with open(os.path.join(self.folder, "command.log"), "w") as stream:
            stream.write("code = 25\niq_ma = nan\n")
        with self.assertRaises(ds.DatasheetError):
            ds.figure(self.folder, "iq_ma")
        with self.assertRaises(ds.DatasheetError):
            ds.figure(self.folder, "iq_precal_ma")


class Rows(unittest.TestCase):
    def test_every_locked_row_is_read_with_its_limit(self):
        rows = ds.rows_of_config()
        self.assertEqual(rows["pae"]["min"], 10)
        self.assertEqual(rows["pae"]["bench"], "pae")
        self.assertEqual(rows["s11"]["max"], -10)
        self.assertTrue(rows["pae_stretch"]["stretch"])
        self.assertNotIn("min", rows["iq_precal"])
        self.assertNotIn("max", rows["iq_precal"])


class RunFigures(unittest.TestCase):
    """drive_table (compress bench), trip_lines (trip bench) and worst_table
    (a configuration's rows) on figures with a known answer."""

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="datasheet")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, bench, corner, name, text):
        place = os.path.join(self.folder, "spec", bench, corner)
        os.makedirs(place, exist_ok=True)
        with open(os.path.join(place, name), "w") as stream:
            stream.write(text)

    def test_drive_table_keeps_the_sign(self):
        # 434 MHz expands (+0.35 dB: 12.0 small-signal, 12.35 at +10 dBm, drive -2.35 dBm);
        # 895 MHz compresses (-0.5 dB: 12.5 against 12.0, drive -2.00 dBm)
        for corner in ds.CORNERS:
            self.write("compress", corner, "post.log",
                       "gain_ss434_db = 12.0\ngain10_434_db = 12.35\ngain_ss895_db = 12.5\ngain10_895_db = 12.0\n"
                       "istage434_ma = 21.8\nistage895_ma = 19.0\n")
        text = ds.drive_table(self.folder)
        self.assertIn("| tt | 12.00 / 12.50 | +0.35 / -0.50 | -2.35 / -2.00 | 21.8 / 19.0 |", text)
        self.write("compress", "ff_hot", "post.log", "gain_ss434_db = 12.0\n")
        with self.assertRaises(ds.DatasheetError):
            ds.drive_table(self.folder)

    def test_trip_lines_read_ngspice_measures(self):
        # ngspice pads a .meas result: 'name   =  value'
        for k, corner in enumerate(ds.CORNERS):
            self.write("trip", corner, "run.log",
                       f"trip_rise_v         =  {2.60 + k / 100:.6e}\nhyst_mv             =  {50 + 5 * k:.5e}\n"
                       "vrr_top             =  1.67e+00 from=  8.3e-05 to=  8.6e-05\n")
        self.assertEqual(ds.trip_lines(self.folder),
                         "vdd 2.60-2.64 V on a 20 mV/us ramp at the five corners, falling again 50-70 mV lower")
        self.write("trip", "ss_hot", "run.log", "hyst_mv = 60\n")
        with self.assertRaises(ds.DatasheetError):
            ds.trip_lines(self.folder)

    def test_worst_table_both_directions_both_orders(self):
        rows = {"trip": {"about": "bias_ok's rise (transistors)", "unit": "V", "max": 3.0, "bench": "trip"},
                "pout": {"about": "output (transistors)", "unit": "dBm", "min": 10, "bench": "system"}}
        for order in (1, -1):
            values = [("trip", "a", None, None, 2.9, "V"), ("trip", "b", 3, None, 2.95, "V"),
                      ("pout", "a", None, None, 11.7, "dBm"), ("pout", "b", None, None, 14.1, "dBm")][::order]
            text = ds.worst_table(values, rows)
            self.assertIn("| trip: bias_ok's rise | <= 3.00 | V | 2.95 | b sample 3 | 2.90 - 2.95 | extracted |", text)
            self.assertIn("| pout: output | >= 10.00 | dBm | 11.70 | a | 11.70 - 14.10 | extracted |", text)
        # a row whose runs gave no figure is printed as such, not skipped
        text = ds.worst_table([("trip", "a", None, None, 2.9, "V")], rows)
        self.assertIn("| pout: output | >= 10.00 | dBm | not measured: its runs gave no figure | - | - | extracted |",
                      text)


class HoldLines(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="datasheet")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, corner, text):
        place = os.path.join(self.folder, "spec", "hold", corner)
        os.makedirs(place, exist_ok=True)
        with open(os.path.join(place, "post.log"), "w") as stream:
            stream.write(text)

    def test_every_corner_in_its_row(self):
        for k, corner in enumerate(ds.CORNERS):
            self.write(corner, f"ds01_peak_v = {1.5 + k / 100}\ndg01_peak_v = {1.6 + k / 100}\n"
                               f"sent_dg01_peak_v = 0.9\npout_held_dbm = -47.25\npout_sent_dbm = 15.0\n"
                               "drive_dbm = 6\n")
        text = ds.hold_lines(self.folder)
        for k, corner in enumerate(ds.CORNERS):
            self.assertIn(f"| {corner} | {1.5 + k / 100:.3f} | {1.6 + k / 100:.3f} | 0.900 | -47.2 | 15.0 |", text)

    def test_missing_figure_or_unequal_drives_fail(self):
        for corner in ds.CORNERS:
            self.write(corner, "ds01_peak_v = 1.5\ndg01_peak_v = 1.6\nsent_dg01_peak_v = 0.9\n"
                               "pout_held_dbm = -47\npout_sent_dbm = 15\ndrive_dbm = 6\n")
        self.write(ds.CORNERS[-1], "ds01_peak_v = 1.5\ndg01_peak_v = 1.6\nsent_dg01_peak_v = 0.9\n"
                                   "pout_held_dbm = -47\npout_sent_dbm = 15\ndrive_dbm = 2\n")
        with self.assertRaises(ds.DatasheetError):
            ds.hold_lines(self.folder)
        self.write(ds.CORNERS[-1], "ds01_peak_v = 1.5\ndrive_dbm = 6\n")
        with self.assertRaises(ds.DatasheetError):
            ds.hold_lines(self.folder)


class VswrLines(unittest.TestCase):
    NAMES = ("nfet01_ds", "nfet01_dg", "nfet01_gs", "hv_ds", "hv_dg", "hv_gs")

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="datasheet")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, corner, skip=None):
        place = os.path.join(self.folder, "spec", "vswr", corner)
        os.makedirs(place, exist_ok=True)
        text = []
        for mhz, base in (("868", 6.0), ("434", 7.0)):
            text += [f"pout50_{mhz}_dbm = 10.0", f"pout_{mhz}_min_dbm = {base}", f"pout_{mhz}_max_dbm = {base + 5}",
                     f"istage_{mhz}_min_ma = 18.5", f"istage_{mhz}_max_ma = 21.25", f"spur_{mhz}_dbc = -64.2"]
        for k, name in enumerate(self.NAMES):
            text += [f"{name}_v = {1 + k / 10}", f"{name}_mhz = 434", f"{name}_phase_deg = {45 * k}"]
        with open(os.path.join(place, "post.log"), "w") as stream:
            stream.write("\n".join(line for line in text if not (skip and line.startswith(skip))) + "\n")

    def test_both_corners_both_frequencies(self):
        for corner in ds.VSWR_CORNERS:
            self.write(corner)
        text = ds.vswr_lines(self.folder)
        for corner in ds.VSWR_CORNERS:
            self.assertIn(f"| {corner} | 868 | 10.00 | 6.00 to 11.00 | 18.5 to 21.2 | -64.2 |", text)
            self.assertIn(f"| {corner} | 434 | 10.00 | 7.00 to 12.00 | 18.5 to 21.2 | -64.2 |", text)
            self.assertIn(f"| {corner} | 1.00 (434 MHz, 0 deg) | 1.10 (434 MHz, 45 deg) |", text)
            self.assertIn("1.50 (434 MHz, 225 deg) |", text)

    def test_missing_figure_fails(self):
        self.write(ds.VSWR_CORNERS[0])
        self.write(ds.VSWR_CORNERS[1], skip="hv_dg_v")
        with self.assertRaises(ds.DatasheetError):
            ds.vswr_lines(self.folder)


if __name__ == "__main__":
    unittest.main()
