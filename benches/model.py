#!/usr/bin/env python3
"""model: the behavioural model's parameters from block decks at one corner, and its figures.

Run by signoff as a command bench (`python3 benches/model.py`), once per corner, in $SIGNOFF_DIR, with
the corner's models in $SIGNOFF_HEADER and the leaf cells (ramp core extracted) in $SIGNOFF_NETLIST.
benches/conv.py takes the trim code from the same function (measure + calibrated_code).

Block decks (each its own run folder; up to JOBS at once, one ngspice thread each):
  slope.sp   10-bit at codes 0, 16, 32, ... 240 and 1, 2, 4, 8: the mean slope S10 -> 1/S10 at the
             knots and the low bits' weights; at 255 to check the sum (trim_law_resid_pct); then at
             the 17 codes around the code whose slope lies nearest nominal (the calibration ends
             there); the ramp's shape (bow) and start step at 128.  8-bit at 128: S8 -> the current ratio r8, shape, step.
             10-bit at 128 once more with the die 20 K from the corner's temperature (warmer, or
             cooler at 105 C): the slope's change for review D9's drift figure.
  leak.sp    VRAMP drift from leakage alone, legs off, at trim 0, 128, 255 and 0.1 / 0.35 / 0.6 V.
  th.sp      T/H pedestal at 0.1 / 0.35 / 0.6 V, and VH - VFS with SELFS (the calibration's input).
  cmp.sp     comparator threshold (VRAMP - VH at the strobe, lag included) and the hold node's pull
             at 0.1 / 0.35 / 0.6 V with the 10-bit ramp (with the delay runs), and at 0.35 V with the
             8-bit ramp: two ramp speeds give the preamp's lag tau and the static offset,
             off10 = off_s + S10 tau and off8 = off_s + S8 tau (four phases each, 0.12 mV steps).
  cmp_noise.sp, ramp_noise.sp, th_noise.sp: input-referred noise estimates from .noise.
Then the model (model/shram_model.py) runs the controller's calibration search (model/shram_cal.py)
with noise draws of the estimated sigma (fixed seed), at slopes swept across one trim step (review
D5: every alignment of the trim grid with the target), and prints the worst full-scale error, INL and
DNL over the sweep, and the ENOB at the corner's own slope.
"""
import concurrent.futures as cf
import fcntl
import glob
import hashlib
import json
import math
import os
import re
import sys
from dataclasses import asdict, replace

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import conv  # noqa: E402
import measure as m  # noqa: E402
import shram_cal  # noqa: E402
from shram_model import (LEAK_CODES, LEVELS, LOW_BITS, T_CLK, TRIM_KNOTS, VZ,  # noqa: E402
                         Model, Params, lsb)

JOBS = 4                     # ngspice runs at once (each one thread, its own folder)
SWEEP = 16                   # slopes across one trim step (D5)
BOLTZMANN = 1.380649e-23
D9_STEP_K = 20               # K: review D9's temperature step from the calibration, toward the range's inside
T_MAX_C = 105                # C: the top of the specified temperature range
TRACK_READINGS = 8           # tracking readings after the temperature step (review D9)
SEED = 20261224              # noise draws of the calibration frames and the ENOB sine
FIT_SKIP = 12 * T_CLK        # s: the ramp's shape is fitted after its start step has settled
CMP_CMS = "foreach c 0.10 0.35 0.60\n"
CMP_PHASES = "foreach ph 0 1 2 3 4 5 6 7\n"
CMP_PARAMS = ".param cm=0.35 ph=0 tsk0=1.22u tk0=10u tk1=11u mode8=0\n.csparam dlyrun = 1\n"
TAGS = {0.1: "cm010", 0.35: "cm035", 0.6: "cm060"}



# ---- block decks ------------------------------------------------------------------------------
def slope_record(deck, name):
    """Run a slope deck in its own folder `name`; its VRAMP record (t, [v])."""
    d, _ = conv.run(deck, name)
    return m.read_wrdata(os.path.join(d, "slope.dat"), 1)


