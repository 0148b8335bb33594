#!/usr/bin/env python3
"""SHRAM controller bench: rtl/shram_ctrl.sv in Icarus against the behavioural model.

For each case this writes a case file (the model's crossing tables x(code) for the case's input,
10-bit and 8-bit, and for VFS, with counts per volt, over all 256 trim codes, before and after an
optional drift; the noise draws, one per full-scale frame in order; a stuck comparator; the
expected frame order, full-scale frames, calibration result and conversions, computed by
model/shram_model.py and model/shram_cal.py), compiles benches/ctrl_bench.sv with the RTL and the
kit's Verilog models of the clock-gate cells, runs it once a case, and checks what it printed.
Python also checks that each case's expectation is the design's intent (the model's answer is the
one the case is there to show).

    python3 benches/ctrl_bench.py [CASE ...]

Runs in $SIGNOFF_DIR when set, else build/helper_ctrl/ctrl_bench.  Prints every check, the failing
ones again by name, and `failures = N` last.  Exits non-zero when the compile or a run fails, a case
reaches its clock-count limit, or the output cannot be parsed.  Seeds are fixed.
"""
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
from shram_model import T_CLK, VZ, Model, Params  # noqa: E402
import shram_cal as sc                            # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KITV = os.path.join(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
SOURCES = ["benches/ctrl_bench.sv", "rtl/shram_ctrl.sv", "rtl/shram_sclk.sv"]
SIGMA = 115e-6          # V rms: the input-referred noise budget (architecture section 4)


class BenchError(Exception):
    """The bench could not run or its output could not be read."""


@dataclass
class Case:
    name: str
    scenario: str               # conv idle cal cal8 track trimwrite mode idle_mode en
    why: str                    # the review item it shows
    mode8: int = 0
    trim0: int = 128            # written through trim_we before en
    stuck: int = 0              # 1: CMP stuck high, 2: stuck low, 3: low from the 13th full-scale frame
    track_n: int = 0
    nconv: int = 0              # conversions the scenario collects
    param: int = 0              # trimwrite: the code written mid-frame; track: 8 = to 8-bit mid-way
    model: dict = field(default_factory=dict)   # Params.nominal keywords
    place: tuple = None         # (code, x): slope scale that puts code's full-scale crossing at x
    drift: tuple = None         # after the first cal_done, the calibrated code's crossing moves:
                                # ("steps", n) by n trim steps, ("x", x) to x (tracking cases)
    vin: float = 0.35
    x_target: float = None      # choose vin so that x(vin, trim0) lands here
    sigma: float = 0.0
    seed: int = 1
    intent: object = None       # f(expectation) -> (ok, saw, wanted)


# ---- intent of the cases ---------------------------------------------------------------------
def conv_is(code, ovr, unr):
    def f(e):
        got = {c[:3] for c in e["conv"]}
        return got == {(code, ovr, unr)}, f"conversions {sorted(got)}", f"{code}/{ovr}/{unr}"
    return f


def conv_at_edge0(code, ovr, unr):
    """The conversions read as asked, and the ramp's first strobe (edge 0) trips: the case is decided
    by the hold strobe at edge -1 (review D7), not by a trip at edge 0."""
    def f(e):
        ok, saw, want = conv_is(code, ovr, unr)(e)
        col = 1 if e["case"].mode8 else 0
        x = e["rows"][0][e["case"].trim0][col]
        return ok and x < 0, f"{saw}; x {x:.3f}, below {e['below']}", f"{want}; x < 0"
    return f


def cal_fails(prev):
    def f(e):
        trim, err = e["cal"]
        return bool(err) and trim == prev, f"trim {trim} cal_err {err}", f"trim {prev} cal_err 1"
    return f


