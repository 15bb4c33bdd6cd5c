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
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "meas"))
import post  # noqa: E402
import rfmeas as m  # noqa: E402

# Each run: .param overrides of powerup.inc, the transient's stop time and,
# where a run names them (deck's keywords), its maximum step, the clock's form
# (powerup.inc), a PWL of vdd and vddpa in place of the fixture's ramp, a
# condition that ends it early and its integration method.
RUNS = {
    "cal": {
        # calibrated: the logic decides the code and releases the stage at
        # 5.75 us; Iq is read over the last 0.5 us, 1.0-1.5 us after release
        # (within 0.004% of its value at 7.5-8 us, five corners and sample 14)
        "run": ({}, "7.25u", {}),
        # test mode tm_precal: released at the reset code, no calibration
        # (R14), at 2.0 us; read 2.0-2.5 us after (within 0.05%)
        "pre": ({"tmode": 1}, "4.5u", {}),
        # the same power-up with the logic at half its clock rate (the pulse at
        # 2 MHz; design review X6): its code against the run's, and the
        # comparator's settling after each trial edge (post.halfrate_figures).
        # It reads the code and cmp alone, so it ends where done rises
        # (10.5-11 us; the code is final one period before, and done's 1.2 V
        # lies over half of any vcore, 0.81-0.99 V, and under its lowest
        # level, 1.62 V). The pulse's corners are breakpoints, so a point
        # falls on every edge and cmp is read there whatever the step; steps
        # of up to 100 ns, where the analog does not ask for shorter ones,
        # cross only the wait. Trapezoidal integration: the fixture's gear
        # keeps the supply currents clean, which this run does not read; the
        # tolerances are the same (against gear at tt and ff_hot: the same
        # code, cmp crossings within 0.7 ns). The event clock (powerup.inc)
        # first ran here: on 3 of the 20 samples at ss_cold a step onto its
        # second rising edge was rejected after the logic had taken the edge
        # (d_cosim "time reversal", sign-off run of bb20889); with the pulse,
        # sample 13 of those gives the run's code (37), 14 s CPU against 9 s.
        "half": ({}, "11.75u",
                 {"step": "100n", "clock": "pulse_2mhz", "until": "v(done) > 1.2", "method": "trap"}),
    },
    # each stops 2.25 us after the release (5.75, 14.75, 14.75 and 10.75-11.25 us
    # at the five corners), so that the final value, the mean of the last 5% of
    # the record (0.4-0.85 us), lies 1.4 us or more after it (the cal runs
    # read Iq 1.0-1.5 us after the release, within 0.004% of its value 0.75 us
    # later); against stops at 14, 23, 22 and 19 us: settle_us the same to 4
    # digits, iq_final_err_pct within 0.0005 points (tt and ff_hot)
    "startup": {
        "fast": ({"tvdd": 0, "rvdd": "1u", "tcore": "0.2u", "rcore": "0.5u"}, "8u", {}),
        "slow": ({"tvdd": 0, "rvdd": "10u", "tcore": "0.5u", "rcore": "10u"}, "17u", {}),
        "late_core": ({"tvdd": 0, "rvdd": "1u", "tcore": "5u", "rcore": "5u"}, "17u", {}),
        "late_vdd": ({"tvdd": "5u", "rvdd": "2u", "tcore": 0, "rcore": "0.5u"}, "13.5u", {}),
        # design review X1: the code found on slow vdd ramps against the code
        # at a steady 3.0 V (the fast ramp to 3.0 V); these three count in
        # iq_final_err_pct, not in settle_us (whose row takes the four above).
        "steady_3v0": ({"vtop": 3.0}, "8u", {}),
        # vdd and vddpa from 0 to the corner's supply in 100 us, whole; the
        # logic on the event clock (powerup.inc), which reads cmp 2 ns or less
        # before each edge, so the analog path keeps 248 ns of the 250 ns
        # period (the SDC gives it 200 ns) whatever the step. Steps of at most
        # 50 ns (ramp_1m at ff_hot against 10 ns: the same code, cmp crossings
        # within 1.2 ns, 36 s CPU against 95 s); 24-37 s CPU a run. The final
        # Iq is read 6-12 us after the ramp ends.
        "ramp_100u": ({"rvdd": "100u"}, "112u", {"step": "50n", "clock": "events"}),
        # the slope of a 1 ms ramp (vtop per ms) from 2.4 to 3.0 V, where
        # bias_ok rises (2.62-2.66 V, trip bench) and the search runs (3.75 us,
        # 14 mV at this slope); below 2.4 V bias_ok is low at every corner, so
        # the logic idles, and every node of the bias follows the supply within
        # a few microseconds: 1 us from 0 to 2.4 V stands for the first
        # 0.67-0.8 ms (the logic sees the same inputs, the circuit the same
        # state at 2.4 V). Above 3.0 V the code is held: 1 us on to the
        # corner's supply. 167-200 us of slope, steps as ramp_100u.
        "ramp_1m": ({}, "211u", {"step": "50n", "clock": "events",
                                 "wave": "pwl(0 0 1u 2.4 {1u+0.6/vtop*1m} 3.0 {2u+0.6/vtop*1m} {vtop})"}),
    },
}