def slope_job(code, mode8):
    return slope_record(conv.slope_deck(code, mode8), f"slope{8 if mode8 else 10}_t{code:03d}")


def corner_temp():
    """C: the corner's temperature as signoff gives it."""
    return float(os.environ.get("SIGNOFF_TEMP", "27"))


def d9_temp():
    """C: the die temperature of review D9's record, D9_STEP_K from this corner's own, warmer unless
    that leaves the specified range."""
    t = corner_temp()
    return t + D9_STEP_K if t + D9_STEP_K <= T_MAX_C else t - D9_STEP_K


def d9_slope_deck():
    """The slope deck at code 128, 10-bit, with its temperature set to d9_temp() in its control block."""
    deck = conv.slope_deck(128, 0)
    anchor = ".control\nset num_threads=1\n"
    if anchor not in deck:
        raise conv.BenchError("benches/slope.sp: its control block no longer starts with 'set num_threads=1'")
    return deck.replace(anchor, anchor + f"set temp = {d9_temp():g}\n")


def d9_slope_job():
    return slope_record(d9_slope_deck(), "slope10_t128_d9")


def leak_job(code):
    _, log = conv.run(conv.deck_from("leak.sp", ".param trim=128\n", f".param trim={code}\n"), f"leak_t{code:03d}")
    return [conv.figure(log, f"drift_uv_us_v{round(v * 100):03d}") for v in LEVELS]


def cmp_job(cm, mode8):
    deck = conv.deck_from("cmp.sp", CMP_CMS, f"foreach c {cm:.2f}\n")
    deck = deck.replace(CMP_PHASES, "foreach ph 0 2 4 6\n")
    if CMP_PARAMS not in deck:
        raise conv.BenchError("benches/cmp.sp: its parameter lines have changed")
    deck = deck.replace(CMP_PARAMS, CMP_PARAMS.replace("mode8=0", f"mode8={mode8}")
                        .replace("dlyrun = 1", f"dlyrun = {0 if mode8 else 1}"))
    _, log = conv.run(deck, f"cmp{8 if mode8 else 10}_{TAGS[cm]}")
    tag = TAGS[cm]
    out = {"off": conv.figure(log, f"offset_mv_{tag}") * 1e-3, "pull": conv.figure(log, f"vh_pull_mv_{tag}") * 1e-3}
    if not mode8:
        out["delay"] = conv.figure(log, f"delay_ns_{tag}") * 1e-9
    return out


def plain_job(bench, names):
    _, log = conv.run(conv.deck_from(bench, "\n", "\n"), bench[:-3])
    return [conv.figure(log, n) for n in names]


def ramp_noise_job():
    """benches/ramp_noise.sp at code 128: (rms error at the full-scale crossing in uV, C in F)."""
    d, _ = conv.run(conv.deck_from("ramp_noise.sp", "\n", "\n"), "ramp_noise")
    f, (asd,) = m.read_wrdata(os.path.join(d, "ramp_noise.dat"), 1)
    t, (v,) = m.read_wrdata(os.path.join(d, "ramp_noise_ramp.dat"), 1)
    c = m.cap_from_ramp(t, v, m._number_in_file(os.path.join(d, "ramp_noise_i.txt"), "ramp current"))
    return m.ramp_noise_uv(f, asd, c), c


def ramp_shape(t, v, slope):
    """(shape, v_step) of one slope run: a cubic V(t) fitted after the start step has settled gives
    the local slope; shape(V) = local / slope - 1 as a cubic in V; v_step = V(0) - VZ."""
    t = np.asarray(t) - t[0]                    # the run's record starts as the reset opens
    tw, vw = m._window(t, v, m.V_LO, m.V_HI)
    keep = tw >= FIT_SKIP
    if keep.sum() < 20:
        raise m.MeasureError("too few ramp samples after the start step")
    fit = np.polynomial.Polynomial.fit(tw[keep], vw[keep], 3)
    tv = np.linspace(tw[keep][0], tw[-1], 200)
    shape = np.polynomial.polynomial.polyfit(fit(tv), fit.deriv()(tv) / slope - 1.0, 3)
    return tuple(shape), float(fit(0.0)) - VZ