def cal_nearest(e):
    """Success on the code whose model crossing lies nearest edge 1024."""
    trim, err = e["cal"]
    x = e["xfs"][0]
    best = int(np.argmin([abs(v - 1024) for v in x]))
    return (not err and trim == best,
            f"trim {trim} cal_err {err} (x {x[trim]:.3f})", f"trim {best} (x {x[best]:.3f}) cal_err 0")


def cal_r1(e):
    """The upper final code trips past edge 1025, inside the 1030-clock window, and the
    calibration succeeds."""
    ok, saw, want = cal_nearest(e)
    lo, hi = e["info"]["codes"]
    ks = [k for code, _, k in e["info"]["frames"][8:] if code == hi]
    late = all(k is not None and 1026 <= k <= sc.LAST_RISE for k in ks)
    return ok and late, f"{saw}; code {hi} trips {ks}", f"{want}; code {hi} trips in 1026..1029"


def cal_r2(e):
    """The kept code crosses 0.1 count from edge 1024; noise on; still kept."""
    ok, saw, want = cal_nearest(e)
    x = e["xfs"][0][e["cal"][0]]
    near = abs(abs(x - 1024) - 0.1) < 0.01
    return ok and near, f"{saw}; M {e['info']['m8']} eighths", f"{want} at 0.1 count from 1024"


def track_steps(steps):
    def f(e):
        got = [t - f for f, t in zip([e["cal"][0]] + e["track"][:-1], e["track"])]
        return got == steps, f"trim steps {got} (trims {e['track']})", f"trim steps {steps}"
    return f


def conv_trims(trims):
    def f(e):
        got = [c[3] for c in e["conv"]]
        return got == trims, f"trims {got}", f"trims {trims}"
    return f


def cal_wide(e):
    """The crossing falls mid-step at ss_cold: the kept code lies more than a count from edge 1024,
    and the 2-count rule keeps it."""
    ok, saw, want = cal_nearest(e)
    dev = e["info"]["dev8"]
    return ok and dev > 8, f"{saw}; |M - 8192| {dev} eighths", f"{want}; |M - 8192| over 8 eighths"


def track_inside_band(e):
    """No step, although no reading sat on edge 1024 (a rule without the dead band would step)."""
    ok, saw, want = track_steps([0] * len(e["track"]))(e)
    off = [t - 8192 for t in e["track_t8"]]
    return ok and all(o != 0 for o in off), f"{saw}; T - 8192 {off} eighths", f"{want}; T - 8192 nonzero"


def no_tracking(e):
    cal_frames = 16 if e["cal"][0] >= 0 else 0
    n_fs = sum(ch in "RF" for ch in e["seq"]) - cal_frames
    return n_fs == 0 and not e["track"], f"{n_fs} tracking frames", "0 tracking frames"


def cal_pinned(e):
    """The search ends at the trim's end, and only the pin rule refuses: the nearer final code lies
    within 2 counts of edge 1024 and every final frame tripped."""
    ok, saw, want = cal_fails(e["case"].trim0)(e)
    info = e["info"]
    alone = info["pinned"] and not info["miss"] and info["dev8"] <= sc.R2_MAX8
    return ok and alone, f"{saw}; search {info['search']}, |M - 8192| {info['dev8']}", \
        f"{want}; search pinned, |M - 8192| within 16"


def cal_miss_only(e):
    """The upper code's final frames do not trip: cal_err by the no-trip rule alone (the lower code's
    mean lies within 2 counts and the search is not pinned)."""
    ok, saw, want = cal_fails(e["case"].trim0)(e)
    info = e["info"]
    m_lo = info["m8"][0]
    alone = info["miss"] and not info["pinned"] and abs(m_lo - 8192) <= sc.R2_MAX8
    return ok and alone, f"{saw}; search {info['search']}, miss {info['miss']}, M lo {m_lo}", \
        f"{want}; search inside 1..254, miss True, M lo within 16 of 8192"


