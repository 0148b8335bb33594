#!/usr/bin/env python3
"""SHRAM behavioural model: the converter's transfer written as its equations.

Conventions (architecture section 2): 25 MHz clock (T = 40 ns); the ramp's reset opens half a clock
before counting edge 0; the comparator strobes on rising edges 0, 1, 2, ... (falling-edge strobes
k + 1/2 in half-count readings); code = (first strobe edge k with CMP = 1) - 1, k = 0 -> code 0; a
conversion also strobes once at edge -1 with the ramp still held at VZ, and CMP = 1 there -> code 0
and UNR (review D7); no trip by edge 2^N + 1 -> code 2^N - 1 and OVR.  LSB = 0.5 V / 2^N.

The ramp.  VRAMP starts at V0 = VZ + v_step when the reset opens (v_step: the switch's charge and the
drivers' coupling, the extracted core's start step) and rises with a local slope

    slope(code, V) = S(code) * (1 + shape(V))                                   (1)

where 1/S10(code) (10-bit range) is linear in the code's bits, since C(code) = Cfix + sum_i b_i C_i:

    1/S10(code) = K(16 * floor(code / 16)) + sum over the four low bits b_i w_i

with K measured at the sixteen codes 16 h and w_i (i < 4) at codes 1, 2, 4, 8, and 1/S10 measured
outright at the 17 codes around the calibration's target, where the search ends.  An off bit's
floating bottom plate leaves part of its capacitance, coupled to its neighbours, in C
(docs/layout-notes.md): the bits' weights then depend on each other and bend 1/S10 by up to 0.8 % from
a line over the array, and the low bits' sum at 240 misses by about 0.8 codes, so near the target the
law is not built from weights (docs/design-notes.md, "Trim law").  shape(V) is the ramp's bow as a relative local-slope deviation
(a polynomial in V from the slope deck's ramp at code 128).  Time from the reset's opening to V:

    t(V) = integral from V0 to V of dV' / slope(code, V')                      (2)

The 8-bit range carries four times the mirror's current but the same VRAMP leakage, a drift d(code)
in V/s (positive when it lifts VRAMP; the leakage deck at codes 0, 128, 255, averaged over 0.1..0.6 V;
review D10).  The slopes measured hold it: S10 = S_I + d, so

    S8(code) = r8 * (S10(code) - d(code)) + d(code)                             (3)

with r8 the ratio of the mirror's currents, taken from the 8-bit slope deck at code 128 by the same
equation.

The comparator.  It holds VH = Vin + ped(Vin) (the T/H pedestal) and decides, at a strobe at time
t_s, on VRAMP(t_s - tau) - VH > off(VH): off is its static offset with the hold node's pull (a
polynomial in the level), tau the preamp's lag.  The crossing position, in clock edges, is

    x(Vin) = (t(VH + off(VH)) + tau) / T - 1/2                                 (4)

and the first rising strobe k >= x trips (k + 1/2 >= x for a falling one).  The latch's own
CLK-to-CMP delay is read half a clock later; a delay over half a clock would read one strobe late.

Noise (an estimate from .noise, since ngspice devices are silent in transient): comparator, ramp
current and hold kT/C, and VRAMP's reset kT/C (sqrt(kT/C) of the ramp capacitance), add in rms to an
input-referred sigma, which moves x by sigma / (S T).

Parameters come from block decks at one corner (benches/model.py); Params.nominal() is an ideal ramp
with the plan's trim law for the controller's bench.
"""
from dataclasses import dataclass, field, replace
import math

import numpy as np

F_CLK = 25e6
T_CLK = 1.0 / F_CLK
VZ, VFS = 0.1, 0.6                 # V: ramp start level and full-scale reference
V_LO, V_HI = 0.1, 0.6              # V: the converted range
LEVELS = (0.1, 0.35, 0.6)          # V: the levels at which the block decks measure
LEAK_CODES = (0, 128, 255)         # the leakage deck's trim codes
TRIM_KNOTS = tuple(range(0, 256, 16))   # codes at which 1/S10 is measured: K
LOW_BITS = (1, 2, 4, 8)                  # and the four low bits alone: w


def lsb(bits):
    return (V_HI - V_LO) / 2 ** bits


def nominal_slope(bits):
    """V/s: one LSB a clock."""
    return lsb(bits) * F_CLK


def _poly3(levels, values):
    """Coefficients (ascending powers of V) of the parabola through three (level, value) points."""
    return tuple(np.polynomial.polynomial.polyfit(levels, values, 2))


