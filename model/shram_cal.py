#!/usr/bin/env python3
"""SHRAM calibration search and trim tracking, run frame by frame as rtl/shram_ctrl.sv runs them.

A full-scale frame (selfs = 1) holds VFS on the T/H and keeps the ramp's reset open 1030 clocks,
strobing over the whole window (review R1): rising edges k = 0 .. 1029, or falling edges k + 1/2,
k = 0 .. 1028 (one latch, one edge a frame, review R4).  A frame is asked of a callback

    frame(code, falling) -> k     the first strobe with CMP = 1 (falling: the strobe at k + 1/2),
                                  or None when no strobe of the window trips

so the behavioural model (model_frame below), a bench's tables or a test's ramp can run it.

Readings, with x the crossing position in clock edges:
    rising trip r:   r - 1 < x <= r,              midpoint r - 1/2
    falling trip f:  f - 1/2 < x <= f + 1/2,      midpoint f
Calibration (16 frames, the controller's order):
    trials, rising, MSB first: code = c | bit; keep the bit when k <= 1024              (1)
    final frames at lo = c, hi = c + 1 (254, 255 when c = 255), each as rise, fall, rise, fall
    mean crossing in eighth counts, the mean of the four midpoints:
        M = 2 (r1 + r2 + f1 + f2) - 2                  edge 1024 = 8192                 (2)
    keep the code with the smaller |M - 8192| (lo on a tie) if it is <= 16 (2 counts, R2);
    cal_err when c is 0 or 255 (pinned), a final frame has no trip, or R2 fails (D8);
    on cal_err the previous trim stays; on success the step step8 = M(hi) - M(lo), held in 0..255.
Tracking (one reading: a rising frame r, then a falling frame f at the trim in use):
        T = 4 (r + f) - 2                              eighth counts                    (3)
    step by one when |T - 8192| > step8 / 2 + 2 (half a step plus a quarter count, R3): down when
    T is late, up when early, within 0..255.  A frame with no trip puts the crossing past the window,
    over 4 1/2 counts late, which no dead band holds: step down.  No step when r = 0 (CMP high as the
    ramp starts: no reading), or before a calibration has stored step8.
"""
import math

TARGET = 1024                 # the edge at which the ramp should reach VFS
TARGET8 = 8 * TARGET          # the same in eighth counts
LAST_RISE = 1029              # last rising strobe of a full-scale frame (reset open 1030 clocks)
LAST_FALL = 1028              # last falling strobe: 1028 1/2 (1029 1/2 would race the closing reset)
R2_MAX8 = 16                  # 2 counts
QUARTER8 = 2                  # a quarter count
STEP8_MAX = 255
FINAL_EDGES = (False, True, False, True)   # rise, fall, rise, fall at each final code


def trip(x, falling=False):
    """First strobe of a full-scale frame at or after crossing x (falling: k of k + 1/2), or None."""
    if falling:
        k, last = math.ceil(x - 0.5), LAST_FALL
    else:
        k, last = math.ceil(x), LAST_RISE
    k = max(k, 0)
    return k if k <= last else None


def final_codes(c):
    """The two codes of the final frames after a search that ended at c."""
    return (254, 255) if c == 255 else (c, c + 1)


def mean_crossing8(trips):
    """(2): four trips (rise, fall, rise, fall), None read as 0 as the controller's sum does."""
    return 2 * sum(k or 0 for k in trips) - 2


def reading8(r, f):
    """(3): one tracking reading."""
    return 4 * (r + f) - 2


def calibrate(frame, prev_trim):
    """The calibration: (trim, cal_err, info).  info holds the frames in order as
    (code, falling, k), the search result, the final codes, their M, the step and the reasons."""
    frames = []

    def run(code, falling):
        k = frame(code, falling)
        frames.append((code, falling, k))
        return k

    c = 0
    for bit in range(7, -1, -1):                       # (1)
        k = run(c | 1 << bit, False)
        if k is not None and k <= TARGET:
            c |= 1 << bit
    lo, hi = final_codes(c)
    trips = {}
    for code in (lo, hi):
        trips[code] = [run(code, falling) for falling in FINAL_EDGES]
    miss = any(k is None for t in trips.values() for k in t)
    m_lo, m_hi = mean_crossing8(trips[lo]), mean_crossing8(trips[hi])
    d_lo, d_hi = abs(m_lo - TARGET8), abs(m_hi - TARGET8)
    best, dev = (hi, d_hi) if d_hi < d_lo else (lo, d_lo)
    pinned = c in (0, 255)
    ok = not pinned and not miss and dev <= R2_MAX8
    info = dict(frames=frames, search=c, codes=(lo, hi), m8=(m_lo, m_hi), best=best, dev8=dev,
                pinned=pinned, miss=miss, step8=min(max(m_hi - m_lo, 0), STEP8_MAX))
    return (best if ok else prev_trim), (not ok), info


def track(frame, trim, step8):
    """One tracking reading at the trim in use: (new trim, info).  step8 None: no calibration has
    stored a step, so no reading runs."""
    if step8 is None:
        return trim, dict(frames=[], t8=None, step=0)
    r = frame(trim, False)
    f = frame(trim, True)
    frames = [(trim, False, r), (trim, True, f)]
    if r == 0:                                         # CMP high as the ramp starts: no reading
        return trim, dict(frames=frames, t8=None, step=0)
    if r is None or f is None:                         # past the window: late by over 4 1/2 counts
        new = max(trim - 1, 0)
        return new, dict(frames=frames, t8=None, step=new - trim)
    t8 = reading8(r, f)
    dev = t8 - TARGET8
    step = 0
    if 2 * abs(dev) > step8 + 2 * QUARTER8:            # outside the dead band (R3)
        step = -1 if dev > 0 else 1
    new = min(max(trim + step, 0), 255)
    return new, dict(frames=frames, t8=t8, step=new - trim)


def table_frame(xfs, noise_counts=()):
    """A frame callback from crossings x(code) at VFS and one noise draw (counts) per frame, used in
    the order the frames run; draws run out to zero."""
    draws = iter(noise_counts)

    def frame(code, falling):
        return trip(xfs[code] + next(draws, 0.0), falling)
    return frame


def model_frame(model, noise_v=()):
    """A frame callback from the behavioural model (model/shram_model.py): the crossing of a
    calibration frame (T/H on VFS) at the frame's code plus one noise draw (volts) per frame, in
    order."""
    draws = iter(noise_v)

    def frame(code, falling):
        x = model.crossing_fs(code) + next(draws, 0.0) * model.counts_per_volt(code)
        return trip(x, falling)
    return frame