def track_band_edge(e):
    """The reading lies more than half a step but not more than half a step plus a quarter count from
    edge 1024: no step (R3's quarter count)."""
    ok, saw, want = track_steps([0] * len(e["track"]))(e)
    step8 = e["info"]["step8"]
    off = [t - 8192 for t in e["track_t8"]]
    edge = all(step8 < 2 * abs(o) <= step8 + 4 for o in off)
    return ok and edge, f"{saw}; T - 8192 {off}, step {step8} eighths", \
        f"{want}; |T - 8192| over step/2, at most step/2 + 2"


def cal_quarter(e):
    """The -1/4 count decides: the means without it, 2 (r1 + r2 + f1 + f2), lie equally far from
    8192, with it the upper code (the truly nearer one) is nearer."""
    ok, saw, want = cal_nearest(e)
    m_lo, m_hi = e["info"]["m8"]
    raw_tie = abs(m_lo + 2 - 8192) == abs(m_hi + 2 - 8192)
    hi = e["cal"][0] == e["info"]["codes"][1]
    return ok and raw_tie and hi, f"{saw}; M {e['info']['m8']}", f"{want}; the upper code, raw means tied"


def first_conv_new_range(e):
    """Every conversion, the first included, is one of the range asked for with start; the input's
    code in the range left behind differs, so a first result from that range is caught."""
    got = [c[0] for c in e["conv"]]
    old = e["conv_old"][0]
    ok = len(set(got)) == 1 and got[0] != old
    return ok, f"codes {got}, {old} in the range left", "one code, not the code in the range left"


def ok_cal(e):
    trim, err = e["cal"]
    return not err, f"trim {trim} cal_err {err}", "cal_err 0"


