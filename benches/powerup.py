"""Power-up benches of cielo-span (cal, startup): the whole amplifier with its
calibration logic, from supply ramps, one ngspice run a power-up.

    python3 benches/powerup.py cal|startup

Run by the sign-off tool as a command bench: it reads the models, corner and
seed from $SIGNOFF_HEADER and the blocks from $SIGNOFF_NETLIST, works in
$SIGNOFF_DIR, and prints the figures. The logic runs in Icarus through
d_cosim, whose simulation cannot be restarted inside one ngspice run, so each
power-up is its own run (same header, so the same mismatch sample).
The circuit is benches/powerup.inc; each run sets its ramps and modes there
by .param, and saves the supplies, the stage current and the nfet_01v8 nodes.
Exits non-zero, printing no figure, when a run fails or a record is missing.
"""

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "meas"))
import post  # noqa: E402
import rfmeas as m  # noqa: E402

# Each run: .param overrides of powerup.inc and the transient's stop time.
RUNS = {
    "cal": {
        # calibrated: the logic decides the code and releases the stage at
        # 5.75 us; Iq is read over the last 0.5 us, 1.0-1.5 us after release
        # (within 0.004% of its value at 7.5-8 us, five corners and sample 14)
        "run": ({}, "7.25u"),
        # test mode tm_precal: released at the reset code, no calibration
        # (R14), at 2.0 us; read 2.0-2.5 us after (within 0.05%)
        "pre": ({"tmode": 1}, "4.5u"),
    },
    # each stops 2.25 us after the release (5.75, 14.75, 14.75 and 10.75-11.25 us
    # at the five corners), so that the final value, the mean of the last 5% of
    # the record (0.4-0.85 us), lies 1.4 us or more after it (the cal runs
    # read Iq 1.0-1.5 us after the release, within 0.004% of its value 0.75 us
    # later); against stops at 14, 23, 22 and 19 us: settle_us the same to 4
    # digits, iq_final_err_pct within 0.0005 points (tt and ff_hot)
    "startup": {
        "fast": ({"tvdd": 0, "rvdd": "1u", "tcore": "0.2u", "rcore": "0.5u"}, "8u"),
        "slow": ({"tvdd": 0, "rvdd": "10u", "tcore": "0.5u", "rcore": "10u"}, "17u"),
        "late_core": ({"tvdd": 0, "rvdd": "1u", "tcore": "5u", "rcore": "5u"}, "17u"),
        "late_vdd": ({"tvdd": "5u", "rvdd": "2u", "tcore": 0, "rcore": "0.5u"}, "13.5u"),
    },
}

# the supplies, the stage current, the logic's outputs, and every nfet_01v8
# unit's gate and drain (design review X4)
SAVED = ["v(vdd)", "v(vcore)", "i(vsddpa)", "v(done)", "v(rel)", "v(code5)", "v(code4)", "v(code3)",
         "v(code2)", "v(code1)", "v(code0)", "v(xtop.g)", "v(xtop.vg)"] + post.MAIN_DRAINS + post.REPLICA_DRAINS

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                   r"can not be reused|Unable to open|no such vector", re.M)


def deck(params, stop):
    """The run's deck: the tool's header and netlist, the fixture with absolute
    paths and the logic image linked beside the deck, the overrides, the control."""
    fixture = open(os.path.join(HERE, "powerup.inc")).read()
    fixture = fixture.replace(".include ../spice/pa_top.spice", f'.include "{ROOT}/spice/pa_top.spice"')
    cosim = open(os.path.join(HERE, "pa_cal_cosim.inc")).read()
    # ngspice lowers the case of sim_args: the image is linked beside the deck.
    cosim = re.sub(r'sim_args=\["\$ROOT/build/rtl/pa_cal\.vvp"\]', 'sim_args=["./pa_cal.vvp"]', cosim)
    if "./pa_cal.vvp" not in cosim:
        raise RuntimeError("benches/pa_cal_cosim.inc does not name $ROOT/build/rtl/pa_cal.vvp as expected")
    fixture = fixture.replace(".include pa_cal_cosim.inc", cosim)
    lines = ["* power-up run of cielo-span", f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"', fixture]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "save " + " ".join(SAVED),
              f"tran 1n {stop} 0 5n", "wrdata powerup.dat " + " ".join(SAVED), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_sample(header):
    """True when the sign-off tool's header runs a mismatch sample: it sets the
    kit's mismatch switch, .param MC_MM_SWITCH=1 (0 for a corner run). A header
    without exactly one such line fails."""
    found = re.findall(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", open(header).read(), re.M | re.I)
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise m.MeasureError(f"{header}: no single '.param MC_MM_SWITCH=0|1' line: corner or sample unknown")
    return found[0] == "1"


def runs(bench, sample):
    """The power-ups a bench runs: on a mismatch sample the cal bench runs only
    the calibrated one (the sample rows read iq_err_pct alone; iq_precal is a
    corner row), about 40% of the time simulated (4.5 of 11.75 us), and the
    startup bench only the slow ramp, where the nominal netlist's nfet_01v8
    peaks are highest (its sample rows read those peaks): at ff, 85 C, over
    every unit, fast 1.786, slow 1.859, late core 1.823, late vdd 1.784 V, each
    at the release (design notes, "The held drains sat over 1.98 V")."""
    chosen = dict(RUNS[bench])
    if bench == "cal" and sample:
        del chosen["pre"]
    if bench == "startup" and sample:
        chosen = {"slow": chosen["slow"]}
    return chosen


def simulate(bench):
    folder = os.environ.get("SIGNOFF_DIR", "")
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key):
            raise m.MeasureError(f"{key} is not set: run this through the sign-off tool")
    image = os.path.join(ROOT, "build", "rtl", "pa_cal.vvp")
    if not os.path.isfile(image):
        raise m.MeasureError(f"no logic image {image}: run make first")
    tables = {}
    for name, (params, stop) in runs(bench, mismatch_sample(os.environ["SIGNOFF_HEADER"])).items():
        place = os.path.join(folder, name)
        os.makedirs(place, exist_ok=True)
        link = os.path.join(place, "pa_cal.vvp")
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(image, link)
        with open(os.path.join(place, "run.sp"), "w") as stream:
            stream.write(deck(params, stop))
        with open(os.path.join(place, "run.log"), "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=1800)
        text = open(os.path.join(place, "run.log"), errors="replace").read()
        found = ERROR.search(text)
        if done.returncode != 0 or found:
            raise m.MeasureError(f"run {name} failed (exit {done.returncode}"
                                 + (f", '{found.group(0).strip()}'" if found else "") + f"); see {place}/run.log")
        tables[name] = m.read_table(os.path.join(place, "powerup.dat"))
    return tables


def main(argv):
    if len(argv) != 2 or argv[1] not in RUNS:
        print("usage: powerup.py cal|startup", file=sys.stderr)
        return 2
    try:
        tables = simulate(argv[1])
        if argv[1] == "cal":
            figures = post.cal_figures(tables["run"], tables.get("pre"))
        else:
            figures = post.startup_figures(tables.values())
        figures |= post.powerup_peaks(tables.values())
    except (m.MeasureError, OSError, subprocess.TimeoutExpired, RuntimeError) as error:
        print(f"powerup.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return post.print_figures(figures, f"powerup.py {argv[1]}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
