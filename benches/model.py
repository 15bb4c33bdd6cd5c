"""model: the bench of the power stage's Verilog-A model (model/pa_stage.va).

    python3 benches/model.py

Run by the sign-off tool at each corner as a command bench (signoff/pa.toml):
it includes $SIGNOFF_HEADER (the kit at the corner) and $SIGNOFF_NETLIST (the
cells, pa_core as extracted) in its own decks, works in $SIGNOFF_DIR, and
ngspice loads the model's OSDI library through the run's .spiceinit ([spice]
osdi). Steps, each in its own folder of $SIGNOFF_DIR:

  bias   the transistor chain (pa_top through benches/fixture.inc and
         benches/model_tx.inc): the trim searched on the circuit's own
         comparator, the stage released; its operating point (vcas, the
         main gate, the stage current, the driver's bias current) and an ac
         analysis there: the small-signal gain at 434 and 868 MHz.
  tx868, tx434
         the transistor chain driven at 868 and 434 MHz, at the code that
         the bias run's search found, released (no second search): two records of
         TX_STOP at 10 ps steps (20 ps moved the compress bench's figures by
         0.1 dB), run side by side at TX_OFFSETS_DB about the drive that
         gives +10 dBm at the ac gain, so that the two bracket +10 dBm (a
         third, placed from the nearer, where they do not); the gain there is
         interpolated between the two around it. Length TX_STOP: at tt, 434 MHz, +10 dBm, the output
         power rises 0.005 dB over the first 170 ns and falls back with a
         time constant of about 70 ns (the bias recovering, design notes);
         read at 250 ns its steps were just over the estimate's floor and not
         shrinking, and the record was refused; at 300 ns both steps are under
         it. At 868 MHz the tail is shorter: 250 ns, where the model fault's
         records (slower, design notes) pass too.
  core   pa_core alone (benches/model_core.inc), the extracted netlist, with
         its gate and cascode bias fed by the bench: the gate at the voltage
         that gives 12 mA (a DC search about the chain's gate), the cascode at
         the chain's vcas; the transfer curve, output characteristics at five
         gate offsets, and CORE_AMPLITUDES at 868 MHz into 40 and 80 ohm.
  fit    model/fit.py on those records: the card (.model pa_stage_fit).
  chain  the model chain (benches/model_chain.inc: pa_driver, pa_stage with
         the card, pa_lcl), 20 ps steps (against 10 ps at tt: gain within
         0.01 dB; 40 ps moved the gain by up to 0.03 dB, and its numerical
         scatter failed a settling estimate): an ac analysis (the small-signal
         gain at every frequency), then records of MODEL_STOP (near P1dB the
         gate's DC and the output recover with a time constant of about 70 ns
         at ss_cold; at 250 ns one such record was refused on scatter, at
         300 ns it passes): at 868 and 434 MHz
         two placed about +10 dBm as in the transistor chain; at each of
         P1DB_FREQS a sweep of drives about the one that gives +10 dBm at the
         ac gain (P1DB_STEPS), then two records 0.25 dB either side of the
         drive where the sweep's gain falls 1 dB under the ac gain.

MODEL_P1DB_MHZ, where it is set (`make model-sweeps`, mk/datasheet.mk), gives
the P1dB frequencies in place of P1DB_FREQS: whole MHz, comma-separated,
inside 430-440 and 860-930 MHz, both bands (modelmeas.p1db_bands; anything
else fails the run). The figures p1db_low_dbm and p1db_high_dbm are then the
least over those frequencies. Every run writes model_p1db.dat in its folder:
P1dB, the small-signal gain and whether P1dB's records settled, at each
frequency.

The records that a figure is read from are judged by the RF benches'
settling estimate (post.estimate: three windows of whole periods, a record
more than 0.02 dB from settled is refused). Prints, besides diagnostics:
  p1db_low_dbm, p1db_high_dbm   the least P1dB of the model chain at 430, 435,
                                440 MHz and at 860, 895, 930 MHz
  pae_typ_pct                   PAE of the model chain at +10 dBm, 868 MHz:
                                Pin and the stage's supply (vddpa) from the
                                model chain, the vdd and vcore rails (driver,
                                bias, OTA, DAC, comparator) from the
                                transistor chain's records at +10 dBm, 868 MHz
  agree_db, agree_434_db        |model gain - transistor gain| at +10 dBm,
                                868 and 434 MHz (design review R12)
Exits non-zero, printing no figure, on a failed simulation, a missing or
garbled record, an unsettled record, or a sweep that does not reach its point.

At most five ngspice runs at once (SLOTS): the four transistor records and the
core run side by side, then the model chain's runs; its ngspice runs are
single-threaded ([spice] init). Alone on the machine (a fault's run at tt) the
bench takes about the time of one transistor record and the core, fit and
model chain after it; in a whole sign-off run its processes share the cores
with the other benches, and the CPU time is the same.
"""