CASES = [
    Case("conv_trip1023", "conv", "D6", x_target=1022.6, nconv=2, intent=conv_is(1022, 0, 0)),
    Case("conv_trip1024", "conv", "D6", x_target=1023.6, nconv=2, intent=conv_is(1023, 0, 0)),
    Case("conv_trip1025", "conv", "D6", x_target=1024.6, nconv=2, intent=conv_is(1023, 0, 0)),
    Case("conv_trip1100", "conv", "D6", x_target=1099.6, nconv=2, intent=conv_is(1023, 1, 0)),
    Case("conv_no_trip", "conv", "D6", stuck=2, nconv=2, intent=conv_is(1023, 1, 0)),
    Case("conv_below_0v1", "conv", "D7", vin=0.09, nconv=2, intent=conv_is(0, 0, 1)),
    Case("conv_above_0v6", "conv", "D7", vin=0.62, nconv=2, intent=conv_is(1023, 1, 0)),
    Case("conv8_below_0v1", "conv", "D7", mode8=1, vin=0.09, nconv=2, intent=conv_is(0, 0, 1)),
    Case("conv8_above_0v6", "conv", "D7", mode8=1, vin=0.62, nconv=2, intent=conv_is(255, 1, 0)),
    # a lag of a tenth of a clock: 0.1 mV above 0.1 V the first ramp strobe trips, and the hold strobe
    # keeps it in range; 0.1 mV below, the hold strobe flags it
    Case("conv8_just_above_0v1", "conv", "D7", mode8=1, vin=0.1001, model=dict(tau=0.1 * T_CLK), nconv=2,
         intent=conv_at_edge0(0, 0, 0)),
    Case("conv_just_below_0v1", "conv", "D7", vin=0.0999, model=dict(tau=0.1 * T_CLK), nconv=2,
         intent=conv_at_edge0(0, 0, 1)),
    Case("conv8_trip256", "conv", "D6", mode8=1, x_target=255.6, nconv=2, intent=conv_is(255, 0, 0)),
    Case("cal_ideal", "cal", "D5", nconv=1, intent=cal_nearest),
    Case("cal_slope_065", "cal", "D8", trim0=77, model=dict(slope_scale=0.65), intent=cal_fails(77)),
    Case("cal_slope_140", "cal", "D8", trim0=77, model=dict(slope_scale=1.40), intent=cal_fails(77)),
    Case("cal_stuck_high", "cal", "D8", trim0=77, stuck=1, intent=cal_fails(77)),
    Case("cal_stuck_low", "cal", "D8", trim0=77, stuck=2, intent=cal_fails(77)),
    Case("cal_ss_cold_step", "cal", "R1", nconv=1, model=dict(s128=0.82), intent=cal_r1),
    # code 255 at 1023.6, code 1 at 1024.4: the nearer code is within 2 counts, but the search is pinned
    Case("cal_pinned_top", "cal", "D8", trim0=77, place=(255, 1023.6), intent=cal_pinned),
    Case("cal_pinned_bottom", "cal", "D8", trim0=77, place=(1, 1024.4), intent=cal_pinned),
    Case("cal_cmp_lost", "cal", "D8", trim0=77, stuck=3, intent=cal_miss_only),
    # ff_hot-like: code 215 at 1022.8, 216 about 2.0 counts later (1024.8)
    Case("cal_ff_quarter_bias", "cal", "D5", nconv=1, place=(215, 1022.8), intent=cal_quarter),
    # code 113 at 1024.1: the search ends at 112, the final frames keep 113 with noise on
    Case("cal_near_edge_noise", "cal", "R2, R4", nconv=1, place=(113, 1024.1), sigma=SIGMA, seed=7,
         intent=cal_r2),
    # ss_cold, code 51 at 1022.55, 52 about 2.9 counts later: the nearer code lies over a count off
    Case("cal_ss_cold_mid_step", "cal", "R2", nconv=1, model=dict(s128=0.82), place=(51, 1022.55),
         intent=cal_wide),
    Case("cal_from_8bit", "cal8", "D15", mode8=1, nconv=4, intent=ok_cal),
    Case("track_before_cal", "conv", "R3", track_n=1, nconv=3, intent=no_tracking),
    Case("track_8bit_off", "track", "R3", track_n=2, nconv=4, param=8, intent=no_tracking),
    Case("track_no_drift", "track", "R3", track_n=2, nconv=6, sigma=SIGMA, seed=11,
         intent=track_inside_band),
    # after the calibration the ramp slows by 1.3 trim steps: one step down, then inside the dead band
    Case("track_drift", "track", "R3, D9", track_n=2, nconv=6, sigma=SIGMA, seed=12,
         drift=("steps", 1.3), intent=track_steps([-1, 0])),
    # ss_cold (a step of 24 eighths): after the calibration the ramp slows so that the code crosses
    # at 1025.75, 1.75 counts late, on the dead band's edge
    Case("track_ss_cold_band_edge", "track", "R3", track_n=2, nconv=4, model=dict(s128=0.82),
         drift=("x", 1025.75), intent=track_band_edge),
    Case("track_drift_fast", "track", "R3, D9", track_n=2, nconv=6, sigma=SIGMA, seed=13,
         drift=("steps", -1.3), intent=track_steps([1, 0])),
    # a die that warmed fast: the ramp slows by 4 trim steps, its crossing past the window's last
    # strobe: three readings without a trip in one of their frames, one step down each, then a fourth
    # outside the dead band
    Case("track_past_window", "track", "R3, D9", track_n=2, nconv=10, sigma=SIGMA, seed=14,
         drift=("steps", 4.0), intent=track_steps([-1, -1, -1, -1])),
    Case("conv_idle_restart", "idle", "done only for a conversion", nconv=3, intent=conv_trims([128] * 3)),
    Case("trim_write_mid_frame", "trimwrite", "F11", trim0=128, param=100, nconv=3,
         intent=conv_trims([128, 128, 100])),
    Case("range_change_mid_frame", "mode", "D15", nconv=4, intent=conv_trims([128] * 4)),
    Case("en_toggle_mid_frame", "en", "D15", nconv=3, intent=conv_trims([128] * 3)),
    # from idle, the host changes the range and raises start at the same clock: the range change's
    # discarded frame comes first, and the first done carries a code of the new range
    Case("range_change_with_start_to_8bit", "idle_mode", "D15", vin=0.15, nconv=3,
         intent=first_conv_new_range),
    Case("range_change_with_start_to_10bit", "idle_mode", "D15", mode8=1, vin=0.15, nconv=3,
         intent=first_conv_new_range),
]


