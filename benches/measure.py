#!/usr/bin/env python3
"""SHRAM bench measurements: the figures that the plain decks cannot take with .meas.

Each deck writes its waveform or sweep with ngspice `wrdata` into its run folder ($SIGNOFF_DIR);
signoff then runs `python3 benches/measure.py KIND FILE` (the bench's `post`), which prints
"name = number" lines.  Every function raises on missing, short or garbled data: a figure that
cannot be taken is an error, never a zero.

Conventions (architecture section 2): the 10-bit range spans 0.1 to 0.6 V, LSB = 0.5 V / 2^N,
nominal slope one LSB a 25 MHz clock.
"""
import math
import os
import sys

import numpy as np

F_CLK = 25e6          # Hz, the bench clock
V_LO, V_HI = 0.1, 0.6  # V, the converted range
FS = V_HI - V_LO       # V, full scale
TRIM_CODES = 256


class MeasureError(Exception):
    """A figure could not be taken from the data."""


def lsb(bits):
    """LSB in volts of the N-bit range."""
    return FS / 2 ** bits


def nominal_slope(bits):
    """Ramp slope in V/s that moves one LSB per clock."""
    return lsb(bits) * F_CLK


def read_wrdata(path, nvec):
    """Read an ngspice `wrdata` file of nvec vectors: columns x0 y0 x1 y1 ...

    Returns (x, [y0, y1, ...]).  Complex data is written by wrdata as x re im; pass the number of
    real columns after x as nvec in that case.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            parts = line.split()
            if not parts:
                continue
            try:
                vals = [float(p) for p in parts]
            except ValueError:
                raise MeasureError(f"{path}:{n}: not a number row: {line.strip()[:60]}")
            rows.append(vals)
    if len(rows) < 3:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    width = len(rows[0])
    if any(len(r) != width for r in rows):
        raise MeasureError(f"{path}: rows of unequal width")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{path}: non-finite value")
    if width == 2 * nvec:      # x y x y ...
        return a[:, 0], [a[:, 2 * k + 1] for k in range(nvec)]
    if width == nvec + 1:      # x y y ...
        return a[:, 0], [a[:, k + 1] for k in range(nvec)]
    raise MeasureError(f"{path}: {width} columns, expected {2 * nvec} or {nvec + 1}")


def _window(t, v, lo, hi):
    """Samples of a rising ramp from its first crossing of lo to its first crossing of hi."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    above_lo = np.nonzero(v >= lo)[0]
    above_hi = np.nonzero(v >= hi)[0]
    if len(above_lo) == 0 or len(above_hi) == 0:
        raise MeasureError(f"ramp does not span {lo}..{hi} V (min {v.min():.4g}, max {v.max():.4g})")
    i0, i1 = above_lo[0], above_hi[0]
    if i1 - i0 < 10:
        raise MeasureError(f"ramp window {lo}..{hi} V holds only {i1 - i0} samples")
    return t[i0:i1 + 1], v[i0:i1 + 1]


def ramp_fit(t, v, lo=V_LO, hi=V_HI):
    """Least-squares line through the ramp between lo and hi: (slope V/s, intercept, residuals)."""
    tw, vw = _window(t, v, lo, hi)
    A = np.vstack([tw - tw[0], np.ones_like(tw)]).T
    (k, b), *_ = np.linalg.lstsq(A, vw, rcond=None)
    if k <= 0:
        raise MeasureError(f"ramp slope {k:.4g} V/s is not rising")
    return k, b, vw - (k * (tw - tw[0]) + b)


def bow_pct_fs(t, v, lo=V_LO, hi=V_HI):
    """Largest deviation of the ramp from its least-squares line over lo..hi, in % of full scale."""
    _, _, res = ramp_fit(t, v, lo, hi)
    return 100.0 * float(np.max(np.abs(res))) / (hi - lo)


def slope_err_pct(t, v, bits, lo=V_LO, hi=V_HI):
    """Ramp slope against the nominal slope of the N-bit range, in %."""
    k, _, _ = ramp_fit(t, v, lo, hi)
    return 100.0 * (k / nominal_slope(bits) - 1.0)