def run_decks():
    """Run the block decks at this corner, JOBS at once; the first failure raises."""
    jobs = {("cmp", v, 0): (cmp_job, v, 0) for v in LEVELS}          # the longest first
    jobs[("cmp", 0.35, 1)] = (cmp_job, 0.35, 1)
    jobs.update({("slope", c, 0): (slope_job, c, 0) for c in TRIM_KNOTS + LOW_BITS + (255,)})
    jobs[("slope", 128, 1)] = (slope_job, 128, 1)
    jobs[("slope_d9",)] = (d9_slope_job,)
    jobs.update({("leak", c): (leak_job, c) for c in LEAK_CODES})
    jobs[("th",)] = (plain_job, "th.sp", ["pedestal_0p1_lsb", "pedestal_0p35_lsb", "pedestal_0p6_lsb", "vfs_err_lsb"])
    jobs[("cmp_noise",)] = (plain_job, "cmp_noise.sp", ["noise_uv"])
    jobs[("ramp_noise",)] = (ramp_noise_job,)
    jobs[("th_noise",)] = (plain_job, "th_noise.sp", ["th_noise_uv"])
    with cf.ThreadPoolExecutor(JOBS) as ex:
        fut = {k: ex.submit(f, *a) for k, (f, *a) in jobs.items()}
        # second round: the codes around the target, from the first round's law
        first = {c: fut[("slope", c, 0)].result() for c in TRIM_KNOTS + LOW_BITS}
        law = Model(replace(Params(), **trim_law({c: m.ramp_fit(t, v)[0] for c, (t, (v,)) in first.items()})))
        near = min(range(256), key=lambda c: abs(law.s10(c) / m.nominal_slope(10) - 1))
        for c in near_codes(near):
            fut.setdefault(("slope", c, 0), ex.submit(slope_job, c, 0))
        return {k: f.result() for k, f in fut.items()}


def near_codes(c):
    """The 17 codes around c (within 0..255), where the calibration search ends."""
    lo = min(max(c - 8, 0), 255 - 16)
    return tuple(range(lo, lo + 17))


def trim_law(s10):
    """Params fields of the trim law from mean 10-bit slopes {code: V/s}: knots, low bits, and every
    other code measured outright."""
    inv_s = tuple(1.0 / s10[c] for c in TRIM_KNOTS)
    w_low = tuple(1.0 / s10[c] - inv_s[0] for c in LOW_BITS)
    at = tuple((c, 1.0 / s10[c]) for c in sorted(s10) if c not in TRIM_KNOTS + LOW_BITS)
    return dict(inv_s=inv_s, w_low=w_low, inv_at=at)