# ---- expectations from the model ---------------------------------------------------------------
def tables(m, vin):
    """x(code) of the input (10-bit, 8-bit) and of a full-scale frame (T/H on VFS), and counts per
    volt, rounded through text."""
    rows = []
    for c in range(256):
        row = (float(m.crossing(vin, c, False)), float(m.crossing(vin, c, True)),
               float(m.crossing_fs(c)), float(m.counts_per_volt(c)))
        rows.append(tuple(float(f"{v:.17g}") for v in row))
    return rows


class Frames:
    """The frame callback of model/shram_cal.py on the case's tables, stuck flag and noise draws:
    the same numbers the SV bench's comparator uses, in the same order."""
    def __init__(self, rows, noise, stuck):
        self.rows, self.noise, self.stuck = rows, noise, stuck
        self.phase, self.i = 0, 0

    def __call__(self, code, falling):
        n = self.noise[self.i] if self.i < len(self.noise) else 0.0
        self.i += 1
        if self.stuck == 1:
            return 0
        if self.stuck == 2 or (self.stuck == 3 and self.i > 12):
            return None
        _, _, xfs, cpv = self.rows[self.phase][code]
        return sc.trip(xfs + n * cpv, falling)


def letters(frames):
    return "".join("F" if falling else "R" for _, falling, _ in frames)


def scaled_to(kw, code, x):
    """Params.nominal keywords with the slope scale that puts code's full-scale crossing at x."""
    base = kw.get("slope_scale", 1.0)

    def miss(s):
        return Model(Params.nominal(**{**kw, "slope_scale": base * s})).crossing_fs(code) - x
    return {**kw, "slope_scale": base * brentq(miss, 0.3, 3.0, xtol=1e-13)}


