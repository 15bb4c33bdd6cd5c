"""Fit of the power stage's model (model/pa_stage.va) to block records of pa_core.

    python3 model/fit.py FOLDER [--card FILE]

FOLDER holds the records of pa_core alone that the model bench writes
(benches/model.py with benches/model_core.inc; wrdata, wr_vecnames,
wr_singlescale):
  core_dc.dat             the transfer curve at the quiescent drain: the
                          swept gate voltage (v-sweep) and imain
  core_iv_<off>.dat       output characteristic of the stage at a gate
                          offset off (V) from the quiescent point: v-sweep
                          (the drain) and id2
  core_rf_<R>_<amp>.dat   868 MHz, gate amplitude amp (V), load R (ohm):
                          time, v(g), i(vgate), i(vid), v(drain)
Each RF record is read over its last WINDOW periods, and must be settled
there: the drain current's fundamental and its average, each in dB, over
three windows of SETTLE_PERIODS ending at the record's end, are judged by
rfmeas.settle_db (more than 0.02 dB from settled is refused). The windows are
short because the core's bias is ideal: the only tail is the drain feed's
(1-2 ns), none of the slow bias tails that the RF benches' longer windows are
chosen for; the floor under which both steps pass is SETTLE_FLOOR_DB.

What is fitted, in the model's own equations (pa_stage.va):
  Vgq, Iq      from the transfer curve: the gate voltage at 12 mA, and 12 mA
  Cin, Cout, tau
               from the smallest-amplitude records: the gate current's
               quadrature part; the drain current's part in step with
               dV(drain)/dt and the transconductance's lag, told apart by the
               two loads' different drain swings
  Vsat, Vk, lam, Vdq
               the drain limit, from the output characteristics: the current
               against the drain voltage, each curve over its own current at
               the quiescent drain voltage Vdq (the smallest drive's DC drain)
  gm, Ve, Imax, p, q
               the AM-AM and the DC current: on every RF record, the model's
               current evaluated on the record's own gate and drain voltages,
               its fundamental (with Cout's current) against the record's
               fundamental drain current, and its average against the
               record's DC current
Prints 'name = value' in SI units (the parameters of pa_stage; knee_v, the
drain voltage where the fold leaves 95% of the current; then the fit's
residuals in percent: |I1| relative, the DC current against Iq, the output
characteristics against their quiescent-drain current). --card writes an
ngspice .model line with the parameters, and the quiescent gate voltage as
.param pa_stage_vgq for the gate bias of a deck that places the model.
Every missing, garbled or short record raises MeasureError (exit 1): no
parameter has a default.
"""

import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "meas"))
import rfmeas as m  # noqa: E402
from post import F_PAE, IQ_TARGET, PERIODS, named_records  # noqa: E402

F_FIT = F_PAE                 # the AM-AM records are at 868 MHz
WINDOW = PERIODS[F_PAE]       # 20 periods, 23.0 ns: the window the RF benches read
VSM = 0.02                    # V: pa_stage's Vsm, the smoothing of the floor (not fitted)
MIN_AMPLITUDES = 6            # records a load needs for an AM-AM curve
SETTLE_PERIODS = 6            # periods of each of the three windows of the settling check (6.9 ns)
SETTLE_FLOOR_DB = 2e-3        # steps both under this pass: a tail of 50 ns (40 times the drain
                              # feed's) then has at most 0.013 dB to come; the records' own
                              # window-to-window scatter is 1e-4 dB (10 ps steps) to 1e-3 dB
                              # (the tests' records, on scattered steps)
FITTED = ("gm", "Ve", "Imax", "p", "q")
ORDER = ("Vgq", "Iq", "gm", "tau", "Ve", "Imax", "p", "q", "Vsat", "Vk", "lam", "Vdq", "Cin", "Cout")
GRID = 64                     # points a period of the uniform grid the model is evaluated on


# ---------------------------------------------------------------- the model