def phase_margin(f, re, im):
    """Phase margin in degrees of a return ratio T(f) = re + j im, whose DC phase is 0.

    The crossover is the first frequency where |T| falls through 1; the phase is unwrapped from
    the lowest frequency.  A loop with |T| < 1 at the lowest frequency, or that never falls
    through 1, has no margin to give: error.
    """
    f = np.asarray(f, float)
    T = np.asarray(re, float) + 1j * np.asarray(im, float)
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies are not rising")
    mag = np.abs(T)
    if mag[0] <= 1:
        raise MeasureError(f"|T| = {mag[0]:.3g} at the lowest frequency: no loop gain")
    if abs(np.angle(T[0], deg=True)) > 45:
        raise MeasureError(f"return ratio has phase {np.angle(T[0], deg=True):.1f} deg at DC: sign of T?")
    below = np.nonzero(mag < 1)[0]
    if len(below) == 0:
        raise MeasureError("|T| never falls through 1")
    i = below[0]
    ph = np.unwrap(np.angle(T))
    # interpolate on log f and log |T|
    x0, x1 = math.log10(f[i - 1]), math.log10(f[i])
    m0, m1 = math.log10(mag[i - 1]), math.log10(mag[i])
    a = m0 / (m0 - m1)
    phase_c = ph[i - 1] + a * (ph[i] - ph[i - 1])
    return 180.0 + math.degrees(phase_c), 10 ** (x0 + a * (x1 - x0))


def settle_time(t, y, t0, tol=0.01, tail=0.02):
    """Time after t0 until y stays within tol of its final value.

    The final value is the mean of the last `tail` share of the record, whose spread must stay
    within the band; a record that ends still moving is an error.
    """
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if t0 < t[0] or t0 > t[-1]:
        raise MeasureError(f"event time {t0} outside the record {t[0]}..{t[-1]}")
    n_tail = max(3, int(len(t) * tail))
    final = float(np.mean(y[-n_tail:]))
    if final == 0:
        raise MeasureError("final value is zero: nothing settled")
    band = tol * abs(final)
    if np.ptp(y[-n_tail:]) > band:
        raise MeasureError("record ends before the signal settles (its tail moves more than the band)")
    out = np.nonzero((np.abs(y - final) > band) & (t >= t0))[0]
    if len(out) == 0:
        return 0.0
    return float(t[out[-1] + 1] - t0) if out[-1] + 1 < len(t) else float(t[-1] - t0)


def unsettled_bound(t, t0):
    """Lower bound of the settle time of a record that ends outside its final state: the record's
    length after the event t0."""
    t = np.asarray(t, float)
    if len(t) < 2 or t0 < t[0] or t0 > t[-1]:
        raise MeasureError(f"event time {t0} outside the record")
    return float(t[-1] - t0)


def code_err(code, vin, bits):
    """Error of a conversion in LSB: code + 1/2 - (Vin - 0.1 V)/LSB (architecture section 2)."""
    return code + 0.5 - (vin - V_LO) / lsb(bits)


def code_from_slopes(codes, slopes, target):
    """Trim code whose slope is the target, from slopes measured at a few codes.

    The slope goes as 1/C(code) with C linear in the code, so 1/slope is fitted as a line in the
    code (least squares) and solved for 1/target; the result is rounded and held in 0..255.
    """
    codes = np.asarray(codes, float)
    slopes = np.asarray(slopes, float)
    if len(codes) != len(slopes) or len(codes) < 2:
        raise MeasureError("need slopes at two or more codes")
    if np.any(slopes <= 0):
        raise MeasureError("slopes must be positive")
    b, a = np.polyfit(codes, 1.0 / slopes, 1)
    if b <= 0:
        raise MeasureError("1/slope does not rise with the code: trim sense reversed")
    c = (1.0 / target - a) / b
    return int(min(TRIM_CODES - 1, max(0, round(c))))


def next_code(code, slope, gradient, target):
    """One Newton step in the trim code: the code whose 1/slope would be 1/target, from the slope
    measured at `code` and the gradient d(1/slope)/d(code) of the fit; rounded, held in 0..255."""
    if slope <= 0 or target <= 0:
        raise MeasureError("slopes must be positive")
    if gradient <= 0:
        raise MeasureError("1/slope does not rise with the code: trim sense reversed")
    c = code + (1.0 / target - 1.0 / slope) / gradient
    return int(min(TRIM_CODES - 1, max(0, round(c))))