def expect(case):
    """The case's tables, draws and expected results."""
    kwA = scaled_to(case.model, *case.place) if case.place else dict(case.model)
    mA = Model(Params.nominal(**kwA))
    kwB = kwA
    if case.drift:                                   # about the code the calibration keeps
        xA = [mA.crossing_fs(c) for c in range(256)]
        c = sc.calibrate(sc.table_frame(xA), case.trim0)[0]
        kind, v = case.drift
        kwB = scaled_to(kwA, c, xA[c] + v * (xA[c + 1] - xA[c]) if kind == "steps" else v)
    mB = Model(Params.nominal(**kwB))
    vin = case.vin
    if case.x_target is not None:
        vin = brentq(lambda v: float(mA.crossing(v, case.trim0, bool(case.mode8))) - case.x_target,
                     0.0, 0.8, xtol=1e-12)
    rows = [tables(mA, vin), tables(mB, vin)]
    noise = [float(f"{v:.17g}") for v in np.random.default_rng(case.seed).normal(0.0, case.sigma, 64)] \
        if case.sigma else []
    frames = Frames(rows, noise, case.stuck)
    models = [mA, mB]

    def conv(trim, mode8, phase):
        bits = 8 if mode8 else 10
        v = {1: 0.0, 2: 1.0}.get(case.stuck, vin)   # stuck high reads as an input far below, low far above
        return tuple(int(q) for q in models[phase].convert(v, trim, bits)) + (trim,)

    # the hold strobe's answer: VRAMP held at VZ lies above the comparator's threshold for the input
    below = int(float(mA.threshold(vin)) < VZ)
    e = dict(case=case, vin=vin, rows=rows, noise=noise, below=below, xfs=[[r[2] for r in t] for t in rows],
             cal=(-1, -1), fs=[], conv=[], track=[], track_t8=[], info={})
    n = case.nconv
    if case.scenario == "conv":
        e["seq"] = ("d" if case.mode8 else "D") + ("c" if case.mode8 else "C") * n
        e["conv"] = [conv(case.trim0, case.mode8, 0)] * n
    elif case.scenario in ("cal", "track"):
        trim, err, info = sc.calibrate(frames, case.trim0)
        e.update(cal=(trim, int(err)), info=info, fs=list(info["frames"]))
        seq = "D" + letters(info["frames"])
        frames.phase = 1
        step8 = None if err else info["step8"]
        cur = trim
        for i in range(1, n + 1):
            # param 8: the host asks for 8-bit during conversion 2; from its end no reading runs
            m8 = int(case.param == 8 and i > 2)
            asked8 = case.param == 8 and i >= 2
            seq += ("d" if i == 3 else "") + "c" if m8 else "C"
            e["conv"].append(conv(cur, m8, 1))
            if case.track_n and i % case.track_n == 0 and i < n and step8 is not None and not asked8:
                cur, tinfo = sc.track(frames, cur, step8)
                seq += letters(tinfo["frames"])
                e["fs"] += tinfo["frames"]
                e["track"].append(cur)
                e["track_t8"].append(tinfo["t8"])
        e["seq"] = seq
    elif case.scenario == "cal8":
        before = [conv(case.trim0, 1, 0)] * 2
        trim, err, info = sc.calibrate(frames, case.trim0)
        e.update(cal=(trim, int(err)), info=info, fs=list(info["frames"]))
        e["seq"] = "dcc" + "D" + letters(info["frames"]) + "d" + "c" * (n - 2)
        e["conv"] = before + [conv(trim, 1, 1)] * (n - 2)
    elif case.scenario == "idle":
        e["seq"] = "D" + "C" * n
        e["conv"] = [conv(case.trim0, case.mode8, 0)] * n
    elif case.scenario == "trimwrite":
        e["seq"] = "D" + "C" * n
        e["conv"] = [conv(case.trim0, 0, 0)] * 2 + [conv(case.param, 0, 0)] * (n - 2)
    elif case.scenario == "mode":
        e["seq"] = "DCCd" + "c" * (n - 2)
        e["conv"] = [conv(case.trim0, 0, 0)] * 2 + [conv(case.trim0, 1, 0)] * (n - 2)
    elif case.scenario == "idle_mode":
        m8 = 1 - case.mode8
        e["seq"] = ("d" if case.mode8 else "D") + ("d" if m8 else "D") + ("c" if m8 else "C") * n
        e["conv"] = [conv(case.trim0, m8, 0)] * n
        e["conv_old"] = conv(case.trim0, case.mode8, 0)
    elif case.scenario == "en":
        e["seq"] = "DCaD" + "C" * (n - 1)
        e["conv"] = [conv(case.trim0, 0, 0)] * n
    else:
        raise ValueError(f"unknown scenario {case.scenario}")
    e["limit"] = 4000 + 1152 * (len(e["seq"]) + 2)
    return e


def case_text(case, e):
    """The case file benches/ctrl_bench.sv reads (keys in a fixed order)."""
    out = [f"case {case.name}", f"scenario {case.scenario}", f"mode8 {case.mode8}", f"trim0 {case.trim0}",
           f"stuck {case.stuck}", f"track_n {case.track_n}", f"nconv {case.nconv}", f"param {case.param}",
           f"limit {e['limit']}", f"below {e['below']}"]
    for j in (0, 1):
        out.append(f"table {j}")
        out += [" ".join(f"{v:.17g}" for v in row) for row in e["rows"][j]]
    out.append(f"noise {len(e['noise'])}")
    out += [f"{v:.17g}" for v in e["noise"]]
    out.append(f"exp_cal {e['cal'][0]} {e['cal'][1]}")
    out.append(f"exp_seq {e['seq']}")
    out.append(f"exp_fs {len(e['fs'])}")
    out += [f"{code} {int(falling)}" for code, falling, _ in e["fs"]]
    out.append(f"exp_conv {len(e['conv'])}")
    out += [" ".join(str(v) for v in c) for c in e["conv"]]
    out.append("end")
    return "\n".join(out) + "\n"