# The maximum step of a run that names none: the power-ups at the clock's
# pulse (pa_clock_pulse in powerup.inc).
STEP = "5n"

# The clock's two forms (powerup.inc): the deck's own lines place the pulse; a
# run that names "events" has them swapped for the event clock.
PULSE_LINES = ("vck ", "bclk ", "rclk ")
PULSE_LOGIC = ("xlogic clk rst_n cal_en tm_precal bias_ok cmp code5 code4 code3 code2 code1 code0 rel done sat"
               " pa_cal_cosim\n")
EVENTS_LOGIC = ("xclock dclk vcore pa_clock_events\n"
                "xlogic dclk rst_n cal_en tm_precal bias_ok cmp code5 code4 code3 code2 code1 code0 rel done sat"
                " pa_cal_cosim_dclk\n")


# The 4 MHz pulse as powerup.inc writes it, and the same at 2 MHz (half the
# rate, the same 1 ns edges, its times written out as the fixture's are).
PULSE_4MHZ = "vck  ck1 0 pulse(0 1 0 1n 1n 124n 250n)\n"
PULSE_2MHZ = "vck  ck1 0 pulse(0 1 0 1n 1n 249n 500n)\n"
# the period of PULSE_2MHZ, the half-rate run's clock (its figures read it)
TCLK_HALF = 500e-9


def clocked(fixture, clock):
    """powerup.inc's text with the clock's form: "pulse" as it stands,
    "pulse_2mhz" (the pulse at half the rate), or "events" (the pulse's
    source, product and resistor dropped, the logic on the event clock).
    Fails when the fixture does not place the pulse as expected."""
    lines = fixture.splitlines(keepends=True)
    pulse = [line for line in lines if line.startswith(PULSE_LINES)]
    if (len(pulse) != len(PULSE_LINES) or fixture.count(PULSE_LOGIC) != 1 or fixture.count(PULSE_4MHZ) != 1
            or clock not in ("pulse", "pulse_2mhz", "events")):
        raise RuntimeError(f"benches/powerup.inc does not place the pulse clock as powerup.py expects (clock {clock!r})")
    if clock == "pulse":
        return fixture
    if clock == "pulse_2mhz":
        return fixture.replace(PULSE_4MHZ, PULSE_2MHZ)
    return "".join(line for line in lines if line not in pulse).replace(PULSE_LOGIC, EVENTS_LOGIC)


# the supplies, the stage current, the logic's outputs, the comparator and
# bias_ok, and every nfet_01v8 unit's gate and drain (design review X4)
SAVED = ["v(vdd)", "v(vcore)", "i(vsddpa)", "v(done)", "v(rel)", "v(code5)", "v(code4)", "v(code3)",
         "v(code2)", "v(code1)", "v(code0)", "v(xtop.g)", "v(xtop.vg)", "v(cmp)", "v(bias_ok)"] \
    + post.MAIN_DRAINS + post.REPLICA_DRAINS

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                   r"can not be reused|Unable to open|no such vector", re.M)


SUPPLIES = ("vsdd   vdd   0 pwl(0 0 {tvdd+1p} 0 {tvdd+rvdd} {vtop})\n",
            "vsddpa vddpa 0 pwl(0 0 {tvdd+1p} 0 {tvdd+rvdd} {vtop})\n")


def supplied(fixture, wave):
    """powerup.inc's text with vdd and vddpa following wave (a PWL), or as it
    stands when wave is None. Fails when the fixture's supply lines are not as
    expected."""
    if any(fixture.count(line) != 1 for line in SUPPLIES):
        raise RuntimeError("benches/powerup.inc does not write its supplies as powerup.py expects")
    if wave is None:
        return fixture
    for line in SUPPLIES:
        fixture = fixture.replace(line, line[:line.index("pwl(")] + wave + "\n")
    return fixture


