"""flow/report.py, the reader of the stock flow's reports, on the cases in
tests/cases/flow: known slacks and counts come back as printed figures, and a
missing or garbled input gives an error, exit 1 and no figure."""
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
READER = os.path.join(ROOT, "flow", "report.py")
CASES = os.path.join(ROOT, "tests", "cases", "flow")
FILES = ("6_finish.rpt", "6_report.json", "5_2_route.json", "5_2_route.log", "5_route_drc.rpt")


def run(folder):
    p = subprocess.run([sys.executable, READER, folder, folder],
                       capture_output=True, text=True, timeout=60)
    return p.returncode, p.stdout, p.stderr


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        out[name] = float(value)
    return out


class KnownValues(unittest.TestCase):
    def check(self, case, setup, hold, violations):
        code, out, err = run(os.path.join(CASES, case))
        self.assertEqual(code, 0, err)
        self.assertEqual(figures(out), {"setup_slack_ns": setup, "hold_slack_ns": hold,
                                        "route_violations": violations})

    def test_clean(self):
        # setup from the max-path section only (4.38, not the unconstrained
        # section's 1.11), hold from the min-path section (0.09): a swap, a
        # factor of 2 or a unit slip gives other numbers.
        self.check("clean", 4.38, 0.09, 0)

    def test_worst_last(self):
        # setup worst at the fast corner (1.20 after 3.10 at slow), hold worst
        # at the slow corner (0.15 after 0.30 at fast); 2 violations left
        self.check("worst_last", 1.20, 0.15, 2)

    def test_worst_first(self):
        # the same paths, the worst listed first
        self.check("worst_first", 1.20, 0.15, 2)


class BadInput(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp(prefix="flowrpt")
        for name in FILES:
            shutil.copy(os.path.join(CASES, "clean", name), self.dir)
        self.assertEqual(run(self.dir)[0], 0)

    def tearDown(self):
        shutil.rmtree(self.dir)

    def edit(self, name, old, new):
        path = os.path.join(self.dir, name)
        with open(path) as f:
            text = f.read()
        self.assertIn(old, text)
        with open(path, "w") as f:
            f.write(text.replace(old, new, 1))

    def fails(self):
        code, out, err = run(self.dir)
        self.assertEqual(code, 1)
        self.assertEqual(out, "", "no figure may be printed")
        self.assertIn("flow/report.py:", err)

    def test_missing_file(self):
        for name in FILES:
            with self.subTest(name=name):
                os.rename(os.path.join(self.dir, name), os.path.join(self.dir, "x"))
                self.fails()
                os.rename(os.path.join(self.dir, "x"), os.path.join(self.dir, name))

    def test_missing_section(self):
        self.edit("6_finish.rpt", "finish report_checks -path_delay min", "finish report_checks -path min")
        self.fails()

    def test_garbled_slack(self):
        self.edit("6_finish.rpt", "4.38   slack (MET)", "4.3B   slack (MET)")
        self.fails()

    def test_path_without_slack(self):
        self.edit("6_finish.rpt", "           0.09   slack (MET)\n", "")
        self.fails()

    def test_unknown_corner(self):
        self.edit("6_finish.rpt", "Corner: slow", "Corner: default")
        self.fails()

    def test_metric_disagrees(self):
        # the report halved against the finish metrics
        self.edit("6_finish.rpt", "           4.38   slack (MET)", "           2.19   slack (MET)")
        self.fails()

    def test_metric_missing(self):
        self.edit("6_report.json", '"finish__timing__hold__ws"', '"finish__timing__hold__wns"')
        self.fails()

    def test_metric_not_a_number(self):
        self.edit("6_report.json", "0.0931913", '"0.09"')
        self.fails()

    def test_json_garbled(self):
        self.edit("5_2_route.json", "{", "[")
        self.fails()

    def test_route_count_disagrees(self):
        self.edit("5_2_route.log", "Number of violations = 0.", "Number of violations = 3.")
        self.fails()

    def test_route_count_missing(self):
        self.edit("5_2_route.log", "Number of violations = 0.", "Number of violations: none")
        self.fails()

    def test_drc_report_not_empty(self):
        with open(os.path.join(self.dir, "5_route_drc.rpt"), "w") as f:
            f.write("violation type: Short\n")
        self.fails()


if __name__ == "__main__":
    unittest.main()
