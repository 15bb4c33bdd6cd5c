"""Tests of the stage model's fit (model/fit.py): records made from known
parameters of pa_stage's equations give them back, tight enough to catch a
factor of 2 in gm or Imax; a missing or garbled record fails."""

import contextlib
import io
import math
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "meas"))
import fit  # noqa: E402
import rfmeas as m  # noqa: E402

CASES = os.path.join(HERE, "cases", "model")

TRUE = {"Vgq": 0.73, "Iq": 12e-3, "gm": 0.16, "tau": 25e-12, "Ve": 0.25, "Imax": 0.045, "p": 1.6, "q": 0.9,
        "Vsat": 0.1, "Vk": 0.45, "lam": 0.02, "Vdq": 3.16, "Cin": 2.4e-12, "Cout": 0.7e-12}
AMPLITUDES = (0.01, 0.03, 0.06, 0.1, 0.14, 0.18, 0.22, 0.26, 0.3, 0.35, 0.4, 0.5)
OFFSETS = (0, 0.1, 0.2, 0.3, 0.4)
VDC = 3.16


def write(path, names, columns):
    """A record as ngspice's wrdata writes it with wr_vecnames and wr_singlescale."""
    with open(path, "w") as stream:
        stream.write(" ".join(f"{n:<17}" for n in names) + "\n")
        for row in np.column_stack(columns):
            stream.write(" ".join(f"{v: .10e}" for v in row) + "\n")


def drain_of(gx, load, par):
    """The drain of a resistive load fed from VDC at every harmonic, for the lagged
    gate gx: at each point d + load (i(d) - mean) = VDC, solved by bisection (d
    + load i(d) rises with d), the mean current by the secant method."""
    def solve(mean):
        level = VDC + load * mean
        low, high = np.full_like(gx, -2.0), np.full_like(gx, level + 1.0)
        for _ in range(40):
            mid = 0.5 * (low + high)
            above = mid + load * fit.channel_current(gx, mid, par) > level
            high, low = np.where(above, mid, high), np.where(above, low, mid)
        drain = 0.5 * (low + high)
        return drain, float(np.mean(fit.channel_current(gx, drain, par))) - mean
    m0 = float(np.mean(fit.channel_current(gx, np.full_like(gx, VDC), par)))
    m1 = 1.1 * m0
    (_, f0), (drain, f1) = solve(m0), solve(m1)
    for _ in range(30):
        if abs(f1) < 1e-12:
            break
        m0, m1, f0 = m1, m1 - f1 * (m1 - m0) / (f1 - f0), f1
        drain, f1 = solve(m1)
    return drain


def synthesize(folder, par, loads=(40, 80), amplitudes=AMPLITUDES):
    """The records of the model bench's core deck, made by pa_stage's equations."""
    vg = np.arange(0.4, 1.2001, 0.002)
    write(os.path.join(folder, "core_dc.dat"), ["v-sweep", "imain"],
          [vg, fit.channel_current(vg, np.full_like(vg, VDC), par)])
    vd = np.arange(0, 3.6001, 0.02)
    for off in OFFSETS:
        write(os.path.join(folder, f"core_iv_{off:g}.dat"), ["v-sweep", "id2"],
              [vd, fit.channel_current(np.full_like(vd, par["Vgq"] + off), vd, par)])
    w = 2 * math.pi * fit.F_FIT
    rng = np.random.default_rng(3)
    t = 50e-9 + np.concatenate([[0], np.cumsum(10e-12 * (0.9 + 0.2 * rng.random(3100)))])
    t = t[t <= 80e-9]
    for load in loads:
        for amp in amplitudes:
            g = par["Vgq"] + amp * np.sin(w * t)
            wt = w * par["tau"]            # the lagged gate V(gx) of a sine, exactly
            gx = par["Vgq"] + amp / math.hypot(1, wt) * np.sin(w * t - math.atan(wt))
            drain = drain_of(gx, load, par)
            # dV(drain)/dt from the drain's equation, d + load (i(gx, d) - mean) = VDC:
            # (1 + load di/dd) dd = -load di/dgx dgx, exact where a difference of
            # the scattered steps would scatter from window to window
            def cc(dg, dd):
                return fit.channel_current(gx + dg, drain + dd, par)
            di_dg, di_dd = (cc(1e-6, 0) - cc(-1e-6, 0)) / 2e-6, (cc(0, 1e-6) - cc(0, -1e-6)) / 2e-6
            gx_dot = amp / math.hypot(1, wt) * w * np.cos(w * t - math.atan(wt))
            idrain = cc(0, 0) - par["Cout"] * load * di_dg * gx_dot / (1 + load * di_dd)
            igate = -par["Cin"] * amp * w * np.cos(w * t)
            write(os.path.join(folder, f"core_rf_{load}_{amp:g}.dat"),
                  ["time", "v(g)", "i(vgate)", "i(vid)", "v(drain)"], [t, g, igate, idrain, drain])


