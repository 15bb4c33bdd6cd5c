"""Writes docs/datasheet.md and its curves (docs/img/ds_*.png) from the runs'
records and the template docs/datasheet.in.md:

    python3 docs/datasheet.py SIGNOFF_RUN SWEEPS MODEL_SWEEPS [DOCS]

SIGNOFF_RUN  a folder of `signoff run signoff/pa.toml` (build/signoff/pa of a
             clone): spec/values.csv (every row's figure at every corner and
             sample), the figures each run printed (post.log, command.log,
             run.log), and the records of sparam (sparam.dat) and drift
             (drift_3.0.dat, drift_3.6.dat); the commit that ran is the clone's.
             The drawn core's run (signoff/pa_core.toml) beside it, pa_core,
             gives the replica-to-main ratio's samples.
SWEEPS       the transistors' sweeps (`make sweeps`, build/sweeps)
MODEL_SWEEPS the model's P1dB sweeps (`make model-sweeps`, build/model-sweeps)
DOCS         where datasheet.in.md is and datasheet.md and img/ go (docs/)

Every input is needed: a missing folder, record or figure, or a record that
cannot be read, stops the script (exit 1) with nothing written. Each curve's
title names the run it comes from and says model, schematic or extracted.
The reading of the figures (statistics, worst of a row) is in the functions
above main(), with tests in tests/test_datasheet.py.
"""

import csv
import datetime
import glob
import math
import os
import re
import subprocess
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "meas"))
import modelmeas as mm  # noqa: E402
import rfmeas as m  # noqa: E402
import sweepmeas as sm  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
IQ_TARGET_MA = 12.0
# where each bench's figures come from
SOURCE = {"system": "extracted", "cal": "extracted", "startup": "extracted", "loop": "extracted", "trip": "extracted",
          "compress": "extracted", "pae": "extracted", "imd3": "extracted", "sparam": "extracted",
          "drift": "extracted", "model": "model", "comp": "schematic", "dac": "schematic",
          "logic": "RTL", "flow": "routed logic"}


class DatasheetError(Exception):
    pass


# ---------------------------------------------------------------- reading

def printed(folder):
    """The figures a run printed, 'name = number' (spaces as ngspice's .meas
    pads them allowed), from its post.log, command.log or run.log (the first
    that exists; the last value of a name)."""
    for name in ("post.log", "command.log", "run.log"):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            with open(path, errors="replace") as stream:
                text = stream.read()
            values = {}
            for key, value in re.findall(r"(?m)^(\w+) +=  ?(\S+)\s*$", text):
                try:
                    values[key] = float(value)
                except ValueError:
                    continue
            return values
    raise DatasheetError(f"{folder}: no post.log, command.log or run.log")


def figure(folder, name):
    values = printed(folder)
    if name not in values or not math.isfinite(values[name]):
        raise DatasheetError(f"{folder}: printed no finite {name}")
    return values[name]