@dataclass(frozen=True)
class Params:
    """One corner's parameters (SI units).  shape*, off and ped are polynomials in V, ascending."""
    corner: str = "nominal"
    inv_s: tuple = (1.0,) * len(TRIM_KNOTS)  # s/V: K, 1/S10 at TRIM_KNOTS
    w_low: tuple = (0.0,) * 4       # s/V: weights of the four low bits
    inv_at: tuple = ()              # ((code, 1/S10), ...): measured outright, used as they are
    r8: float = 4.0                 # 8-bit / 10-bit mirror current ratio
    shape10: tuple = (0.0,)         # relative local slope deviation (bow), 10-bit
    shape8: tuple = (0.0,)          # same, 8-bit
    v_step10: float = 0.0           # V: VRAMP - VZ as the reset opens (start step), 10-bit
    v_step8: float = 0.0            # same, 8-bit
    leak: tuple = ((0.0,) * 3,) * 3  # V/s: VRAMP drift from leakage [code 0,128,255][level 0.1,0.35,0.6],
                                     # positive when it lifts VRAMP
    off: tuple = (0.0,)             # V: comparator static offset with the hold node's pull, against VH
    tau: float = 0.5 * T_CLK        # s: preamp lag
    delay: float = 1e-9             # s: latch CLK-to-CMP delay
    ped: tuple = (0.0,)             # V: T/H pedestal VH - Vin against Vin
    ped_fs: float = 0.0             # V: VH - VFS with the T/H on VFS (SELFS, calibration frames)
    sig_cmp: float = 0.0            # V rms, input-referred (comparator, .noise estimate)
    sig_ramp: float = 0.0           # V rms at full scale (ramp current noise, .noise estimate)
    sig_th: float = 0.0             # V rms (hold kT/C, .noise estimate)
    sig_reset: float = 0.0          # V rms (VRAMP's reset kT/C, sqrt(kT/C) of the ramp capacitance)
    sources: dict = field(default_factory=dict, compare=False)  # figure -> where it came from

    @classmethod
    def nominal(cls, slope_scale=1.0, s128=0.965, **kw):
        """Ideal ramp with the plan's trim law C(code) = C128 (0.7 + 0.3 code / 128), slope at code 128
        s128 x nominal (the plan centres it 3.5 % slow), times slope_scale; lag half a clock; no
        offset, bow, leakage or noise.  Keywords replace any field."""
        s = s128 * slope_scale * nominal_slope(10)
        p = cls(corner="nominal", inv_s=tuple((0.7 + 0.3 * c / 128) / s for c in TRIM_KNOTS),
                w_low=tuple(0.3 * c / 128 / s for c in LOW_BITS))
        return replace(p, **kw)

    @classmethod
    def from_dict(cls, d):
        """Params from dataclasses.asdict(p) as JSON gives it back (lists for tuples)."""
        def tup(v):
            return tuple(tup(x) for x in v) if isinstance(v, list) else v
        return cls(**{k: tup(v) for k, v in d.items()})

    @property
    def sigma(self):
        """Input-referred rms noise, V."""
        return math.sqrt(self.sig_cmp ** 2 + self.sig_ramp ** 2 + self.sig_th ** 2 + self.sig_reset ** 2)