import math
import os
import re
import subprocess
import sys
import threading

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "meas"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402
import modelmeas as mm  # noqa: E402
import post  # noqa: E402
import rfmeas as m  # noqa: E402

SLOTS = threading.Semaphore(5)
TIMEOUT = 1800                       # s, one ngspice run

F_AGREE = (868e6, 434e6)
P1DB_FREQS = {"low": (430e6, 435e6, 440e6), "high": (860e6, 895e6, 930e6)}
# Drives of the P1dB sweep, dB about the one giving +10 dBm at the ac gain. The
# model chain expands by about 0.6 dB before it compresses; at tt P1dB lies 7.2
# to 8.5 dB above that drive. From -4 dB the sweep reads a P1dB down to about
# +5 dBm; to +14 dB, up to about 23 dBm.
P1DB_STEPS = (-4, 0, 3, 5, 7, 9, 11, 14)
REFINE_DB = 0.25                     # the two records either side of the crossing

# The transistor records' drives, dB about the one giving +10 dBm at the ac
# gain: the gain at +10 dBm lies within 0.4 dB of the ac gain at every corner
# (compress bench: 0.03-0.38 dB, expansion at 434 MHz; tt: 12.07 dB at
# 11.45 dBm out against 11.62 dB ac), so the two bracket +10 dBm without
# waiting for each other; with the model fault (1 dB less gain at 868 MHz)
# the higher one still lies near +10 dBm, and a third is placed where needed.
TX_OFFSETS_DB = (-0.8, 0.8)
TX_STOP = {868e6: 250e-9, 434e6: 300e-9}    # transistor records: length at each frequency,
TX_KEEP = 75e-9                               # and the end that is written
MODEL_STOP, MODEL_KEEP = 300e-9, 75e-9
# The fit must stand for the core: its residuals (model/fit.py, rms, %) at most
# about 1.5 times the worst of the five corners (|I1| 2.8%, DC current 4.7%,
# output characteristics 4.3%, all at ff_cold).
FIT_BARS = {"rms_amam_pct": 4.0, "rms_idc_pct": 8.0, "rms_iv_pct": 7.0}
CORE_LOADS = (40, 80)
CORE_AMPLITUDES = (0.01, 0.1, 0.2, 0.3, 0.4, 0.5)

TX_SAVED = ("v(src) v(rfin) v(rfout) v(xtop.drain) i(vsig) v(vdd) v(vddpa) v(vcore) "
            "i(vsdd) i(vsddpa) i(vscore)")
MODEL_SAVED = "v(src) v(rfin) v(rfout) v(drain) v(g) i(vsig) v(vdd) v(vddpa) i(vsdd) i(vsddpa)"
TX_SUPPLIES = {"stage": [("vsddpa", "vddpa")], "rails": [("vsdd", "vdd"), ("vscore", "vcore")]}
MODEL_SUPPLIES = {"stage": [("vsddpa", "vddpa")]}

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                   r"can not be reused|Unable to open|Unable to find|no such vector|is not available|"
                   r"out of bounds", re.M)