def read_values(path):
    """spec/values.csv: [(row, corner, sample or None, at or None, value,
    unit)]; a row's statistic over a corner's samples ('ff_cold, 3sigma of
    20 samples') comes with the statistic's name as its 'at'."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no {path}")
    rows = []
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a table of row, where, value, unit")
        for line in reader:
            statistic = re.fullmatch(r"(\w+), (\w+) of (\d+) samples", line["where"])
            where = [statistic.group(1), statistic.group(2)] if statistic else line["where"].split()
            if not where:
                raise DatasheetError(f"{path}: row {line['row']} has no corner")
            sample = at = None
            if statistic:
                at = statistic.group(2)        # a row's statistic over the corner's samples, such as 3sigma
            elif len(where) == 3 and where[1] == "sample" and where[2].isdigit():
                sample = int(where[2])
            elif len(where) == 2 and "=" in where[1]:
                at = where[1]
            elif len(where) != 1:
                raise DatasheetError(f"{path}: cannot read where '{line['where']}'")
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: {line['row']} at {line['where']}: '{line['value']}' is not a number") from None
            rows.append((line["row"], where[0], sample, at, value, line["unit"]))
    if not rows:
        raise DatasheetError(f"{path}: no figure")
    return rows


def worst(values, limit):
    """The worst of values against a row's limit ({"min": x} or {"max": x}; a
    row with neither is reported: its greatest value)."""
    if not values:
        raise DatasheetError("no value to take the worst of")
    if "min" in limit and "max" in limit:          # a band: the value farthest from its middle
        middle = (limit["min"] + limit["max"]) / 2
        return max(values, key=lambda v: abs(v - middle))
    return min(values) if "min" in limit else max(values)


def statistics(values):
    """(count, mean, sample standard deviation, |mean| + 3 sigma, worst |value|)
    of signed values; at least two are needed."""
    values = list(values)
    if len(values) < 2:
        raise DatasheetError(f"statistics need two values or more, {len(values)} given")
    if not all(math.isfinite(v) for v in values):
        raise DatasheetError("a value is not finite")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return len(values), mean, sigma, abs(mean) + 3 * sigma, max(abs(v) for v in values)


def rows_of_config(root=ROOT, names=("pa.limits.toml", "pa.toml")):
    """{row: {"about", "unit", "min" and/or "max", "bench"}} of the
    configurations names in signoff/, in their order: by default
    signoff/pa.toml and the locked signoff/pa.limits.toml it includes."""
    rows = {}
    for name in names:
        with open(os.path.join(root, "signoff", name), "rb") as stream:
            config = tomllib.load(stream)
        for spec in config.get("spec", []):
            rows[spec["name"]] = {key: spec[key] for key in ("about", "unit", "min", "max") if key in spec}
            rows[spec["name"]]["bench"] = spec["figure"].split(".")[0]
            rows[spec["name"]]["stretch"] = bool(spec.get("stretch"))
    return rows


def run_identity(folder):
    """(commit, date) of a run folder inside a clone: the clone's HEAD and the
    folder's newest file."""
    try:
        commit = subprocess.run(["git", "-C", folder, "rev-parse", "--short=12", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", folder, "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "not recorded", ""
    newest = max((os.path.getmtime(p) for p in glob.glob(os.path.join(folder, "**"), recursive=True)), default=0)
    date = datetime.datetime.fromtimestamp(newest, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return commit + (" with uncommitted changes" if dirty else ""), date


def commit_file(run):
    if os.path.isfile(run + ".commit"):
        with open(run + ".commit") as stream:
            return (stream.read().split() or ["not recorded"])[0]
    return "not recorded"


# ---------------------------------------------------------------- tables

def fmt(value):
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.2f}"
    if magnitude >= 0.01:
        return f"{value:.3f}"
    return f"{value:.2g}"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{fmt(spec['min'])} to {fmt(spec['max'])}"
    if "min" in spec:
        return f">= {fmt(spec['min'])}"
    if "max" in spec:
        return f"<= {fmt(spec['max'])}"
    return "reported"


def about_text(spec):
    """A row's about without its trailing (source; review) parenthesis."""
    return re.sub(r"\s*\([^()]*\)\s*$", "", spec["about"])


def results_table(values, rows):
    """Markdown: a line a row, the worst at each corner (over samples and over
    the values of 'at'), the limit and the source."""
    corners = [c for c in CORNERS]
    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " | Source |",
             "|---|---|---|" + "---:|" * len(corners) + "---|"]
    for name, spec in rows.items():
        mine = [v for v in values if v[0] == name]
        if not mine:
            raise DatasheetError(f"values.csv has no figure of row {name}")
        samples = any(v[2] is not None for v in mine)
        cells = []
        for corner in corners:
            here = [v[4] for v in mine if v[1] == corner]
            cells.append(fmt(worst(here, spec)) if here else "-")
        about = about_text(spec)
        label = f"{name}: {about}" + (" (worst of the mismatch samples)" if samples and "worst of" not in about else "")
        label += " (stretch)" if spec["stretch"] and ("min" in spec or "max" in spec) else ""
        lines.append(f"| {label} | {limit_text(spec)} | {spec.get('unit', '')} | " + " | ".join(cells)
                     + f" | {SOURCE.get(spec['bench'], spec['bench'])} |")
    return "\n".join(lines)


def worst_table(values, rows):
    """Markdown: a line a row, its worst value over every corner and sample
    with where it lies, its least and greatest, and the limit; a row with no
    figure at all (its runs gave none) says so."""
    lines = ["| Row | Limit | Unit | Worst | Where | Least - greatest | Source |", "|---|---|---|---:|---|---|---|"]
    for name, spec in rows.items():
        mine = [v for v in values if v[0] == name]
        about = about_text(spec)
        if not mine:
            lines.append(f"| {name}: {about} | {limit_text(spec)} | {spec.get('unit', '')} | not measured: its "
                         f"runs gave no figure | - | - | {SOURCE.get(spec['bench'], spec['bench'])} |")
            continue
        low, high = min(v[4] for v in mine), max(v[4] for v in mine)
        value = worst([v[4] for v in mine], spec)
        at = next(v for v in mine if v[4] == value)
        where = at[1] + (f" sample {at[2]}" if at[2] is not None else "")
        lines.append(f"| {name}: {about} | {limit_text(spec)} | {spec.get('unit', '')} | {fmt(value)} | {where} | "
                     f"{fmt(low)} - {fmt(high)} | {SOURCE.get(spec['bench'], spec['bench'])} |")
    return "\n".join(lines)


def replica_error_pct(ratio):
    """The calibrated Iq's error that a replica-to-main ratio gives, signed, in %:
    benches/core_ratio.sp's ratio_err_pct before its absolute value (147 of
    the feed's 150 units' worth serve the replica's drain: 0.98)."""
    return (ratio * 0.98 - 1) * 100


def iq_statistics(run, core_run):
    """Markdown: per corner over its mismatch samples, the calibrated Iq's
    signed error (cal), the drift bench's worst distance from 12 mA (drift),
    and the error the replica-to-main ratio gives (core_ratio, pa_core's own
    run core_run)."""
    lines = ["| Corner | Quantity | Samples | Mean (%) | Sigma (%) | abs(mean) + 3 sigma (%) | Worst of the draws (%) |",
             "|---|---|---:|---:|---:|---:|---:|"]
    quantities = (
        (run, "cal", "Iq after calibration, signed error", lambda f: 100 * (figure(f, "iq_ma") / IQ_TARGET_MA - 1)),
        (run, "drift", "Iq at the held code, worst distance from 12 mA over -40..85 C and 3.0-3.6 V",
         lambda f: figure(f, "iq_drift_pct")),
        (core_run, "core_ratio", "replica-to-main ratio, as the calibrated Iq's error, signed (pa_core alone)",
         lambda f: replica_error_pct(figure(f, "ratio"))))
    found = set()
    for corner in CORNERS:
        for folder, bench, what, read in quantities:
            samples = sorted(glob.glob(os.path.join(folder, "spec", bench, f"{corner}_sample_*")))
            if not samples:
                continue
            found.add(bench)
            n, mean, sigma, bound, worst_draw = statistics([read(f) for f in samples])
            lines.append(f"| {corner} | {what} | {n} | {mean:+.2f} | {sigma:.2f} | {bound:.2f} | {worst_draw:.2f} |")
    missing = [bench for _, bench, _, _ in quantities if bench not in found]
    if missing:
        raise DatasheetError(f"no mismatch sample of {', '.join(missing)} in {run} and {core_run}")
    return "\n".join(lines)


def harmonic_lines(run):
    """The 2nd harmonic at rfout while sending at 434 MHz, at every corner."""
    cells = []
    for corner in CORNERS:
        folder = os.path.join(run, "spec", "compress", corner)
        cells.append((corner, figure(folder, "h2_434_dbc")))
    worst_corner, worst_dbc = max(cells, key=lambda c: c[1])
    text = ", ".join(f"{c} {v:.1f} dBc" for c, v in cells)
    return (f"- **2nd harmonic while sending at 434 MHz** (design review R15, V4): at +10 dBm and "
            f"434 MHz the output carries its 2nd harmonic at 868 MHz, inside the 868 MHz band: {text} "
            f"(compress bench, extracted core; the highest {worst_dbc:.1f} dBc at {worst_corner}, about "
            f"{10 + worst_dbc:+.1f} dBm). No fixed network of this single-ended stage removes it without a band "
            "switch: the system's filter in the 433 MHz band must take it down to its spurious limit.")


def drive_table(run):
    """Markdown: at each corner the small-signal gain, the gain at +10 dBm
    against it (signed: + where the stage expands, - where it compresses),
    the drive for +10 dBm (10 dBm less the gain at +10 dBm) and the stage
    current there, at 434 and 895 MHz (compress bench)."""
    lines = ["| Corner | Small-signal gain, 434 / 895 MHz (dB) | Gain at +10 dBm against it, 434 / 895 MHz "
             "(dB; + expands, - compresses) | Drive for +10 dBm, 434 / 895 MHz (dBm available) | "
             "Stage current at +10 dBm, 434 / 895 MHz (mA) |",
             "|---|---:|---:|---:|---:|"]
    for corner in CORNERS:
        folder = os.path.join(run, "spec", "compress", corner)
        small = [figure(folder, f"gain_ss{band}_db") for band in ("434", "895")]
        at10 = [figure(folder, f"gain10_{band}_db") for band in ("434", "895")]
        lines.append(f"| {corner} | {small[0]:.2f} / {small[1]:.2f} | {at10[0] - small[0]:+.2f} / "
                     f"{at10[1] - small[1]:+.2f} | {10 - at10[0]:+.2f} / {10 - at10[1]:+.2f} | "
                     f"{figure(folder, 'istage434_ma'):.1f} / {figure(folder, 'istage895_ma'):.1f} |")
    return "\n".join(lines)


def sweep_results(sweeps, freqs):
    """{MHz: result} of the transistors' sweeps (sweepmeas.read_run); a
    frequency that failed stops the datasheet."""
    results, failures = sm.read_run(sweeps, freqs)
    if failures:
        raise DatasheetError(f"{sweeps}: " + "; ".join(f"{k} MHz: {v}" for k, v in failures.items()))
    return {r["mhz"]: r for r in results}


def p1db_check(sweeps, sweeps_name, model_sweeps, model_name, freqs=(430, 434, 440, 860, 895, 930)):
    """The transistors' P1dB (sweep bench, tt) against the model's (model
    bench, tt) at the frequencies both ran."""
    by = sweep_results(sweeps, freqs)
    model = {row[0]: row for row in mm.read_p1db(os.path.join(model_sweeps, "spec", "model", "tt", "model_p1db.dat"))}
    lines = [f"At tt, the transistors' P1dB ({sweeps_name}, extracted core) against the model's ({model_name}):", "",
             "| Frequency (MHz) | Transistors (dBm) | Model (dBm) | Model - transistors (dB) |",
             "|---:|---:|---:|---:|"]
    for r in by.values():
        if r["p1db"] is None:
            raise DatasheetError(f"{sweeps}: no transistor P1dB at {r['mhz']} MHz ({r['p1db_note']})")
        row = model.get(float(r["mhz"]))
        if row is None or not row[3]:
            raise DatasheetError(f"{model_sweeps}: no settled model P1dB at {r['mhz']} MHz, tt")
        lines.append(f"| {r['mhz']} | {r['p1db']:.2f} | {row[1]:.2f} | {row[1] - r['p1db']:+.2f} |")
    return "\n".join(lines)


def startup_lines(run):
    settle = {c: figure(os.path.join(run, "spec", "startup", c), "settle_us") for c in CORNERS}
    corner = max(settle, key=settle.get)
    low = min(settle.values())
    return (f"With vdd rising in 1-10 us, from both supplies at 90% to the stage current within 2% of its "
            f"final value, through calibration and release, the slowest of those ramps: "
            f"{low:.2f}-{settle[corner]:.2f} us over the corners, the longest at {corner} (startup bench, "
            "extracted core; 10 us allowed). On a slower vdd ramp the stage is released about 3.75 us after "
            "vdd passes bias_ok's threshold (step 2), so from 90% of a 100 us ramp the time exceeds 10 us "
            "wherever the threshold lies above 96% of the ramp's end, 2.88 V of a ramp to 3.0 V.")


def trip_lines(run):
    """bias_ok's rise and its hysteresis over the corners (trip bench)."""
    rise = [figure(os.path.join(run, "spec", "trip", c), "trip_rise_v") for c in CORNERS]
    hyst = [figure(os.path.join(run, "spec", "trip", c), "hyst_mv") for c in CORNERS]
    return (f"vdd {min(rise):.2f}-{max(rise):.2f} V on a 20 mV/us ramp at the five corners, falling again "
            f"{min(hyst):.0f}-{max(hyst):.0f} mV lower")


def hold_lines(run):
    """RF at the input while the stage is held (hold bench), at every corner:
    the nfet_01v8 peaks over every unit, the output held and released."""
    lines = ["| Corner | Drain-source peak (V) | Drain-gate peak (V) | Drain-gate peak, transmitting (V) | "
             "Output while held (dBm) | Output 200 ns after the release (dBm) |",
             "|---|---:|---:|---:|---:|---:|"]
    drives = set()
    for corner in CORNERS:
        folder = os.path.join(run, "spec", "hold", corner)
        drives.add(figure(folder, "drive_dbm"))
        lines.append(f"| {corner} | {figure(folder, 'ds01_peak_v'):.3f} | {figure(folder, 'dg01_peak_v'):.3f} | "
                     f"{figure(folder, 'sent_dg01_peak_v'):.3f} | {figure(folder, 'pout_held_dbm'):.1f} | "
                     f"{figure(folder, 'pout_sent_dbm'):.1f} |")
    if len(drives) != 1:
        raise DatasheetError(f"the hold bench ran different top drives at different corners: {sorted(drives)}")
    return "\n".join(lines)


VSWR_CORNERS = ("ff_cold", "ss_hot")


def vswr_lines(run):
    """Into a 3:1 VSWR at eight phases (vswr bench) at the corners it runs: the
    spread of output power and stage current at each frequency, the highest
    device voltages against their ratings, and the largest line at rfout
    outside the fundamental and its harmonics."""
    lines = ["| Corner | Frequency (MHz) | Output into 50 ohm (dBm) | Output over the phases (dBm) | "
             "Stage current over the phases (mA) | Largest non-harmonic line (dBc) |",
             "|---|---:|---:|---:|---:|---:|"]
    peaks = ["| Corner | nfet_01v8 drain-source (V) | nfet_01v8 drain-gate (V) | nfet_01v8 gate-source (V) | "
             "Cascode drain-source (V) | Cascode drain-gate (V) | Cascode gate-source (V) |",
             "|---|---:|---:|---:|---:|---:|---:|"]
    for corner in VSWR_CORNERS:
        folder = os.path.join(run, "spec", "vswr", corner)
        for mhz in ("868", "434"):
            lines.append(f"| {corner} | {mhz} | {figure(folder, f'pout50_{mhz}_dbm'):.2f} | "
                         f"{figure(folder, f'pout_{mhz}_min_dbm'):.2f} to {figure(folder, f'pout_{mhz}_max_dbm'):.2f} | "
                         f"{figure(folder, f'istage_{mhz}_min_ma'):.1f} to {figure(folder, f'istage_{mhz}_max_ma'):.1f} | "
                         f"{figure(folder, f'spur_{mhz}_dbc'):.1f} |")
        cells = []
        for name in ("nfet01_ds", "nfet01_dg", "nfet01_gs", "hv_ds", "hv_dg", "hv_gs"):
            cells.append(f"{figure(folder, name + '_v'):.2f} ({figure(folder, name + '_mhz'):.0f} MHz, "
                         f"{figure(folder, name + '_phase_deg'):.0f} deg)")
        peaks.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n\nPeak voltages over every unit of the core and every phase (ratings: nfet_01v8 " \
        "1.98 V on every pair; the g5v0d10v5 cascode 11.0 V drain-source and 5.5 V gate-source, and 5.5 V " \
        "drain-gate by the bench's reading of the kit's documentation, benches/vswr.sp):\n\n" + "\n".join(peaks)


# ---------------------------------------------------------------- curves

STYLE = {"tt": "k-", "ss_cold": "b-", "ss_hot": "b--", "ff_cold": "r-", "ff_hot": "r--"}


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    return plt, np


def _save(fig, img, name, caption):
    import matplotlib.pyplot as plt
    fig.tight_layout()
    fig.savefig(os.path.join(img, name), dpi=90)
    plt.close(fig)
    return name, caption


def plot_compression(sweeps, sweeps_name, img):
    """Pout and gain against drive at 434 and 895 MHz (transistors, extracted core, tt)."""
    plt, np = _pyplot()
    by = sweep_results(sweeps, (434, 895))
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for mhz, colour in ((434, "b"), (895, "r")):
        pts = by[mhz]["points"]
        avail = [p["avail_dbm"] for p in pts]
        left.plot(avail, [p["pout_dbm"] for p in pts], colour + "o-", ms=3, label=f"{mhz} MHz")
        right.plot(avail, [p["gain_db"] for p in pts], colour + "o-", ms=3, label=f"{mhz} MHz")
    left.axhline(10, color="g", lw=0.8, ls=":")
    left.set(xlabel="available input power (dBm)", ylabel="output power (dBm)")
    right.set(xlabel="available input power (dBm)", ylabel="gain (dB)")
    for ax in (left, right):
        ax.grid(alpha=0.3)
        ax.legend(fontsize=8)
    fig.suptitle(f"Pout and gain, tt, extracted core (sweep bench, {sweeps_name})", fontsize=9)
    return _save(fig, img, "ds_compression.png", f"Output power and gain against available input power at 434 and 895 MHz, "
                                    f"tt (sweep bench, extracted core; {sweeps_name}).")


def plot_pae(sweeps, sweeps_name, img):
    """PAE against Pout at 868 MHz (transistors, extracted core, tt)."""
    plt, np = _pyplot()
    pts = sweep_results(sweeps, (868,))[868]["points"]
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.plot([p["pout_dbm"] for p in pts], [p["pae_pct"] for p in pts], "ko-", ms=3)
    ax.axvline(10, color="g", lw=0.8, ls=":")
    ax.axhline(10, color="g", lw=0.8, ls=":")
    ax.set(xlabel="output power (dBm)", ylabel="PAE (%)")
    ax.grid(alpha=0.3)
    ax.set_title(f"PAE at 868 MHz, tt, extracted core ({sweeps_name})", fontsize=9)
    return _save(fig, img, "ds_pae.png", f"Power-added efficiency against output power at 868 MHz, tt, every supply counted "
                            f"(sweep bench, extracted core; {sweeps_name}).")


def plot_p1db(model_sweeps, model_name, img):
    """P1dB against frequency from the model at every corner."""
    plt, np = _pyplot()
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for corner in CORNERS:
        rows = mm.read_p1db(os.path.join(model_sweeps, "spec", "model", corner, "model_p1db.dat"))
        for ax, (low, high) in zip(axes, ((430, 440), (860, 930))):
            band = [r for r in rows if low <= r[0] <= high]
            if not band:
                raise DatasheetError(f"{model_sweeps}: {corner} has no P1dB in {low}-{high} MHz")
            ax.plot([r[0] for r in band], [r[1] for r in band], STYLE[corner], marker=".", label=corner)
            loose = [r for r in band if not r[3]]
            if loose:   # read between records the settling estimate refused
                ax.plot([r[0] for r in loose], [r[1] for r in loose], "o", mfc="none", mec=STYLE[corner][0], ms=7)
    for ax, title in zip(axes, ("430-440 MHz", "860-930 MHz")):
        ax.axhline(8, color="g", lw=0.8, ls=":")
        ax.set(xlabel="frequency (MHz)", title=title)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("output P1dB (dBm)")
    axes[1].legend(fontsize=7)
    fig.suptitle(f"P1dB, model (fitted on the extracted core) ({model_name})", fontsize=9)
    return _save(fig, img, "ds_p1db_model.png", f"Output power at 1 dB compression against frequency at the five corners; a "
                                   f"ring marks a point read between records that the settling estimate refused "
                                   f"(model bench, the stage's model fitted on the extracted core; {model_name}).")


def plot_sparam(run, run_name, img):
    """S11 and K against frequency at every corner (extracted core)."""
    plt, np = _pyplot()
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        table = m.read_table(os.path.join(run, "spec", "sparam", corner, "sparam.dat"))
        freq = np.real(m.column(table, "frequency"))
        s = {n: m.column(table, n) for n in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")}
        k, _ = m.rollet(s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"])
        left.semilogx(freq / 1e6, 20 * np.log10(np.abs(s["s_1_1"])), STYLE[corner], label=corner)
        right.loglog(freq / 1e6, k, STYLE[corner], label=corner)
    left.axhline(-10, color="g", lw=0.8, ls=":")
    for low, high in ((430, 440), (860, 930)):
        left.axvspan(low, high, color="y", alpha=0.3)
    right.axhline(1, color="g", lw=0.8, ls=":")
    left.set(xlabel="frequency (MHz)", ylabel="S11 (dB)")
    right.set(xlabel="frequency (MHz)", ylabel="Rollet K")
    for ax in (left, right):
        ax.grid(alpha=0.3, which="both")
    left.legend(fontsize=7)
    fig.suptitle(f"S11 and K, 10 MHz-5 GHz, extracted core (sparam bench, {run_name})", fontsize=9)
    return _save(fig, img, "ds_sparam.png", f"Input S11 (the bands shaded) and Rollet's K against frequency at the five corners "
                               f"(sparam bench, extracted core; {run_name}).")


def plot_iq_cal(run, run_name, img):
    """Iq before and after calibration at every corner and sample (extracted core)."""
    plt, np = _pyplot()
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for x, corner in enumerate(CORNERS):
        folder = os.path.join(run, "spec", "cal", corner)
        ax.plot(x - 0.15, figure(folder, "iq_precal_ma"), "rs", label="before (reset code)" if x == 0 else None)
        ax.plot(x + 0.15, figure(folder, "iq_ma"), "ko", label="after, corner" if x == 0 else None)
        samples = [figure(f, "iq_ma") for f in sorted(glob.glob(os.path.join(run, "spec", "cal", f"{corner}_sample_*")))]
        if samples:
            ax.plot([x + 0.3] * len(samples), samples, "b.", ms=3, alpha=0.6,
                    label="after, mismatch samples" if x == 0 else None)
    ax.axhspan(IQ_TARGET_MA * 0.95, IQ_TARGET_MA * 1.05, color="g", alpha=0.12)
    ax.set_xticks(range(len(CORNERS)), CORNERS)
    ax.set_ylabel("stage quiescent current (mA)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title(f"Iq before and after calibration, extracted core (cal bench, {run_name})", fontsize=9)
    return _save(fig, img, "ds_iq_cal.png", f"Stage quiescent current at the reset code (before calibration) and after "
                               f"calibration, at each corner and in each mismatch sample; the band is 12 mA +-5% "
                               f"(cal bench, extracted core; {run_name}).")


def plot_iq_temp(run, run_name, img):
    """Iq against temperature at the held code at every corner (extracted core)."""
    plt, np = _pyplot()
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        for supply, dash in (("3.0", "-"), ("3.6", ":")):
            table = m.read_table(os.path.join(run, "spec", "drift", corner, f"drift_{supply}.dat"))
            names = list(table)
            if names != ["tdeg", "iqt"]:
                raise DatasheetError(f"{run}: drift_{supply}.dat of {corner} is not temperature (tdeg) and Iq (iqt)")
            ax.plot(np.real(table["tdeg"]), np.real(table["iqt"]), STYLE[corner][0] + dash,
                    label=f"{corner}, {supply} V")
    ax.axhspan(IQ_TARGET_MA * 0.95, IQ_TARGET_MA * 1.05, color="g", alpha=0.12)
    ax.set(xlabel="temperature (C)", ylabel="stage quiescent current (mA)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6, ncol=2)
    ax.set_title(f"Iq at the held code, calibrated at the corner (drift bench, {run_name})", fontsize=9)
    return _save(fig, img, "ds_iq_temp.png", f"Stage quiescent current at the code calibrated at the corner's temperature and "
                                f"supply, over -40..85 C at 3.0 and 3.6 V; the band is 12 mA +-5% (drift bench, "
                                f"extracted core; {run_name}).")



def plots(run, run_name, sweeps, sweeps_name, model_sweeps, model_name, img):
    """Draws the curves; returns [(file, caption)]."""
    return [plot_compression(sweeps, sweeps_name, img), plot_pae(sweeps, sweeps_name, img),
            plot_p1db(model_sweeps, model_name, img), plot_sparam(run, run_name, img),
            plot_iq_cal(run, run_name, img), plot_iq_temp(run, run_name, img)]


# ---------------------------------------------------------------- document

def main(argv):
    if len(argv) not in (4, 5):
        print(__doc__.strip().split("\n\n")[1], file=sys.stderr)
        return 2
    run, sweeps, model_sweeps = (a.rstrip("/") for a in argv[1:4])
    docs = argv[4] if len(argv) == 5 else HERE
    for folder in (run, sweeps, model_sweeps):
        if not os.path.isdir(folder):
            print(f"datasheet.py: no folder {folder}", file=sys.stderr)
            return 1
    # the drawn core's sign-off (signoff/pa_core.toml) leaves its folder beside the amplifier's
    core_run = os.path.join(os.path.dirname(run), "pa_core")
    crossings_run = os.path.join(os.path.dirname(run), "pa_crossings")
    commit, date = run_identity(run)
    run_name = f"sign-off run of {commit}"
    sweeps_name = f"make sweeps of {commit_file(sweeps)}"
    model_name = f"make model-sweeps of {commit_file(model_sweeps)}"
    img = os.path.join(docs, "img")
    try:
        rows = rows_of_config()
        values = read_values(os.path.join(run, "spec", "values.csv"))
        fills = {
            "runs": "\n".join([
                f"- **{run_name}**: `signoff run signoff/pa.toml` (as in `bash .ci/run`), commit {commit}, "
                f"last record {date}; five corners; mismatch samples where a row has them (20 at tt, ss_cold "
                "and ff_hot for the calibrated Iq, and at ff_cold too for its drift; 10 at ff_hot for the "
                "power-up peaks). Results by corner, RF while held, the load mismatch, the quiescent current's statistics, the 2nd harmonic, "
                "S11 and K, Iq before and after calibration, Iq against temperature.",
                f"- **{sweeps_name}**: the sweep bench at tt (benches/sweep.sp, records in {sweeps}; the "
                "table in the document 'compression sweeps of the transistors', docs/sweeps.md). Pout, gain "
                "and PAE against drive.",
                f"- **{model_name}**: the model bench at the five corners with P1dB at every MHz of "
                f"430-440 MHz and every 5 MHz of 860-930 MHz (records in {model_sweeps}; the table in "
                "docs/model-sweeps.md). P1dB against frequency.",
                f"- **the crossings' sign-off in the same run** ({crossings_run}): `signoff run "
                "signoff/pa_crossings.toml`, every crossing of tt, ss and ff with either resistor corner at -40 "
                "and 85 C, at 3.0 V. bias_ok's threshold, and the whole amplifier where the reference's headroom "
                "is least."]),
            "results": (f"Every row of the sign-off at each corner, from the {run_name}: the worst over the "
                        "corner's mismatch samples where the row has them, and "
                        "over both ends of the core rail (1.62 and 1.98 V) for the comparator and DAC rows; '-' where "
                        "a row is not run at that corner. Limits are the specification's and the project's own rows' "
                        "(signoff/pa.toml).\n\n" + results_table(values, rows)
                        + "\n\nDrive and stage current at +10 dBm (compress bench, extracted core, " + run_name
                        + "):\n\n" + drive_table(run)),
            "iq_statistics": (f"From the {run_name}: the signed error of the calibrated Iq against 12 mA in each "
                              "mismatch sample (cal bench), and the drift bench's worst distance from 12 mA over "
                              "temperature and supply in each sample (calibration, mismatch and drift together). "
                              "The rows hold each draw to 5%; 'abs(mean) + 3 sigma' is the estimate for the "
                              "population, from the 20 draws of one seed at each corner. The replica-to-main ratio "
                              f"comes from the drawn core's own sign-off in the same run ({core_run}).\n\n"
                              + iq_statistics(run, core_run)),
            "startup": startup_lines(run),
            "trip": trip_lines(run) + f" (trip bench, extracted core, {run_name})",
            "crossings": (f"From the crossings' sign-off in the {run_name} (signoff/pa_crossings.toml, extracted "
                          "core): every row's worst over its crossings and mismatch samples.\n\n"
                          + worst_table(read_values(os.path.join(crossings_run, "spec", "values.csv")),
                                        rows_of_config(names=("pa_crossings.toml",)))),
            "vswr": (f"From the {run_name} (vswr bench, extracted core): the drive set for +10 dBm into 50 ohm, "
                     "then the load turned to a 3:1 VSWR (|Gamma| 0.5, a 50 ohm line ending in 150 ohm, so the "
                     "harmonics also see a mismatch) at eight phases of Gamma, 0 to 315 degrees, at the corners "
                     "that bound it (ff_cold for voltage, ss_hot for headroom).\n\n" + vswr_lines(run)),
            "hold": (f"From the {run_name} (hold bench, extracted core): a tone of +2 and +6 dBm available at "
                     "868 and 434 MHz at the input from the held state, released, then held again as a "
                     "recalibration does; peaks over every nfet_01v8 unit of the core against the kit's 1.98 V, "
                     "and the output at +6 dBm.\n\n" + hold_lines(run)),
            "p1db_check": p1db_check(sweeps, sweeps_name, model_sweeps, model_name),
            "harmonic": harmonic_lines(run),
        }
        os.makedirs(img, exist_ok=True)
        made = plots(run, run_name, sweeps, sweeps_name, model_sweeps, model_name, img)
    except (DatasheetError, m.MeasureError, OSError, KeyError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    figures = [f"![{caption}](img/{name})\n\n*{caption}*" for name, caption in made]
    figures.append("![The drawn core](img/pa_core_layout.png)\n\n*The drawn pa_core, 118.0 x 82.0 um: 24 "
                   "half-slices of the main stage and the replica's 6 in the three centre columns, the vcas decoupling "
                   "(two MIM) at the right (layout/pa_core.tcl, "
                   "drawn from the GDS that `make layout` builds, by `make layout-png`).*")
    fills["figures"] = "\n\n".join(figures)
    with open(os.path.join(docs, "datasheet.in.md")) as stream:
        text = stream.read()
    missing = sorted(set(re.findall(r"\{\{(\w+)\}\}", text)) - set(fills))
    if missing:
        print(f"datasheet.py: the template asks for {', '.join(missing)}, which the script does not make",
              file=sys.stderr)
        return 1
    for key, value in fills.items():
        text = text.replace("{{" + key + "}}", value)
    head = ("<!-- Generated by docs/datasheet.py from docs/datasheet.in.md and the runs named below "
            "(make datasheet); do not edit by hand. -->\n\n")
    with open(os.path.join(docs, "datasheet.md"), "w") as stream:
        stream.write(head + text)
    print(f"datasheet.py: wrote {os.path.join(docs, 'datasheet.md')} and {len(made)} curves in {img}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