def params_from(r):
    """The model's Params and the block figures it prints, from the decks' results r (run_decks)."""
    s10 = {k[1]: m.ramp_fit(r[k][0], r[k][1][0])[0] for k in r if k[0] == "slope" and k[2] == 0}
    law = trim_law(s10)
    inv_s, w_low = law["inv_s"], law["w_low"]
    t, (v,) = r[("slope", 128, 0)]
    shape10, step10 = ramp_shape(t, v, s10[128])
    t, (v,) = r[("slope", 128, 1)]
    s8, _, _ = m.ramp_fit(t, v)
    shape8, step8 = ramp_shape(t, v, s8)
    leak = tuple(tuple(r[("leak", c)]) for c in LEAK_CODES)       # uV/us = V/s
    d128 = float(np.mean(leak[1]))
    r8 = (s8 - d128) / (s10[128] - d128)

    off10 = [r[("cmp", v, 0)]["off"] + r[("cmp", v, 0)]["pull"] for v in LEVELS]
    off8 = r[("cmp", 0.35, 1)]["off"] + r[("cmp", 0.35, 1)]["pull"]
    tau = (off8 - off10[1]) / (s8 - s10[128])
    if not 0.0 <= tau <= 3 * T_CLK:
        raise conv.BenchError(f"preamp lag {tau * 1e9:.3g} ns from the two ramp speeds is not plausible")
    off_s = [o - s10[128] * tau for o in off10]
    ped = [x * lsb(10) for x in r[("th",)][:3]]
    vh_levels = [v + p for v, p in zip(LEVELS, ped)]
    (n_cmp,), (n_th,) = r[("cmp_noise",)], r[("th_noise",)]
    # the ramp's noise and reset kT/C at the calibrated capacitance, C = I / S_nom (C at code 128
    # times S10(128) / S_nom): the charge noise is the deck's, the capacitance the calibrated one
    n_ramp, c128 = r[("ramp_noise",)]
    c_cal = c128 * s10[128] / m.nominal_slope(10)
    n_ramp *= c128 / c_cal
    n_reset = 1e6 * math.sqrt(BOLTZMANN * (273.15 + corner_temp()) / c_cal)
    p = Params(corner=os.environ.get("SIGNOFF_CORNER", "?"), r8=r8, **law,
               shape10=shape10, shape8=shape8, v_step10=step10, v_step8=step8, leak=leak,
               off=tuple(np.polynomial.polynomial.polyfit(vh_levels, off_s, 2)), tau=tau,
               delay=max(r[("cmp", v, 0)]["delay"] for v in LEVELS),
               ped=tuple(np.polynomial.polynomial.polyfit(LEVELS, ped, 2)),
               ped_fs=r[("th",)][3] * lsb(10),
               sig_cmp=n_cmp * 1e-6, sig_ramp=n_ramp * 1e-6, sig_th=n_th * 1e-6, sig_reset=n_reset * 1e-6)
    figs = {f"slope_t{c:03d}_err_pct": 100 * (s10[c] / m.nominal_slope(10) - 1) for c in (0, 128, 255)}
    figs["slope8_t128_err_pct"] = 100 * (s8 / m.nominal_slope(8) - 1)
    t, (v,) = r[("slope_d9",)]
    figs["d9_temp_c"] = d9_temp()
    figs["d9_slope_change_pct"] = 100 * (m.ramp_fit(t, v)[0] / s10[128] - 1)
    line = np.interp(TRIM_KNOTS, (0, 255), (inv_s[0], 1.0 / s10[255]))
    figs["trim_law_bend_pct"] = 100 * float(np.max(np.abs(np.array(inv_s) / line - 1)))
    figs["trim_law_resid_pct"] = 100 * (s10[255] * (inv_s[-1] + sum(w_low)) - 1)
    figs.update({f"offset_mv_{TAGS[v]}": 1e3 * o for v, o in zip(LEVELS, off10)})
    figs["offset8_mv_cm035"] = 1e3 * off8
    figs["tau_ns"] = tau * 1e9
    figs.update({f"delay_ns_{TAGS[v]}": 1e9 * r[("cmp", v, 0)]["delay"] for v in LEVELS})
    figs.update({f"leak_uv_us_t{c:03d}_v{round(v * 100):03d}": leak[i][j]
                 for i, c in enumerate(LEAK_CODES) for j, v in enumerate(LEVELS)})
    figs.update(noise_cmp_uv=n_cmp, noise_ramp_uv=n_ramp, noise_th_uv=n_th, noise_reset_uv=n_reset,
                noise_uv=1e6 * p.sigma)
    return p, figs


RUNS = os.path.join(conv.ROOT, "build", "model_runs")   # deck results shared by the benches of a corner
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)", re.M | re.I)