def nearest_code(measured, target):
    """The code, of {code: slope} measured, whose slope lies nearest the target (ties: the lower code)."""
    if not measured:
        raise MeasureError("no slopes measured")
    return min(sorted(measured), key=lambda c: abs(measured[c] / target - 1.0))


def trim_gradient(codes, slopes):
    """d(1/slope)/d(code) of the least-squares line through the measured points."""
    b, _ = np.polyfit(np.asarray(codes, float), 1.0 / np.asarray(slopes, float), 1)
    return float(b)


# ---------------------------------------------------------------- noise of the ramp current

T_FS = 1024 / F_CLK    # s, the 10-bit ramp's full-scale crossing: 1024 clocks at the nominal slope


def charge_noise_var(f, asd, t, per_decade=4000):
    """Variance (C^2) of the charge that a noise current puts on a capacitor in a window of length t:

        integral over f of S_I(f) (sin(pi f t) / (pi f))^2 df,

    S_I = asd^2 the one-sided spectral density (A^2/Hz) given at rising frequencies f (the .noise
    output).  S_I is taken as a power law between the points; the integral starts at f[0] (slower
    changes are a drift, not noise in one conversion) and runs on a log grid of per_decade points.
    Above 50/t the weight's oscillation is replaced by its mean, 1/(2 pi^2 f^2); above f[-1] S_I is
    taken as flat, which adds S_I(f[-1]) / (2 pi^2 f[-1]) (an upper bound for a falling tail).
    The band must reach below 0.1/t, where the weight is flat (t^2), and beyond 100/t."""
    f = np.asarray(f, float)
    asd = np.asarray(asd, float)
    if f.shape != asd.shape or f.ndim != 1 or len(f) < 3:
        raise MeasureError("spectrum: frequencies and densities must be two vectors of one length, 3 or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(asd))):
        raise MeasureError("spectrum: non-finite value")
    if t <= 0:
        raise MeasureError(f"window {t} s is not positive")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError("spectrum: frequencies must be positive and rising")
    if np.any(asd <= 0):
        raise MeasureError("spectrum: a density is zero or negative")
    if f[0] > 0.1 / t or f[-1] < 100 / t:
        raise MeasureError(f"spectrum {f[0]:.3g}..{f[-1]:.3g} Hz does not span 0.1/t..100/t for t = {t:.4g} s")
    n = int(math.ceil(per_decade * math.log10(f[-1] / f[0]))) + 1
    g = np.logspace(math.log10(f[0]), math.log10(f[-1]), n)
    s = np.exp(np.interp(np.log(g), np.log(f), np.log(asd ** 2)))
    w = np.where(g < 50 / t, np.sin(np.pi * g * t) ** 2 / (np.pi * g) ** 2, 1 / (2 * np.pi ** 2 * g ** 2))
    y = s * w * g                                        # integrand in d(ln f)
    band = float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(np.log(g))))
    return band + asd[-1] ** 2 / (2 * np.pi ** 2 * f[-1])


def cap_from_ramp(t, v, i):
    """Capacitance that a current i (A) charges at the ramp's least-squares slope over 0.1..0.6 V."""
    if not i > 0:
        raise MeasureError(f"ramp current {i} A is not positive")
    k, _, _ = ramp_fit(t, v)
    return i / k


def ramp_noise_uv(f, asd, c, t=T_FS):
    """Rms error in uV on a capacitor c (F) from a noise current of density asd (A/sqrt(Hz)) at f,
    integrated over a window t (s): sqrt(charge_noise_var) / c."""
    if not c > 0:
        raise MeasureError(f"capacitance {c} F is not positive")
    return 1e6 * math.sqrt(charge_noise_var(f, asd, t)) / c


# ---------------------------------------------------------------- post commands for the benches

def _run_dir():
    d = os.environ.get("SIGNOFF_DIR", ".")
    return d


def _param(name, default=None):
    v = os.environ.get("SIGNOFF_" + name.upper())
    if v is None:
        if default is None:
            raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
        return default
    return float(v)