class Fit(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="fit")
        synthesize(cls.folder, TRUE)
        cls.result = fit.fit(cls.folder)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_quiescent_point(self):
        self.assertAlmostEqual(self.result["Vgq"], TRUE["Vgq"], delta=1e-3)
        self.assertEqual(self.result["Iq"], 12e-3)

    def test_transconductance_and_limit(self):
        # 5% and 10%: a factor of 2 (or of 1.2) in either is far outside
        self.assertAlmostEqual(self.result["gm"] / TRUE["gm"], 1, delta=0.05)
        self.assertAlmostEqual(self.result["Imax"] / TRUE["Imax"], 1, delta=0.10)

    def test_shape(self):
        self.assertAlmostEqual(self.result["Ve"] / TRUE["Ve"], 1, delta=0.15)
        self.assertAlmostEqual(self.result["p"] / TRUE["p"], 1, delta=0.2)
        self.assertAlmostEqual(self.result["q"] / TRUE["q"], 1, delta=0.2)

    def test_drain_limit(self):
        self.assertAlmostEqual(self.result["Vsat"], TRUE["Vsat"], delta=0.02)
        self.assertAlmostEqual(self.result["Vk"] / TRUE["Vk"], 1, delta=0.05)
        self.assertAlmostEqual(self.result["lam"], TRUE["lam"], delta=0.002)
        self.assertAlmostEqual(self.result["Vdq"], TRUE["Vdq"], delta=0.005)

    def test_capacitances(self):
        self.assertAlmostEqual(self.result["Cin"] / TRUE["Cin"], 1, delta=0.02)
        self.assertAlmostEqual(self.result["Cout"] / TRUE["Cout"], 1, delta=0.05)
        self.assertAlmostEqual(self.result["tau"] / TRUE["tau"], 1, delta=0.1)

    def test_residuals_small(self):
        self.assertLess(self.result["rms_amam_pct"], 0.5)
        self.assertLess(self.result["rms_idc_pct"], 0.5)

    def test_doubled_gm_is_seen(self):
        folder = tempfile.mkdtemp(prefix="fit2")
        try:
            synthesize(folder, dict(TRUE, gm=2 * TRUE["gm"], Imax=2 * TRUE["Imax"]))
            other = fit.fit(folder)
        finally:
            shutil.rmtree(folder)
        self.assertAlmostEqual(other["gm"] / TRUE["gm"], 2, delta=0.1)
        self.assertAlmostEqual(other["Imax"] / TRUE["Imax"], 2, delta=0.2)


class Refusals(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="fitbad")
        synthesize(self.folder, TRUE, amplitudes=AMPLITUDES[:6])

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_missing_transfer_curve(self):
        os.remove(os.path.join(self.folder, "core_dc.dat"))
        with self.assertRaises(m.MeasureError):
            fit.fit(self.folder)

    def test_missing_amplitude(self):
        os.remove(os.path.join(self.folder, "core_rf_80_0.1.dat"))
        with self.assertRaises(m.MeasureError):
            fit.fit(self.folder)

    def test_one_load_only(self):
        for amp in AMPLITUDES[:6]:
            os.remove(os.path.join(self.folder, f"core_rf_80_{amp:g}.dat"))
        with self.assertRaises(m.MeasureError):
            fit.fit(self.folder)

    def test_missing_output_characteristics(self):
        for off in OFFSETS[1:]:
            os.remove(os.path.join(self.folder, f"core_iv_{off:g}.dat"))
        with self.assertRaises(m.MeasureError):
            fit.fit(self.folder)

    def test_garbled_record(self):
        shutil.copy(os.path.join(CASES, "garbled.dat"), os.path.join(self.folder, "core_rf_40_0.06.dat"))
        with self.assertRaises(m.MeasureError):
            fit.fit(self.folder)

    def test_missing_column(self):
        path = os.path.join(self.folder, "core_rf_40_0.03.dat")
        with open(path) as stream:
            text = stream.read()
        with open(path, "w") as stream:
            stream.write(text.replace("v(drain)", "v(drian)", 1))
        with self.assertRaises(m.MeasureError):
            fit.fit(self.folder)

    def test_unsettled_record(self):
        # the drain current still 0.1 dB from settled at the record's end, on a 20 ns tail
        path = os.path.join(self.folder, "core_rf_40_0.1.dat")
        table = m.read_table(path)
        t = table["time"]
        table["i(vid)"] = table["i(vid)"] * (1 + 0.05 * np.exp(-(t - t[0]) / 20e-9))
        names = list(table)
        write(path, names, [table[n] for n in names])
        with self.assertRaises(m.MeasureError):
            fit.fit(self.folder)

    def test_amplitude_not_as_named(self):
        os.rename(os.path.join(self.folder, "core_rf_40_0.06.dat"), os.path.join(self.folder, "core_rf_40_0.07.dat"))
        with self.assertRaises(m.MeasureError):
            fit.fit(self.folder)

    def test_empty_folder_exits_nonzero(self):
        empty = tempfile.mkdtemp(prefix="fitnone")
        try:
            errors = io.StringIO()
            with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()) as out:
                self.assertEqual(fit.main(["fit.py", empty]), 1)
            self.assertIn("cannot fit", errors.getvalue())
            self.assertNotIn("=", out.getvalue())     # no parameter printed
        finally:
            shutil.rmtree(empty)


class Levenberg(unittest.TestCase):
    def test_overflowing_trial_is_refused(self):
        """A residual whose exponential overflows beyond x = 709 (math.exp): the
        first full steps reach for x = 1000 and overflow; they must be refused
        as failed trials, and the fit end at the true minimum, where
        (e^x 1e-300)^2 = 1000 - x: x = 693.6."""
        def residual(x):
            return np.array([x[0] - 1000.0, math.exp(x[0]) * 1e-300])
        x = fit.levenberg(residual, [0.0], what="overflow")
        self.assertAlmostEqual(float(x[0]), 693.6, delta=0.3)
        with self.assertRaises(OverflowError):
            residual([1000.0])                              # the test's premise


if __name__ == "__main__":
    unittest.main()