# ---- the bench's output -------------------------------------------------------------------------
CHECK_RE = re.compile(r"^CHECK (\S+?)\.(\S+) (PASS|FAIL) saw (.*) expected (.*)$")
END_RE = re.compile(r"^END (\S+) checks (\d+)$")


def parse(text, name):
    """[(check, passed, line)] of one case's run; BenchError when the run did not finish or its
    lines cannot be read."""
    checks, end = [], None
    for line in text.splitlines():
        if line.startswith("CHECK"):
            m = CHECK_RE.match(line)
            if not m or m.group(1) != name:
                raise BenchError(f"{name}: unreadable check line: {line!r}")
            checks.append((m.group(2), m.group(3) == "PASS", line))
        elif line.startswith("END"):
            m = END_RE.match(line)
            if not m or m.group(1) != name or end is not None:
                raise BenchError(f"{name}: unreadable end line: {line!r}")
            end = int(m.group(2))
        elif line.startswith("LIMIT"):
            raise BenchError(f"{name}: {line}")
    if end is None:
        raise BenchError(f"{name}: the run did not finish (no END line)")
    if end != len(checks) or not checks:
        raise BenchError(f"{name}: END counts {end} checks, {len(checks)} printed")
    return checks


def run_dir():
    d = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "helper_ctrl", "ctrl_bench")
    os.makedirs(d, exist_ok=True)
    return d


def compile_bench(d):
    vvp = os.path.join(d, "ctrl_bench.vvp")
    cmd = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "ctrl_bench", "-o", vvp] + \
          [os.path.join(ROOT, s) for s in SOURCES] + \
          [os.path.join(KITV, "primitives.v"), os.path.join(KITV, "sky130_fd_sc_hd.v")]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(vvp):
        raise BenchError("compile failed:\n" + r.stdout + r.stderr)
    return vvp


def run_case(vvp, d, case):
    e = expect(case)
    path = os.path.join(d, f"{case.name}.case")
    with open(path, "w") as f:
        f.write(case_text(case, e))
    r = subprocess.run(["vvp", "-n", vvp, f"+case={path}"], capture_output=True, text=True, cwd=d)
    with open(os.path.join(d, f"{case.name}.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        tail = "\n".join((r.stdout + r.stderr).splitlines()[-5:])
        raise BenchError(f"{case.name}: vvp exited {r.returncode}:\n{tail}")
    checks = parse(r.stdout, case.name)
    ok, saw, want = case.intent(e)
    line = f"CHECK {case.name}.model_intent {'PASS' if ok else 'FAIL'} saw {saw} expected {want}"
    checks.append(("model_intent", ok, line))
    return checks


def main(argv):
    names = argv[1:]
    unknown = set(names) - {c.name for c in CASES}
    if unknown:
        print(f"ctrl_bench: unknown cases {sorted(unknown)}", file=sys.stderr)
        return 2
    cases = [c for c in CASES if not names or c.name in names]
    d = run_dir()
    try:
        vvp = compile_bench(d)
        results = []
        for case in cases:
            print(f"case {case.name} ({case.scenario}; {case.why})", flush=True)
            checks = run_case(vvp, d, case)
            for _, _, line in checks:
                print(line, flush=True)
            results += [(case.name, c, ok) for c, ok, _ in checks]
    except BenchError as err:
        print(f"ctrl_bench: {err}", file=sys.stderr)
        return 2
    failed = [f"{n}.{c}" for n, c, ok in results if not ok]
    print(f"cases run: {len(cases)}, checks run: {len(results)}")
    for f in failed:
        print(f"failed: {f}")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