def _number_in_file(name, what):
    """The last word, as a number, of a file in the run folder (as the decks' wrdata writes it)."""
    p = os.path.join(_run_dir(), name)
    if not os.path.isfile(p):
        raise MeasureError(f"{p}: no such file for the {what}")
    words = open(p).read().split()
    try:
        return float(words[-1])
    except (IndexError, ValueError):
        raise MeasureError(f"{p}: no {what} in it")


def _event_time(arg):
    """A number, or the name of a file in the run folder whose last word is the number."""
    try:
        return float(arg)
    except ValueError:
        return _number_in_file(arg, "event time")


def _end_state_ok(arg):
    """A file in the run folder whose last word is 1 (end state right) or 0 (wrong); anything else fails."""
    v = _number_in_file(arg, "end state")
    if v not in (0.0, 1.0):
        raise MeasureError(f"{os.path.join(_run_dir(), arg)}: end state {v} is neither 1 nor 0")
    return v == 1.0


def main(argv):
    if len(argv) < 3:
        raise MeasureError("usage: measure.py bow|slope|pm|settle|ramp_noise FILE [args]")
    kind, path = argv[1], os.path.join(_run_dir(), argv[2])
    if kind == "bow":            # FILE [FILE ...]: t vramp, one ramp each; prints each and the worst
        bows = []
        for name in argv[2:]:
            t, (v,) = read_wrdata(os.path.join(_run_dir(), name), 1)
            bows.append(bow_pct_fs(t, v))
            print(f"bow_pct_fs_{os.path.splitext(os.path.basename(name))[0]} = {bows[-1]:.6g}")
        print(f"bow_pct_fs = {max(bows):.6g}")
    elif kind == "slope":        # FILE: t vramp at trim 128, 10-bit range
        t, (v,) = read_wrdata(path, 1)
        print(f"err_pct = {slope_err_pct(t, v, 10):.6g}")
    elif kind == "pm":           # FILE [FILE ...]: f re(T) im(T), one loop each; one file prints pm_deg
        pms = []                 # and fc_hz, several print each (suffixed by the file's name) and the worst
        for name in argv[2:]:
            f, (re, im) = read_wrdata(os.path.join(_run_dir(), name), 2)
            pm, fc = phase_margin(f, re, im)
            pms.append(pm)
            tag = "" if len(argv) == 3 else "_" + os.path.splitext(os.path.basename(name))[0]
            if tag:
                print(f"pm_deg{tag} = {pm:.5g}")
            print(f"fc_hz{tag} = {fc:.5g}")
        print(f"pm_deg = {min(pms):.5g}")
    elif kind == "settle":       # FILE: t i ; argv[3]: event time in s, or a file in the run folder holding it;
        if len(argv) < 4:        # argv[4] (optional): a file holding 1 if the deck found the end state
            raise MeasureError("settle needs the event time")   # right, 0 if not
        t, (y,) = read_wrdata(path, 1)
        t0 = _event_time(argv[3])
        if len(argv) > 4 and not _end_state_ok(argv[4]):
            print(f"settle_us = {1e6 * unsettled_bound(t, t0):.5g}")
            print("measure.py: not in its final state at the end of the record; settle_us is a lower bound",
                  file=sys.stderr)
        else:
            print(f"settle_us = {1e6 * settle_time(t, y, t0):.5g}")
    elif kind == "ramp_noise":   # FILE: f sqrt(S_I) in A/sqrt(Hz); argv[3]: t vramp of a ramp at the same code;
        if len(argv) < 5:        # argv[4]: a file whose last word is the ramp current in A
            raise MeasureError("ramp_noise needs the spectrum, the ramp and the current")
        f, (asd,) = read_wrdata(path, 1)
        t, (v,) = read_wrdata(os.path.join(_run_dir(), argv[3]), 1)
        c = cap_from_ramp(t, v, _number_in_file(argv[4], "ramp current"))
        print(f"ramp_c_pf = {1e12 * c:.5g}")
        print(f"ramp_noise_uv = {ramp_noise_uv(f, asd, c):.5g}")
    else:
        raise MeasureError(f"unknown measurement {kind}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as e:
        print(f"measure.py: {e}", file=sys.stderr)
        sys.exit(1)