def gate_current(v, par):
    """The current that the gate asks for (pa_stage.va, i_g), v = V(g) - Vgq."""
    v = np.asarray(v, float)
    x = par["gm"] * par["Ve"] * np.expm1(np.minimum(v / par["Ve"], 40.0))
    return par["Iq"] + np.where(x >= 0, rapp(x, par["Imax"], par["p"]), -rapp(-x, par["Iq"], par["q"]))


def rapp(x, limit, p):
    """x / (1 + (x/limit)^(2p))^(1/(2p)) for x >= 0 (0 elsewhere), in logs so that
    no power overflows while the fit tries a large p."""
    x = np.maximum(np.asarray(x, float), 0.0)
    with np.errstate(divide="ignore"):
        log_ratio = np.log(x / limit)
    return x * np.exp(-np.logaddexp(0.0, 2 * p * log_ratio) / (2 * p))


def drain_factor(vd, par):
    """pa_stage.va's f_d: tanh(max(V(d) - Vsat, 0) / Vk) (1 + lam (V(d) - Vdq)),
    the max smoothed by Vsm."""
    vd = np.asarray(vd, float)
    u = vd - par["Vsat"]
    return np.tanh(0.5 * (u + np.sqrt(u * u + VSM * VSM)) / par["Vk"]) * (1 + par["lam"] * (vd - par["Vdq"]))


def channel_current(vg, vd, par):
    """pa_stage's drain current less its Cout current, vg the lagged gate voltage V(gx)."""
    return gate_current(np.asarray(vg, float) - par["Vgq"], par) * drain_factor(vd, par)


def lagged(v, dt, tau):
    """V(gx) of pa_stage, V(gx) + tau dV(gx)/dt = V(g), in periodic steady state:
    v is one or more whole periods on a uniform grid of step dt, endpoint excluded."""
    spectrum = np.fft.rfft(v)
    w = 2 * math.pi * np.fft.rfftfreq(len(v), dt)
    return np.fft.irfft(spectrum / (1 + 1j * w * tau), len(v))


# ---------------------------------------------------------------- records