def deck(params, stop, step=STEP, clock="pulse", wave=None, until=None, method=None):
    """The run's deck: the tool's header and netlist, the fixture with absolute
    paths, the clock's form, the supplies' wave and the logic image linked
    beside the deck, the overrides, the integration method (the fixture's gear
    unless named), the control (a transient to stop with steps of at most step,
    or earlier at the first point where the condition until, ngspice's "stop
    when" form, holds)."""
    fixture = open(os.path.join(HERE, "powerup.inc")).read()
    fixture = supplied(clocked(fixture, clock), wave)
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
    if method is not None:
        if method not in ("gear", "trap"):
            raise RuntimeError(f"integration method {method!r}: gear or trap")
        lines.append(f".options method={method}")
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "save " + " ".join(SAVED),
              *([f"stop when {until}"] if until else []), f"tran 1n {stop} 0 {step}", "wrdata powerup.dat " + " ".join(SAVED), ".endc", ".end"]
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
    """The power-ups a bench runs: on a mismatch sample the cal bench runs the
    calibrated one and its half-rate twin (the sample rows read iq_err_pct and
    the half-rate code; iq_precal is a corner row), and the startup bench only
    the slow ramp, where the nominal netlist's nfet_01v8 peaks are highest (its
    sample rows read those peaks): at ff, 85 C, over every unit, fast 1.786,
    slow 1.859, late core 1.823, late vdd 1.784 V, each at the release (design
    notes, "The held drains sat over 1.98 V")."""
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
    for name, (params, stop, form) in runs(bench, mismatch_sample(os.environ["SIGNOFF_HEADER"])).items():
        place = os.path.join(folder, name)
        os.makedirs(place, exist_ok=True)
        link = os.path.join(place, "pa_cal.vvp")
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(image, link)
        with open(os.path.join(place, "run.sp"), "w") as stream:
            stream.write(deck(params, stop, **form))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(os.path.join(place, "run.log"), "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=1800)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        # each run's CPU time, for the benches' budgets (the deck's comments)
        print(f"powerup.py {bench}: run {name}: {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}"
              " s CPU", file=sys.stderr)
        text = open(os.path.join(place, "run.log"), errors="replace").read()
        found = ERROR.search(text)
        if done.returncode != 0 or found:
            raise m.MeasureError(f"run {name} failed (exit {done.returncode}"
                                 + (f", '{found.group(0).strip()}'" if found else "") + f"); see {place}/run.log")
        tables[name] = m.read_table(os.path.join(place, "powerup.dat"))
    return tables


RAMPS = ("steady_3v0", "ramp_100u", "ramp_1m")


def figures_of(bench, tables):
    """The bench's figures from its records (name -> table), the runs that
    runs() chose: on a startup sample the slow ramp alone, whose peaks the
    sample rows read; the slow-ramp codes (design review X1) where the corner
    ran them, all three or none."""
    if bench == "cal":
        figures = post.cal_figures(tables["run"], tables.get("pre"))
        figures |= post.halfrate_figures(tables["run"], tables["half"], TCLK_HALF)
        peaks = [tables[name] for name in tables if name != "half"]
    else:
        ramps = [name for name in RAMPS if name in tables]
        if ramps and len(ramps) != len(RAMPS):
            raise m.MeasureError(f"startup: slow-ramp records {', '.join(ramps)} without the rest of {', '.join(RAMPS)}")
        figures = post.startup_figures([tables[name] for name in tables if name not in RAMPS],
                                       [tables[name] for name in ramps])
        if ramps:
            figures |= post.ramp_figures(tables["steady_3v0"], {name: tables[name] for name in RAMPS[1:]})
        peaks = tables.values()
    return figures | post.powerup_peaks(peaks)


def main(argv):
    if len(argv) != 2 or argv[1] not in RUNS:
        print("usage: powerup.py cal|startup", file=sys.stderr)
        return 2
    try:
        figures = figures_of(argv[1], simulate(argv[1]))
    except (m.MeasureError, OSError, subprocess.TimeoutExpired, RuntimeError, KeyError) as error:
        print(f"powerup.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return post.print_figures(figures, f"powerup.py {argv[1]}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