def spice_files(path, root=conv.ROOT):
    """A SPICE file and the project files it includes (recursively); the kit's files are named by
    the header and left out."""
    out, todo = [], [path]
    while todo:
        f = todo.pop()
        if f in out:
            continue
        out.append(f)
        with open(f) as fh:
            text = fh.read()
        for inc in INCLUDE.findall(text):
            inc = inc.replace("$ROOT", root)
            if os.path.abspath(inc).startswith(os.path.abspath(root) + os.sep):
                todo.append(inc)
    return out


def inputs_key(root=conv.ROOT):
    """A digest of everything the block decks' results depend on: the corner, its models header and
    cells as signoff gives them, the project's netlists, decks and the code that reads them."""
    h = hashlib.sha256()
    for name in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED"):
        h.update(f"{name}={os.environ.get(name, '')}\n".encode())
    named = [("header", conv.env("SIGNOFF_HEADER")), ("netlist", conv.env("SIGNOFF_NETLIST"))]
    files = set()
    for _, f in named:
        files.update(spice_files(f, root)[1:])
    for pattern in ("netlist/*.spice", "build/kitcells.spice", "benches/*.sp", "benches/*.inc",
                    "benches/*.py", "model/*.py"):
        files.update(glob.glob(os.path.join(root, pattern)))
    named += [(os.path.relpath(f, root), f) for f in sorted(files)]
    for label, f in named:
        with open(f, "rb") as fh:
            text = fh.read()
        if not f.endswith(".py"):            # a SPICE comment line changes no result (signoff's
            text = re.sub(rb"(?m)^\*.*\n", b"", text)   # cells file names its bench in one)
        h.update(label.encode() + b"\0" + text + b"\0")
    return h.hexdigest()[:20]