def _number(text, what, path):
    try:
        value = float(text)
    except ValueError:
        raise m.MeasureError(f"{path}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise m.MeasureError(f"{path}: {what} {text!r} is not finite")
    return value


def sweep_axis(table, path):
    """The swept variable of a DC record: its first column (wrdata's v-sweep)."""
    names = list(table)
    if not names:
        raise m.MeasureError(f"{path}: no columns")
    return np.real(table[names[0]])


def quiescent(folder):
    """(Vgq, Iq, dc gm) from core_dc.dat: the gate voltage at IQ_TARGET."""
    name, table = named_records(folder, "core_dc.dat")[0]
    vg = sweep_axis(table, name)
    i = np.real(m.column(table, "imain"))
    if np.any(np.diff(vg) <= 0):
        raise m.MeasureError(f"{name}: the gate sweep does not increase")
    k = m.bracket(i, IQ_TARGET, f"{name}: drain current")
    vgq = float(vg[k] + (vg[k + 1] - vg[k]) * (IQ_TARGET - i[k]) / (i[k + 1] - i[k]))
    return vgq, IQ_TARGET, float((i[k + 1] - i[k]) / (vg[k + 1] - vg[k]))


def iv_curves(folder):
    """[(gate offset, drain voltages, currents)] from core_iv_<off>.dat."""
    curves = []
    for name, table in named_records(folder, "core_iv_*.dat"):
        found = re.fullmatch(r"core_iv_(.+)\.dat", name)
        off = _number(found.group(1), "gate offset", name)
        vd = sweep_axis(table, name)
        i = np.real(m.column(table, "id2"))
        if len(vd) < 20 or np.any(np.diff(vd) <= 0):
            raise m.MeasureError(f"{name}: the drain sweep is too short or does not increase")
        curves.append((off, vd, i))
    if len(curves) < 2:
        raise m.MeasureError("core_iv_*.dat: two gate offsets or more are needed")
    return sorted(curves, key=lambda c: c[0])


def rf_records(folder):
    """Every RF record reduced over its last window: a list of dicts with the
    load, the gate amplitude and the waveforms over the window."""
    out = []
    period = 1.0 / F_FIT
    for name, table in named_records(folder, "core_rf_*_*.dat"):
        found = re.fullmatch(r"core_rf_([^_]+)_([^_]+)\.dat", name)
        if not found:
            raise m.MeasureError(f"{name}: not a record name core_rf_<load>_<amplitude>.dat")
        load = _number(found.group(1), "load", name)
        nominal = _number(found.group(2), "amplitude", name)
        t = np.real(m.column(table, "time"))
        vg, ig = np.real(m.column(table, "v(g)")), np.real(m.column(table, "i(vgate)"))
        idr, vd = np.real(m.column(table, "i(vid)")), np.real(m.column(table, "v(drain)"))
        stop, span = t[-1], WINDOW * period
        if stop - span < t[0] - 1e-15:
            raise m.MeasureError(f"{name}: the record is shorter than its {WINDOW}-period window")
        # the window on a uniform grid with both ends: whole periods, so periodic
        grid = np.linspace(stop - span, stop, WINDOW * GRID + 1)
        rec = {
            "name": name, "load": load, "nominal": nominal, "t": grid,
            "vg": np.interp(grid, t, vg), "vd": np.interp(grid, t, vd),
            "vg1": m.phasor(t, vg, F_FIT, stop, WINDOW), "ig1": m.phasor(t, ig, F_FIT, stop, WINDOW),
            "id1": m.phasor(t, idr, F_FIT, stop, WINDOW), "vd1": m.phasor(t, vd, F_FIT, stop, WINDOW),
            "idc": m.average(t, idr, stop - span, stop), "vdc": m.average(t, vd, stop - span, stop),
            "ipeak": float(np.max(idr[t >= stop - span])),
        }
        for what, figure in (("fundamental", lambda a, b: 20 * math.log10(abs(m.phasor(t, idr, F_FIT, b, span=b - a)))),
                             ("average", lambda a, b: 10 * math.log10(m.average(t, idr, a, b)))):
            short = SETTLE_PERIODS * period
            values = [figure(stop - (k + 1) * short, stop - k * short) for k in (2, 1, 0)]
            m.settle_db(*values, floor=SETTLE_FLOOR_DB, what=f"{name}: drain current's {what}")
        rec["amp"] = abs(rec["vg1"])
        if rec["amp"] <= 0 or abs(rec["amp"] / nominal - 1) > 0.05:
            raise m.MeasureError(f"{name}: gate amplitude {rec['amp']:.4g} V is not the {nominal:g} V its name says")
        out.append(rec)
    loads = sorted({r["load"] for r in out})
    if not loads:
        raise m.MeasureError(f"no RF record core_rf_<R>_<amp>.dat in {folder}")
    for load in loads:
        count = sum(r["load"] == load for r in out)
        if count < MIN_AMPLITUDES:
            raise m.MeasureError(f"load {load:g} ohm: {count} amplitudes, fewer than {MIN_AMPLITUDES}")
    return sorted(out, key=lambda r: (r["load"], r["amp"]))


# ---------------------------------------------------------------- fits

def small_signal(records):
    """(Cin, Cout, tau) from the smallest-amplitude record of each load (two loads
    or more): Id1 = G exp(-j atan(w tau)) Vg1 + j w Cout Vd1 with G, tau and Cout
    real, by least squares over the loads, whose different drain swings
    separate the drain's capacitance from the transconductance's lag; Cin from
    the gate current's quadrature part at the lowest load."""
    w = 2 * math.pi * F_FIT
    loads = sorted({r["load"] for r in records})
    if len(loads) < 2:
        raise m.MeasureError("two loads or more are needed to separate Cout from the transconductance's lag")
    small = [min((r for r in records if r["load"] == load), key=lambda r: r["amp"]) for load in loads]
    rows, rhs = [], []
    for r in small:
        for part in (np.real, np.imag):
            rows.append([part(r["vg1"]), part(1j * r["vg1"]), part(1j * w * r["vd1"])])
            rhs.append(part(r["id1"]))
    (g_re, g_im, cout), *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    tau = math.tan(-math.atan2(g_im, g_re)) / w
    cin = -(small[0]["ig1"] / small[0]["vg1"]).imag / w    # i(vgate) flows into the source: the gate takes -i
    if not (cin > 0 and cout > 0 and tau >= 0):
        raise m.MeasureError(f"small-signal records: Cin {cin:.3g} F, Cout {cout:.3g} F, tau {tau:.3g} s "
                             "are not all positive")
    return cin, float(cout), tau


def levenberg(residual, x0, steps=200, what="fit"):
    """Least squares by Levenberg-Marquardt with a forward-difference Jacobian.
    A trial step whose residual overflows is refused as one whose cost grew.
    Returns the parameters; raises MeasureError when it does not converge."""
    x = np.asarray(x0, float)
    r = residual(x)
    cost = float(r @ r)
    lam = 1e-3
    for _ in range(steps):
        jac = np.empty((len(r), len(x)))
        for k in range(len(x)):
            dx = np.zeros_like(x)
            dx[k] = 1e-6 * max(1.0, abs(x[k]))
            jac[:, k] = (residual(x + dx) - r) / dx[k]
        a, g = jac.T @ jac, jac.T @ r
        improved = False
        while lam < 1e12:
            step = np.linalg.solve(a + lam * np.diag(np.diag(a) + 1e-12), -g)
            trial = x + step
            try:
                rt = residual(trial)
                ct = float(rt @ rt)
            except OverflowError:        # a step too long for the model's exponentials:
                ct = math.inf            # a failed trial, as a non-finite cost is
            if np.isfinite(ct) and ct < cost:
                improved = True
                small = cost - ct < 1e-12 * max(cost, 1e-30) or np.max(np.abs(step)) < 1e-9
                x, r, cost, lam = trial, rt, ct, max(lam / 10, 1e-9)
                break
            lam *= 10
        if not improved or small:
            return x
    raise m.MeasureError(f"{what}: no convergence in {steps} steps")


def fit_drain_limit(curves, vdq, floor_guess=0.1):
    """(Vsat, Vk, lam, rms): each output characteristic divided by its own current
    at the quiescent drain voltage vdq, against
    tanh(max(vd - Vsat, 0) / Vk) (1 + lam (vd - vdq)) / tanh(...)|vdq."""
    vds, ratios = [], []
    for off, vd, i in curves:
        at_q = float(np.interp(vdq, vd, i))
        if not at_q > 0:
            raise m.MeasureError(f"output characteristic at {off:g} V: no current at the quiescent drain")
        vds.append(vd)
        ratios.append(i / at_q)
    vd, ratio = np.concatenate(vds), np.concatenate(ratios)

    def shape(x):
        par = {"Vsat": x[0], "Vk": math.exp(x[1]), "lam": x[2], "Vdq": vdq}
        return drain_factor(vd, par) / drain_factor(np.array([vdq]), par)[0]

    def residual(x):
        return shape(x) - ratio
    x = levenberg(residual, [floor_guess, math.log(0.35), 0.01], what="drain limit")
    rms = float(np.sqrt(np.mean(residual(x) ** 2)))
    return float(x[0]), float(math.exp(x[1])), float(x[2]), rms


def predict(rec, par):
    """The model on a record's own gate and drain voltages: (|I1| with Cout's
    current, average current)."""
    t = rec["t"]
    vgx = lagged(rec["vg"][:-1], t[1] - t[0], par["tau"])
    i = channel_current(np.append(vgx, vgx[0]), rec["vd"], par)
    i1 = m.phasor(t, i, F_FIT, t[-1], WINDOW) + 2j * math.pi * F_FIT * par["Cout"] * rec["vd1"]
    return abs(i1), m.average(t, i, t[-1] - WINDOW / F_FIT, t[-1])


def fit_amam(records, fixed, start):
    """gm, Ve, Imax, p, q (log scale) against |I1| (relative) and the DC current
    (against Iq) of every record, from each of the starts (dicts); the best:
    (parameters, relative |I1| errors, DC errors over Iq), one a record."""
    i1 = np.array([abs(r["id1"]) for r in records])
    idc = np.array([r["idc"] for r in records])

    def unpack(x):
        par = dict(fixed)
        par.update({name: math.exp(v) for name, v in zip(FITTED, x)})
        return par

    def residual(x):
        par = unpack(x)
        pred = np.array([predict(r, par) for r in records])
        return np.concatenate([pred[:, 0] / i1 - 1, (pred[:, 1] - idc) / fixed["Iq"]])
    best = None
    for first in start:                  # a few starts: the shape parameters have local minima
        x = levenberg(residual, [math.log(first[name]) for name in FITTED], what="AM-AM")
        res = residual(x)
        if best is None or float(res @ res) < best[0]:
            best = (float(res @ res), x)
    x = best[1]
    par = unpack(x)
    res = residual(x)
    n = len(records)
    return par, res[:n], res[n:]


def fit(folder):
    """All the parameters and the residuals: {name: value}."""
    vgq, iq, gm_dc = quiescent(folder)
    curves = iv_curves(folder)
    records = rf_records(folder)
    lowest = min(r["load"] for r in records)
    # the quiescent drain: the DC drain voltage of the smallest drive at the lowest load
    vdq = min((r for r in records if r["load"] == lowest), key=lambda r: r["amp"])["vdc"]
    vsat, vk, lam, rms_iv = fit_drain_limit(curves, vdq)
    cin, cout, tau = small_signal(records)
    fixed = {"Vgq": vgq, "Iq": iq, "Vsat": vsat, "Vk": vk, "lam": lam, "Vdq": vdq, "Cin": cin, "Cout": cout,
             "tau": tau}
    # Imax starts from the highest current the records reach at the lowest load
    peak = max(r["ipeak"] for r in records if r["load"] == lowest) - iq
    if not peak > 0:
        raise m.MeasureError("the drain current never rises above Iq: no AM-AM to fit")
    starts = [{"gm": gm_dc, "Ve": ve, "Imax": peak, "p": p, "q": 1.0} for ve in (0.15, 0.5) for p in (0.8, 2.0)]
    par, res_i1, res_dc = fit_amam(records, fixed, starts)
    out = {name: par[name] for name in ORDER}
    out.update({
        "knee_v": vsat + vk * math.atanh(0.95),     # where the fold alone leaves 95% of the current
        "gm_dc": gm_dc,
        "rms_amam_pct": 100 * float(np.sqrt(np.mean(res_i1 ** 2))),
        "worst_amam_pct": 100 * float(np.max(np.abs(res_i1))),
        "rms_idc_pct": 100 * float(np.sqrt(np.mean(res_dc ** 2))),
        "worst_idc_pct": 100 * float(np.max(np.abs(res_dc))),
        "rms_iv_pct": 100 * rms_iv, "records": len(records)})
    for name, value in out.items():
        if not math.isfinite(value):
            raise m.MeasureError(f"{name} is not finite")
    return out


def card(par, name="pa_stage_fit"):
    """An ngspice .model line for pa_stage with the fitted parameters."""
    return f".model {name} pa_stage " + " ".join(f"{k}={par[k]:.6g}" for k in ORDER) + f" Vsm={VSM:g}"


def main(argv):
    args = argv[1:]
    card_path = None
    if "--card" in args:
        k = args.index("--card")
        if k + 1 >= len(args):
            print("usage: fit.py FOLDER [--card FILE]", file=sys.stderr)
            return 2
        card_path = args[k + 1]
        del args[k:k + 2]
    if len(args) != 1 or not os.path.isdir(args[0]):
        print("usage: fit.py FOLDER [--card FILE]", file=sys.stderr)
        return 2
    try:
        par = fit(args[0])
    except m.MeasureError as error:
        print(f"fit.py: cannot fit: {error}", file=sys.stderr)
        return 1
    for name, value in par.items():
        print(f"{name} = {value:.6g}")
    if card_path:
        with open(card_path, "w") as stream:
            stream.write(f"* Generated by model/fit.py from {os.path.abspath(args[0])}; do not edit.\n")
            stream.write(f".param pa_stage_vgq = {par['Vgq']:.6g}\n")   # the bias a deck gives the gate
            stream.write(card(par) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
