"""Known answers of the calibration search and the tracking decision (model/shram_cal.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import shram_cal as sc                                     # noqa: E402
from shram_model import Model, Params                      # noqa: E402


def crossings(**kw):
    m = Model(Params.nominal(**kw))
    return [m.crossing_fs(c) for c in range(256)]


def test_ideal_ramp_converges_to_nearest_code():
    x = crossings()
    trim, err, info = sc.calibrate(sc.table_frame(x), prev_trim=128)
    nearest = int(np.argmin([abs(v - 1024) for v in x]))
    assert not err and trim == nearest == 113
    assert len(info["frames"]) == 16
    # the search ends at the largest code crossing by edge 1024
    assert x[info["search"]] <= 1024 < x[info["search"] + 1]


def test_nearest_code_above_the_edge_is_kept():
    """x(c) just past 1024: the search ends at c - 1 and the final frames keep c."""
    x0 = crossings()
    s = x0[113] / 1024.2                     # slope scale that puts code 113 at 1024.2
    x = crossings(slope_scale=s)
    trim, err, info = sc.calibrate(sc.table_frame(x), prev_trim=7)
    assert info["search"] == 112 and trim == 113 and not err


@pytest.mark.parametrize("scale", [0.65, 1.40])
def test_slope_out_of_reach_keeps_previous_trim(scale):
    trim, err, info = sc.calibrate(sc.table_frame(crossings(slope_scale=scale)), prev_trim=77)
    assert err and trim == 77
    assert info["pinned"]


@pytest.mark.parametrize("k, search", [(0, 255), (None, 0)])
def test_stuck_comparator_gives_cal_err(k, search):
    """Stuck high (trip at the first strobe) and stuck low (no trip)."""
    trim, err, info = sc.calibrate(lambda code, falling: k, prev_trim=90)
    assert err and trim == 90 and info["search"] == search


def test_ss_cold_upper_code_trips_only_in_the_long_window():
    """s128 = 0.82: a trim step of about 3 counts; code c + 1 crosses past edge 1026 and trips in
    the 1030-clock window (R1), and the calibration succeeds."""
    x = crossings(s128=0.82)
    trim, err, info = sc.calibrate(sc.table_frame(x), prev_trim=128)
    lo, hi = info["codes"]
    assert not err and trim == lo == 51
    ks = [k for code, _, k in info["frames"][8:] if code == hi]
    assert all(k is not None and 1026 <= k <= sc.LAST_RISE for k in ks)
    assert 2.5 * 8 < info["step8"] < 3.5 * 8


def test_mean_crossing_is_within_a_quarter_count():
    """Noise-free, the four readings are a half-count quantiser read at its midpoint."""
    for x in np.linspace(1020.01, 1024.99, 199):
        trips = [sc.trip(x, f) for f in sc.FINAL_EDGES]
        assert abs(sc.mean_crossing8(trips) / 8 - x) <= 0.25 + 1e-9


def test_tracking_steps_only_outside_the_dead_band():
    x = crossings()
    trim, err, info = sc.calibrate(sc.table_frame(x), prev_trim=128)
    step8 = info["step8"]
    # no drift: the crossing (0.17 count early) lies inside the dead band
    new, tinfo = sc.track(sc.table_frame(x), trim, step8)
    assert new == trim and tinfo["step"] == 0
    # slower by 1.3 trim steps: the crossing is late by more than half a step; one step down
    late = crossings(slope_scale=1 / (1 + 1.3 * step8 / 8 / 1024))
    new, tinfo = sc.track(sc.table_frame(late), trim, step8)
    assert new == trim - 1 and tinfo["t8"] - 8192 > step8 / 2 + 2
    # after that step the residual lies inside the dead band: no second step
    again, _ = sc.track(sc.table_frame(late), new, step8)
    assert again == new


def test_tracking_does_nothing_before_a_calibration():
    new, info = sc.track(lambda c, f: pytest.fail("no frame may run"), 100, None)
    assert new == 100 and info["frames"] == []


def test_model_frame_matches_the_table_frame():
    m = Model(Params.nominal(sig_cmp=115e-6))
    draws = np.random.default_rng(3).normal(0, m.p.sigma, 16)
    x = [m.crossing_fs(c) for c in range(256)]
    a = sc.calibrate(sc.model_frame(m, draws), 128)
    frames = [f for f in a[2]["frames"]]
    counts = [d * m.counts_per_volt(code) for d, (code, _, _) in zip(draws, frames)]
    b = sc.calibrate(sc.table_frame(x, counts), 128)
    assert a[:2] == b[:2] and a[2]["frames"] == b[2]["frames"]


def test_tracking_steps_down_when_the_crossing_lies_past_the_window():
    # the code crosses at 1034, past the last rising strobe (1029): no trip, one step down a reading
    late = [1034.0 - 2.5 * (100 - c) for c in range(256)]
    new, info = sc.track(sc.table_frame(late), 100, 20)
    assert new == 99 and info["t8"] is None
    # a comparator high as the ramp starts is no reading: no step
    new, _ = sc.track(lambda c, f: 0, 100, 20)
    assert new == 100