def measure():
    """Params and block figures at this corner.  The model bench and the conversion benches (conv8,
    conv10, calibrate) of one corner need the same decks: the first to get here runs them in its own
    folder and leaves its results under build/model_runs, keyed by inputs_key(); a bench at the same
    corner with the same inputs waits on the lock and takes them (it prints whose they are); when
    the first failed, the next runs the decks itself."""
    os.makedirs(RUNS, exist_ok=True)
    key = inputs_key()
    path = os.path.join(RUNS, key + ".json")
    with open(os.path.join(RUNS, key + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.exists(path):
            with open(path) as fh:
                d = json.load(fh)
            print(f"model: block decks' results taken from {d['dir']} (same corner and inputs, {key})")
            return Params.from_dict(d["params"]), d["figs"]
        p, figs = params_from(run_decks())
        with open(path + ".tmp", "w") as fh:
            json.dump(dict(dir=conv.env("SIGNOFF_DIR"), params=asdict(p), figs=figs), fh)
        os.replace(path + ".tmp", path)
        print(f"model: block decks run here ({key})")
        return p, figs


# ---- the model's figures ---------------------------------------------------------------------
def scaled(p, k):
    """The same corner with every code's slope times k (the current times k)."""
    return replace(p, inv_s=tuple(x / k for x in p.inv_s), w_low=tuple(x / k for x in p.w_low),
                   inv_at=tuple((c, x / k) for c, x in p.inv_at))


def fs_frame(model, rng):
    """A full-scale frame of the model for model/shram_cal.py: the crossing of VFS at the frame's
    code with its own noise draw of the estimated sigma."""
    sigma = model.p.sigma

    def frame(code, falling):
        n = rng.normal(0.0, sigma) if sigma > 0 else 0.0
        return shram_cal.trip(model.crossing_fs(code) + n * model.counts_per_volt(code), falling)
    return frame


def calibrate(model, rng, prev_trim=128):
    """The controller's search (model/shram_cal.py) on the model: (trim, cal_err)."""
    trim, err, _ = shram_cal.calibrate(fs_frame(model, rng), prev_trim)
    return trim, err


def drift(p, change_pct, seed=SEED):
    """Review D9: full-scale error after the die moves to d9_temp() from the calibration, with the
    calibration's code kept and after TRACK_READINGS tracking readings (model/shram_cal.py).  Every
    code's slope moves by change_pct, the slope deck's change at code 128 between the two
    temperatures (the trim array's MIM units are taken to move with it).  (trim, fs kept, trim
    tracked, fs tracked)."""
    rng = np.random.default_rng(seed)
    trim, err, info = shram_cal.calibrate(fs_frame(Model(p), rng), 128)
    hot = Model(scaled(p, 1.0 + change_pct / 100))
    tracked = trim
    for _ in range(TRACK_READINGS):
        tracked, _ = shram_cal.track(fs_frame(hot, rng), tracked, None if err else info["step8"])
    return trim, hot.linearity(trim)[2], tracked, hot.linearity(tracked)[2]


def calibrated_code(p, seed=SEED):
    """The model's calibration at this corner's own slope: (trim code, cal_err); on CAL_ERR the
    code is the previous one (128), as the controller keeps it."""
    return calibrate(Model(p), np.random.default_rng(seed))


def evaluate(p, seed=SEED):
    """Worst full-scale error, INL and DNL over slopes swept across one trim step; ENOB at k = 1."""
    base = Model(p)
    c0, err0 = calibrated_code(p, seed)
    step = base.unit_step(c0)                   # relative slope change of one code near c0
    rng = np.random.default_rng(seed)
    rows = []
    for j in range(SWEEP):
        k = 1.0 + step * (j / SWEEP - 0.5)
        mk = Model(scaled(p, k))
        trim, err = calibrate(mk, rng)
        inl, dnl, fs = mk.linearity(trim)
        rows.append((k, trim, err, fs, float(np.max(np.abs(inl))), float(np.max(np.abs(dnl)))))
    return c0, err0, rows, base.enob(c0, seed=seed)


def worst(values):
    """The value of largest magnitude (its sign kept)."""
    return max(values, key=abs)


def main():
    p, figs = measure()
    # the corner's parameters, for the datasheet's plots (benches/plot_model.py); nothing reads them back
    with open(os.path.join(conv.env("SIGNOFF_DIR"), "model_params.json"), "w") as fh:
        json.dump(asdict(p), fh, indent=1)
    c0, err0, rows, enob = evaluate(p)
    for name, v in figs.items():
        print(f"{name} = {v:.5g}")
    for k, trim, err, fs, inl, dnl in rows:
        print(f"sweep: slope x {k:.5f}: trim {trim}{' CAL_ERR' if err else ''}, "
              f"full-scale error {fs:+.3f} LSB, INL {inl:.3f} LSB, DNL {dnl:.3f} LSB")
    print(f"cal_code = {c0}")
    print(f"cal_err = {int(err0)}")
    print(f"cal_errors_in_sweep = {sum(r[2] for r in rows)}")
    print(f"fs_err_lsb = {worst([r[3] for r in rows]):.4g}")
    print(f"inl_lsb = {max(r[4] for r in rows):.4g}")
    print(f"dnl_lsb = {max(r[5] for r in rows):.4g}")
    print(f"enob_bits = {enob:.4g}")
    trim, fs_kept, tracked, fs_tracked = drift(p, figs["d9_slope_change_pct"])
    print(f"D9, die at {figs['d9_temp_c']:g} C, {D9_STEP_K} K from its calibration's: slope "
          f"{figs['d9_slope_change_pct']:+.3f} %, code {trim} kept, full-scale error {fs_kept:+.2f} LSB; "
          f"after {TRACK_READINGS} tracking readings code {tracked}, {fs_tracked:+.2f} LSB")
    print(f"drift20k_fs_err_lsb = {fs_kept:.4g}")
    print(f"drift20k_tracked_fs_err_lsb = {fs_tracked:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (conv.BenchError, m.MeasureError, ValueError) as e:
        print(f"model.py: {e}", file=sys.stderr)
        sys.exit(1)