# the trim search of the compress bench: each bit MSB first, kept unless I_b > I_ref
SEARCH = """let trim = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  alterparam c{$bit} = 1
  reset
  op
  if v(cmp) > 0.5*v(vcore)
    alterparam c{$bit} = 0
  else
    let trim = trim + weight
  end
  let weight = weight / 2
end
print trim
alterparam relon = 1"""


def text_of(name):
    with open(os.path.join(HERE, name)) as stream:
        return stream.read()


def fixture():
    """benches/fixture.inc with its includes (pa_top, the nodesets) made
    absolute, for a deck written in the run's folder."""
    text = text_of("fixture.inc")
    if not re.search(r"^\.include \.\./spice/pa_top\.spice\s*$", text, re.M):
        raise m.MeasureError("benches/fixture.inc does not include ../spice/pa_top.spice as expected")
    return re.sub(r"^\.include (\S+)\s*$",
                  lambda found: f'.include "{os.path.normpath(os.path.join(HERE, found.group(1)))}"', text, flags=re.M)


def deck(title, parts, params, control):
    lines = [f"* {title}", f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    lines += parts
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [".control", "set wr_vecnames", "set wr_singlescale", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(place, name, text):
    """One ngspice run of a deck in its folder; its log's text. A non-zero exit
    or an error in the log fails it."""
    os.makedirs(place, exist_ok=True)
    with open(os.path.join(place, f"{name}.sp"), "w") as stream:
        stream.write(text)
    log_path = os.path.join(place, f"{name}.log")
    with SLOTS, open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, timeout=TIMEOUT)
    with open(log_path, errors="replace") as stream:
        log_text = stream.read()
    found = ERROR.search(log_text)
    if done.returncode != 0 or found:
        raise m.MeasureError(f"run {name} failed (exit {done.returncode}"
                             + (f", '{found.group(0).strip()}'" if found else "") + f"); see {log_path}")
    return log_text


def printed(log_text, names, run):
    """Values that a run printed as 'name = number' (ngspice's print)."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log_text, re.M)
        if not found:
            raise m.MeasureError(f"run {run} printed no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise m.MeasureError(f"run {run}: {name} = {found[-1]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise m.MeasureError(f"run {run}: {name} is not finite")
    return values


def record(place, name):
    return m.read_table(os.path.join(place, name))


def tran_lines(tag, freq, amp, step, stop, keep, saved):
    return [f"alterparam fsig = {freq:.6g}", f"alterparam amp = {amp:.6g}", "reset",
            f"tran {step} {stop:.6g} {stop - keep:.6g}", f"wrdata {tag}.dat {saved}"]


# ---------------------------------------------------------------- transistor chain

def bias_run(folder):
    """Trim search, released operating point and ac gains of the transistor chain."""
    place = os.path.join(folder, "bias")
    control = [SEARCH, "reset", "op",
               "let vcas_v = v(xtop.vcas)", "let vg_v = v(xtop.g)", "let iq_a = -i(vsddpa)",
               "let irails_a = -i(vsdd)",
               "let idrv_a = @m.xtop.xbias.xmv1.msky130_fd_pr__pfet_g5v0d10v5[id]",
               "print vcas_v vg_v iq_a irails_a idrv_a",
               "ac lin 3 434e6 868e6", "wrdata model_tx_ac.dat v(rfout)"]
    text = simulate(place, "bias", deck("model bench: transistor chain, operating point", [fixture(), text_of("model_tx.inc")],
                                        {}, control))
    op = printed(text, ("trim", "vcas_v", "vg_v", "iq_a", "irails_a", "idrv_a"), "bias")
    if not (1.0 < op["vcas_v"] < 3.6 and 0.3 < op["vg_v"] < 1.4 and 5e-3 < op["iq_a"] < 30e-3
            and 10e-6 < op["idrv_a"] < 1e-3):
        raise m.MeasureError(f"bias: operating point out of range: {op}")
    table = record(place, "model_tx_ac.dat")
    op["gss"] = {f: mm.small_signal_gain_db(table, f) for f in F_AGREE}
    return op


def code_params(trim):
    """The trim code that the bias run's search found, bit by bit, and the release:
    the driven records start from the same released operating point without
    searching again (six operating points a run)."""
    code = int(round(trim))
    if not 0 <= code <= 63 or abs(trim - code) > 1e-6:
        raise m.MeasureError(f"bias: the search printed trim = {trim}, not a 6-bit code")
    return {f"c{bit}": (code >> bit) & 1 for bit in range(6)} | {"relon": 1}


def tx_run(folder, freq, tag, avail, trim):
    place = os.path.join(folder, f"tx{freq / 1e6:.0f}")
    control = [f"save {TX_SAVED}",
               *tran_lines(tag, freq, mm.amplitude(avail), "10p", TX_STOP[freq], TX_KEEP, TX_SAVED)]
    simulate(place, tag, deck(f"model bench: transistor chain at {freq / 1e6:g} MHz", [fixture(), text_of("model_tx.inc")],
                              code_params(trim), control))
    return mm.chain_point(record(place, f"{tag}.dat"), freq, TX_SUPPLIES, tag)


def tx_pair(folder, freq, op):
    """Records of the transistor chain about +10 dBm: two at once, TX_OFFSETS_DB
    about the drive that gives +10 dBm at the ac gain, and a third placed from
    the nearer of them (modelmeas.next_drive_db) only where the two do not
    bracket +10 dBm. In drive order."""
    base = 10.0 - op["gss"][freq]
    label = f"{freq / 1e6:.0f}"
    runs = {k + 1: (lambda k=k, offset=offset: tx_run(folder, freq, f"model_tx_{label}_{k + 1}", base + offset,
                                                       op["trim"]))
            for k, offset in enumerate(TX_OFFSETS_DB)}
    points = sorted(parallel(runs).values(), key=lambda p: p["avail_dbm"])
    if not points[0]["pout_dbm"] <= 10.0 <= points[-1]["pout_dbm"]:
        near = min(points, key=lambda p: abs(p["pout_dbm"] - 10.0))
        points.append(tx_run(folder, freq, f"model_tx_{label}_3", near["avail_dbm"] + mm.next_drive_db(near["pout_dbm"]),
                             op["trim"]))
    return sorted(points, key=lambda p: p["avail_dbm"])


def parallel(works):
    """Runs {name: callable} side by side (each ngspice run takes a slot);
    {name: result}, or one MeasureError naming every failure."""
    results, errors = {}, []

    def task(name, work):
        try:
            results[name] = work()
        except (m.MeasureError, OSError, subprocess.TimeoutExpired) as error:
            errors.append(f"{name}: {error}")

    threads = [threading.Thread(target=task, args=item) for item in works.items()]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise m.MeasureError("; ".join(errors))
    return results


# ---------------------------------------------------------------- core alone, fit

def core_run(folder, op):
    place = os.path.join(folder, "core")
    centre = op["vg_v"]
    amplitudes = " ".join(f"{a:g}" for a in CORE_AMPLITUDES)
    loads = " ".join(f"{r:g}" for r in CORE_LOADS)
    vd_top = max(3.6, float(os.environ.get("SIGNOFF_VDD", "3.6")) + 0.2)
    control = [
        f"dc vgate {centre - 0.1:.4f} {centre + 0.1:.4f} 0.001",
        "let imain = i(vid)",
        "meas dc vq_v when imain=12m",
        "print vq_v",
        "wrdata core_dc.dat imain",
        "let vqx = vq_v",
        "alterparam vq = $&vqx",
        "alterparam rb = 1e-3",
        "foreach off 0 0.1 0.2 0.3 0.4",
        "  alterparam voff = $off",
        "  reset",
        f"  dc vfeed 0 {vd_top:.3g} 0.02",
        "  let id2 = i(vid)",
        "  wrdata core_iv_{$off}.dat id2",
        "end",
        "alterparam voff = 0",
        "alterparam rb = 11.5",
        "save v(g) i(vgate) i(vid) v(drain)",
        f"foreach r {loads}",
        "  alterparam rl = $r",
        f"  foreach a {amplitudes}",
        "    alterparam amp = $a",
        "    reset",
        "    tran 10p 37.5n 14n",
        "    wrdata core_rf_{$r}_{$a}.dat v(g) i(vgate) i(vid) v(drain)",
        "  end",
        "end"]
    simulate(place, "core", deck("model bench: pa_core alone", [text_of("model_core.inc")],
                                 {"vcs": f"{op['vcas_v']:.6g}", "vq": f"{centre:.6g}"}, control))
    par = fit.fit(place)
    for name, bar in FIT_BARS.items():
        if not par[name] <= bar:
            raise m.MeasureError(f"fit: {name} {par[name]:.3g} is over its bar {bar:g}: the model does not stand "
                                 "for the core")
    card = os.path.join(place, "card.inc")
    with open(card, "w") as stream:
        stream.write(f"* Generated by model/fit.py from {place}; do not edit.\n")
        stream.write(f".param pa_stage_vgq = {par['Vgq']:.6g}\n")
        stream.write(fit.card(par) + "\n")
    return par, card


# ---------------------------------------------------------------- model chain

def chain_deck(title, card, op, control):
    return deck(title, [f'.include "{card}"', text_of("model_chain.inc")], {"idrv": f"{op['idrv_a']:.6g}"}, control)


def chain_runs(folder, op, card, bands):
    """The model chain: ac gains, +10 dBm pairs at 868 and 434 MHz, P1dB sweeps
    at the frequencies of bands ({"low": (Hz, ...), "high": (Hz, ...)})."""
    place = os.path.join(folder, "chain")
    simulate(place, "model_ac", chain_deck("model bench: model chain, ac", card, op,
                                           ["op", "ac lin 501 430e6 930e6", "wrdata model_ac.dat v(rfout)"]))
    table = record(place, "model_ac.dat")
    freqs = list(F_AGREE) + [f for band in bands.values() for f in band]
    gss = {f: mm.small_signal_gain_db(table, f) for f in freqs}

    def label(freq):
        return f"{freq / 1e6:.0f}"

    def run(name, plan):
        """plan: [(tag, freq, available dBm)]; returns {tag: point}."""
        control = [f"save {MODEL_SAVED}"]
        for tag, freq, avail in plan:
            control += tran_lines(tag, freq, mm.amplitude(avail), "20p", MODEL_STOP, MODEL_KEEP, MODEL_SAVED)
        simulate(place, name, chain_deck(f"model bench: model chain, {name}", card, op, control))
        return {tag: mm.chain_point(record(place, f"{tag}.dat"), freq, MODEL_SUPPLIES, tag) for tag, freq, _ in plan}

    first = [(f"model_{label(f)}_1", f, 10.0 - gss[f]) for f in F_AGREE]
    sweep = [(f"model_p1db_{label(f)}_{k:+d}".replace("+", "p").replace("-", "m"), f, 10.0 - gss[f] + k)
             for band in bands.values() for f in band for k in P1DB_STEPS]
    got = run("model_sweep", first + sweep)
    second = [(f"model_{label(f)}_2", f, drive + mm.next_drive_db(got[tag]["pout_dbm"]))
              for tag, f, drive in first]
    refine = []
    for band in bands.values():
        for f in band:
            points = [got[tag] for tag, freq, _ in sweep if freq == f]
            drive, _ = mm.crossing_drive(points, gss[f])
            refine += [(f"model_p1db_{label(f)}_r{side}", f, drive + sign * REFINE_DB)
                       for side, sign in (("a", -1), ("b", 1))]
    got.update(run("model_refine", second + refine))
    pairs = {f: sorted([got[f"model_{label(f)}_1"], got[f"model_{label(f)}_2"]], key=lambda p: p["avail_dbm"])
             for f in F_AGREE}
    sweeps = {f: [got[tag] for tag, freq, _ in sweep + refine if freq == f]
              for band in bands.values() for f in band}
    return gss, pairs, sweeps


# ---------------------------------------------------------------- the bench

def write_p1db(folder, curve):
    """model_p1db.dat in the run's folder: the model chain's P1dB, its
    small-signal gain and whether the two records that P1dB is read between
    passed the settling estimate (1) or not (0), at each frequency of the
    sweep (for the datasheet's plot and the longer sweeps' table,
    docs/model_sweeps.py). Written before the bench judges its records, so
    that a refused record stands in it as such; the bench then fails."""
    with open(os.path.join(folder, "model_p1db.dat"), "w") as stream:
        stream.write("# model bench: the model chain's output power at 1 dB compression, its small-signal gain, "
                     "and whether its records settled\n")
        stream.write(mm.P1DB_HEADER + "\n")
        for freq, p1db, gss, settled in sorted(curve):
            stream.write(f"{freq / 1e6:.0f} {p1db:.4f} {gss:.4f} {int(settled)}\n")


def measure(folder, bands):
    op = bias_run(folder)

    def model_side():
        par, card = core_run(folder, op)
        return par, chain_runs(folder, op, card, bands)

    # the two frequencies' transistor records and the core (then its fit and the
    # model chain) side by side
    works = {f"tx{f / 1e6:.0f}": (lambda f=f: tx_pair(folder, f, op)) for f in F_AGREE}
    works["model"] = model_side
    results = parallel(works)
    par, (gss_model, model_pairs, sweeps) = results["model"]
    tx = {f: results[f"tx{f / 1e6:.0f}"] for f in F_AGREE}

    figures, judged = {}, []
    for f in F_AGREE:
        label = f"{f / 1e6:.0f}"
        gain_tx, around_tx = mm.gain_at(tx[f])
        gain_model, around_model = mm.gain_at(model_pairs[f])
        judged += around_tx + around_model
        figures[f"gain_tx{label}_db"] = gain_tx
        figures[f"gain_model{label}_db"] = gain_model
        figures[f"gss_tx{label}_db"] = op["gss"][f]
        figures[f"gss_model{label}_db"] = gss_model[f]
        figures["agree_db" if f == 868e6 else f"agree_{label}_db"] = mm.agreement_db(gain_model, gain_tx)
    curve = []
    for band, freqs in bands.items():
        values = {}
        for f in freqs:
            values[f], around = mm.p1db(sweeps[f], gss_model[f])
            judged += around
            figures[f"p1db_{f / 1e6:.0f}_dbm"] = values[f]
            curve.append((f, values[f], gss_model[f], not any(p["unsettled"] for p in around)))
        figures[f"p1db_{band}_dbm"], _ = mm.least(values)
    write_p1db(folder, curve)
    pae, pin, stage, rails = mm.model_pae_pct(model_pairs[868e6], tx[868e6])
    figures.update({"pae_typ_pct": pae, "pae_pin_mw": pin, "pae_stage_mw": stage, "pae_rails_mw": rails})
    figures["settle_db"] = post.settled(judged)
    figures.update({"vcas_v": op["vcas_v"], "vg_chain_v": op["vg_v"], "iq_chain_ma": 1e3 * op["iq_a"],
                    "idrv_ua": 1e6 * op["idrv_a"], "trim": op["trim"], "vgq_fit_v": par["Vgq"],
                    "fit_amam_rms_pct": par["rms_amam_pct"], "fit_idc_rms_pct": par["rms_idc_pct"],
                    "fit_iv_rms_pct": par["rms_iv_pct"]})
    # the figures the rows read first
    order = ["p1db_low_dbm", "p1db_high_dbm", "pae_typ_pct", "agree_db", "agree_434_db"]
    return {name: figures[name] for name in order} | {k: v for k, v in figures.items() if k not in order}


def main(argv):
    if len(argv) != 1:
        print("usage: model.py (run by the sign-off tool: signoff sim signoff/pa.toml model)", file=sys.stderr)
        return 2
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key):
            print(f"model.py: {key} is not set: run this through the sign-off tool", file=sys.stderr)
            return 2
    try:
        bands = mm.p1db_bands(os.environ["MODEL_P1DB_MHZ"]) if "MODEL_P1DB_MHZ" in os.environ else P1DB_FREQS
        figures = measure(os.environ["SIGNOFF_DIR"], bands)
    except (m.MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    return post.print_figures(figures, "model.py")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