class Model:
    """The transfer of one corner's converter, equations (1)-(4)."""
    GRID = np.linspace(0.0, 1.6, 8001)      # V: the ramp's levels for the integral (2)
    SHAPE_SPAN = (0.05, 0.7)                # V: the bow's polynomial is held flat outside its fit

    def __init__(self, p: Params):
        if len(p.inv_s) != len(TRIM_KNOTS) or len(p.w_low) != 4 or min(p.inv_s) + min(0.0, *p.w_low) <= 0:
            raise ValueError("1/slope must be given at every trim knot and stay positive")
        self.p = p
        self._at = dict(p.inv_at)
        self._t = {}

    # ---- the ramp ---------------------------------------------------------------------------
    def s10(self, code):
        code = int(code)
        if code in self._at:
            return 1.0 / self._at[code]
        low = sum(w for i, w in enumerate(self.p.w_low) if (code >> i) & 1)
        return 1.0 / (self.p.inv_s[code >> 4] + low)

    def unit_step(self, code):
        """Relative slope change of one code near code (the mean step over the array)."""
        return (1.0 / self.s10(255) - 1.0 / self.s10(0)) / 255 * self.s10(code)

    def leak_mean(self, code):
        """V/s: leakage drift at this code, mean over the levels, linear between the deck's codes."""
        d = [float(np.mean(row)) for row in self.p.leak]
        return float(np.interp(code, LEAK_CODES, d))

    def slope(self, code, mode8=False):
        """Mean slope over the range, V/s: S10, or S8 by (3)."""
        s = self.s10(code)
        if not mode8:
            return s
        d = self.leak_mean(code)
        return self.p.r8 * (s - d) + d

    def ramp_time(self, v, code, mode8=False):
        """Time from the reset's opening until VRAMP reaches v, by (1) and (2); vectorised in v."""
        key = (code, mode8)
        if key not in self._t:
            shape = self.p.shape8 if mode8 else self.p.shape10
            v_step = self.p.v_step8 if mode8 else self.p.v_step10
            g = self.GRID
            local = self.slope(code, mode8) * (1.0 + np.polynomial.polynomial.polyval(np.clip(g, *self.SHAPE_SPAN), shape))
            if np.any(local <= 0):
                raise ValueError("local ramp slope is not positive")
            inv = 1.0 / local
            t = np.concatenate([[0.0], np.cumsum(0.5 * (inv[1:] + inv[:-1]) * np.diff(g))])
            t -= np.interp(VZ + v_step, g, t)          # t = 0 where the ramp starts, V0
            self._t[key] = t
        return np.interp(v, self.GRID, self._t[key])

    def ramp_level(self, t, code, mode8=False):
        """VRAMP at time t after the reset opens (inverse of ramp_time)."""
        self.ramp_time(VZ, code, mode8)
        return np.interp(t, self._t[(code, mode8)], self.GRID)

    # ---- the comparator -------------------------------------------------------------------
    def threshold(self, vin):
        """VRAMP level at which the comparator decides for input vin: VH + off(VH)."""
        vin = np.asarray(vin, float)
        vh = vin + np.polynomial.polynomial.polyval(vin, self.p.ped)
        return vh + np.polynomial.polynomial.polyval(vh, self.p.off)

    def _x(self, level, code, mode8):
        """(4) for a comparator threshold level on VRAMP."""
        late = 1.0 if self.p.delay >= T_CLK / 2 else 0.0
        return (self.ramp_time(level, code, mode8) + self.p.tau) / T_CLK - 0.5 + late

    def crossing(self, vin, code, mode8=False):
        """x of (4): the crossing position in clock edges; vectorised in vin."""
        return self._x(self.threshold(vin), code, mode8)

    def crossing_fs(self, code):
        """x of (4) in a calibration frame: the T/H on VFS through its own path, 10-bit range."""
        vh = VFS + self.p.ped_fs
        return float(self._x(vh + np.polynomial.polynomial.polyval(vh, self.p.off), code, False))

    def counts_per_volt(self, code, mode8=False):
        return 1.0 / (self.slope(code, mode8) * T_CLK)

    # ---- conversions ------------------------------------------------------------------------
    @staticmethod
    def trip_edge(x, last_edge, falling=False):
        """First strobe at or after x (edges k, or k + 1/2 when falling), or None past last_edge."""
        k = math.ceil(x - 0.5) if falling else math.ceil(x)
        k = max(k, 0)
        return k if k <= last_edge else None

    def convert(self, vin, code, bits, noise_v=0.0):
        """(code, ovr, unr) of one conversion; noise_v is this conversion's noise draw in volts."""
        mode8 = bits == 8
        if float(self.threshold(vin)) + noise_v < VZ:  # the hold strobe: VRAMP held at VZ above it
            return 0, 0, 1
        x = float(self.crossing(vin, code, mode8)) + noise_v * self.counts_per_volt(code, mode8)
        full = 2 ** bits
        k = self.trip_edge(x, full + 1)
        if k is None:
            return full - 1, 1, 0
        return min(max(k - 1, 0), full - 1), 0, 0

    def transitions(self, code, bits):
        """Input levels T(c), c = 1 .. 2^N - 1: the lowest input whose crossing reaches c (x = c).
        A transfer that turns back (x falling as the input rises) keeps its highest x so far, so
        that codes it skips show as DNL -1 rather than as an error."""
        mode8 = bits == 8
        vin = np.linspace(0.0, 1.4, 56001)     # far past the range: a fast ramp's top codes lie there
        x = np.maximum.accumulate(self.crossing(vin, code, mode8))
        c = np.arange(1, 2 ** bits)
        return np.interp(c, x, vin)

    def linearity(self, code, bits=10):
        """Terminal-based INL and DNL (LSB, each a vector over c) and the full-scale error (LSB):
        the top transition T(2^N - 1) against its ideal 0.1 V + (2^N - 1) LSB, positive when the
        converter reads high (the transition comes at a lower input)."""
        tr = self.transitions(code, bits)
        c = np.arange(1, 2 ** bits)
        step = (tr[-1] - tr[0]) / (c[-1] - c[0])
        inl = (tr - (tr[0] + (c - c[0]) * step)) / step
        dnl = np.diff(tr) / step - 1.0
        fs_err = ((V_LO + c[-1] * lsb(bits)) - tr[-1]) / lsb(bits)
        return inl, dnl, fs_err

    def enob(self, code, bits=10, n=4096, cycles=127, seed=1):
        """ENOB from a sine over 99 % of the range through the transfer, each sample with a noise
        draw of sigma (seeded); SINAD from a three-parameter sine fit at the known frequency."""
        rng = np.random.default_rng(seed)
        ph = 2 * np.pi * cycles * np.arange(n) / n
        mid, amp = (V_LO + V_HI) / 2, 0.495 * (V_HI - V_LO)
        vin = mid + amp * np.sin(ph)
        mode8 = bits == 8
        x = self.crossing(vin, code, mode8) + rng.normal(0.0, self.p.sigma, n) * self.counts_per_volt(code, mode8)
        full = 2 ** bits
        k = np.clip(np.ceil(x), 0, full + 1)
        out = np.clip(k - 1, 0, full - 1)
        A = np.vstack([np.sin(ph), np.cos(ph), np.ones(n)]).T
        fit, *_ = np.linalg.lstsq(A, out, rcond=None)
        err = out - A @ fit
        sig_rms = math.hypot(fit[0], fit[1]) / math.sqrt(2)
        sinad = 20 * math.log10(sig_rms / float(np.sqrt(np.mean(err ** 2))))
        return (sinad - 1.76) / 6.02
