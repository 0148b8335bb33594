"""Tests of the behavioural model (model/shram_model.py) and of its bench's own code (benches/model.py)
with known answers."""
import math
import os
import sys
from dataclasses import replace

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import model as bench  # noqa: E402
import measure  # noqa: E402
from shram_model import (LEAK_CODES, LEVELS, LOW_BITS, T_CLK, TRIM_KNOTS, Model, Params, lsb,  # noqa: E402
                         nominal_slope)

LSB10 = lsb(10)


def nominal_code(model):
    """The code whose slope lies nearest nominal."""
    return min(range(256), key=lambda c: abs(model.slope(c) / nominal_slope(10) - 1))


def test_ideal_ramp_is_linear_with_ten_bits():
    m = Model(Params.nominal())
    c = nominal_code(m)
    assert 100 < c < 125                      # the plan centres code 128 3.5 % slow
    inl, dnl, fs = m.linearity(c)
    assert np.max(np.abs(inl)) < 0.01 and np.max(np.abs(dnl)) < 0.01
    assert abs(fs) < 0.5                      # one trim step is 0.24 % = 2.5 LSB at full scale
    assert m.enob(c) > 9.95


def test_noise_lowers_enob_as_quantisation_and_noise_add():
    # sigma 0.5 LSB: SINAD falls by 10 log10(1 + 12 * 0.25) = 6.02 dB, one bit
    m = Model(Params.nominal(sig_cmp=0.5 * LSB10))
    assert m.enob(nominal_code(m)) == pytest.approx(9.0, abs=0.1)


def test_full_scale_error_follows_the_slope():
    c = nominal_code(Model(Params.nominal()))
    base = Model(Params.nominal()).linearity(c)[2]
    # a ramp 1 % fast: each transition needs a 1 % higher input, full scale reads 10.23 LSB low; 1 %
    # slow, 10.23 LSB high; half the slope doubles every code
    assert Model(Params.nominal(slope_scale=1.01)).linearity(c)[2] - base == pytest.approx(-10.23, abs=0.05)
    assert Model(Params.nominal(slope_scale=0.99)).linearity(c)[2] - base == pytest.approx(10.23, abs=0.05)
    assert Model(Params.nominal(slope_scale=0.5)).linearity(c)[2] - base == pytest.approx(511.5, abs=1)


def test_lag_of_half_a_clock_centres_the_codes_and_its_sign_matters():
    p = Params.nominal(s128=1.0)     # nominal slope at code 128
    vin = 0.1 + 512.5 * LSB10                                # the middle of code 512
    assert Model(p).convert(vin, 128, 10) == (512, 0, 0)
    assert Model(replace(p, tau=-T_CLK / 2)).convert(vin, 128, 10) == (511, 0, 0)
    assert Model(replace(p, tau=1.5 * T_CLK)).convert(vin, 128, 10) == (513, 0, 0)


def test_range_ends_read_as_the_controller_flags_them():
    p = Params.nominal(s128=1.0)
    m = Model(p)
    assert m.convert(0.09, 128, 10) == (0, 0, 1)
    assert m.convert(0.62, 128, 10) == (1023, 1, 0)
    assert m.convert(0.62, 128, 8) == (255, 1, 0)
    assert m.convert(0.1 + 100.5 * lsb(8), 128, 8) == (100, 0, 0)


def test_unr_comes_from_the_hold_strobe_not_from_a_trip_at_edge_0():
    # review D7: the hold strobe at edge -1 sees VRAMP held at VZ.  0.1 mV below 0.1 V flags UNR;
    # 0.1 mV above, with a lag of a tenth of a clock, the ramp's first strobe (edge 0, half a clock
    # into the ramp) trips: code 0 and no flag, in both ranges
    m = Model(replace(Params.nominal(s128=1.0), tau=0.1 * T_CLK))
    for bits in (8, 10):
        assert m.convert(0.1 - 1e-4, 128, bits) == (0, 0, 1)
        assert m.crossing(0.1 + 1e-4, 128, bits == 8) < 0          # trips at edge 0
        assert m.convert(0.1 + 1e-4, 128, bits) == (0, 0, 0)
    # the flag's edge moves with the comparator's threshold VH + off: at 0.5 mV above 0.1 V an offset
    # of +1 mV (the comparator needs VRAMP 1 mV above VH) reads in range, one of -1 mV flags UNR
    assert Model(Params.nominal(s128=1.0, off=(1e-3,))).convert(0.1005, 128, 8) == (0, 0, 0)
    assert Model(Params.nominal(s128=1.0, off=(-1e-3,))).convert(0.1005, 128, 8) == (0, 0, 1)


def test_leakage_shows_in_the_8_bit_gain():
    # equation (3): the mirror's current is 4x, the leakage drift d is not; a drift pulling VRAMP down
    # (d < 0) takes 1 % off the 10-bit slope and only a quarter of that off the 8-bit slope
    d = -0.01 * 0.965 * nominal_slope(10)
    m = Model(Params.nominal(leak=((d,) * 3,) * 3))
    assert m.slope(128, True) == pytest.approx(4 * (m.slope(128) - d) + d)
    assert m.slope(128, True) / (4 * m.slope(128)) == pytest.approx(1.0075, rel=1e-9)


def test_trim_law_low_bits_add_within_a_group():
    m = Model(Params.nominal())
    for c in (0, 17, 113, 255):
        assert 1 / m.s10(c) == pytest.approx((0.7 + 0.3 * c / 128) / (0.965 * nominal_slope(10)))


def test_worst_keeps_the_sign_of_the_largest_either_order():
    assert bench.worst([1.5, -2.0]) == -2.0
    assert bench.worst([-2.0, 1.5]) == -2.0
    assert bench.worst([0.3, -0.1, 0.2]) == 0.3


# ---- benches/model.py: parameters from the decks' results ----------------------------------------
def ramp(slope, step=0.0, n=600):
    """A ramp record as the slope deck writes it, from the reset's opening."""
    t = np.linspace(0, 0.55 / slope, n) + 2e-6
    return t, [0.1 + step + slope * (t - t[0])]


def results(tau=20e-9, off_s=0.1e-3, leak=0.0):
    p = Params.nominal()
    m = Model(p)
    s8 = 4 * m.slope(128)
    r = {("slope", c, 0): ramp(m.s10(c)) for c in TRIM_KNOTS + LOW_BITS + (255,)}
    r[("slope", 128, 1)] = ramp(s8)
    r[("slope_d9",)] = ramp(0.99 * m.s10(128))          # 1 % slower, 20 K away
    r.update({("leak", c): [leak] * 3 for c in LEAK_CODES})
    r.update({("cmp", v, 0): {"off": off_s + m.slope(128) * tau, "pull": 0.0, "delay": 1e-9} for v in LEVELS})
    r[("cmp", 0.35, 1)] = {"off": off_s + s8 * tau, "pull": 0.0}
    r[("th",)] = [0.0, 0.0, 0.0, 0.0]
    r[("cmp_noise",)], r[("th_noise",)] = [60.0], [20.0]
    r[("ramp_noise",)] = (30.0, 15e-12)                     # uV at code 128, C(128)
    return r


def test_params_from_recover_the_lag_and_offset(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    p, figs = bench.params_from(results(tau=20e-9, off_s=0.1e-3))
    assert p.tau == pytest.approx(20e-9, rel=1e-3)
    assert np.polynomial.polynomial.polyval(0.35, p.off) == pytest.approx(0.1e-3, rel=1e-3)
    assert p.r8 == pytest.approx(4.0, rel=1e-4)
    # the ramp's noise and reset kT/C taken at the calibrated capacitance, 0.965 x C(128)
    c_cal = 0.965 * 15e-12
    assert p.sig_ramp == pytest.approx(30e-6 / 0.965, rel=1e-6)
    assert p.sig_reset == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / c_cal), rel=1e-6)
    assert p.sigma == pytest.approx(math.sqrt(60e-6 ** 2 + p.sig_ramp ** 2 + 20e-6 ** 2 + p.sig_reset ** 2))
    assert figs["slope_t128_err_pct"] == pytest.approx(-3.5, abs=0.01)
    assert abs(figs["trim_law_resid_pct"]) < 1e-6


def test_d9_moves_the_die_20_k_inward(monkeypatch):
    for corner, d9 in (("27", 47), ("-40", -20), ("105", 85), ("90", 70), ("85", 105)):
        monkeypatch.setenv("SIGNOFF_TEMP", corner)
        assert bench.d9_temp() == d9
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(ValueError):
        bench.d9_temp()


def test_d9_slope_deck_sets_its_temperature_in_the_control_block(monkeypatch, tmp_path):
    corner_env(monkeypatch, tmp_path, "* cells\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    deck = bench.d9_slope_deck()
    assert ".control\nset num_threads=1\nset temp = 85\n" in deck and deck.count("set temp") == 1
    assert ".param trim=128\n.param mode8=0\n" in deck
    monkeypatch.setattr(bench.conv, "slope_deck", lambda code, mode8: ".control\nop\n.endc\n")
    with pytest.raises(bench.conv.BenchError):
        bench.d9_slope_deck()


def test_d9_slope_change_is_the_ratio_of_the_two_ramps(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    r = results()
    _, figs = bench.params_from(r)
    assert figs["d9_temp_c"] == 47
    assert figs["d9_slope_change_pct"] == pytest.approx(-1.0, abs=1e-3)
    t, (v,) = r[("slope", 128, 0)]
    r[("slope_d9",)] = (t, [0.1 + 1.02 * (v - 0.1)])         # 2 % faster: the sign follows
    assert bench.params_from(r)[1]["d9_slope_change_pct"] == pytest.approx(2.0, abs=1e-3)
    del r[("slope_d9",)]
    with pytest.raises(KeyError):
        bench.params_from(r)


def test_drift_follows_the_sign_of_the_slope_change():
    p, _ = bench.params_from(results())
    trim, kept_slow, _, tracked_slow = bench.drift(p, -1.0)
    _, kept_fast, _, tracked_fast = bench.drift(p, +1.0)
    # a 1 % slower ramp reads about 10 LSB high at full scale, a faster one as much low
    assert kept_slow - kept_fast == pytest.approx(20.5, abs=2.0)
    assert kept_slow > 5 and kept_fast < -5
    assert abs(tracked_slow) < 2 and abs(tracked_fast) < 2


def test_params_from_rejects_a_lag_of_the_wrong_sign():
    with pytest.raises(bench.conv.BenchError):
        bench.params_from(results(tau=-20e-9))


def test_params_from_fails_on_a_garbled_ramp_or_a_missing_deck():
    r = results()
    t, (v,) = r[("slope", 128, 0)]
    r[("slope", 128, 0)] = (t, [v * np.nan])
    with pytest.raises(measure.MeasureError):
        bench.params_from(r)
    r = results()
    del r[("th",)]
    with pytest.raises(KeyError):
        bench.params_from(r)


def corner_env(monkeypatch, tmp_path, netlist_text):
    """signoff's environment for one bench at tt, with its own folder, header and cells files."""
    folder = tmp_path / f"bench{len(list(tmp_path.iterdir()))}"
    folder.mkdir()
    (folder / "header.spice").write_text("* tt\n")
    (folder / "cells.spice").write_text(netlist_text)
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_DIR", str(folder)),
                        ("SIGNOFF_HEADER", str(folder / "header.spice")),
                        ("SIGNOFF_NETLIST", str(folder / "cells.spice"))):
        monkeypatch.setenv(name, value)


def test_benches_of_a_corner_share_the_decks_only_when_their_inputs_match(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(bench, "RUNS", str(tmp_path / "runs"))
    monkeypatch.setattr(bench, "run_decks", lambda: runs.append(1) or results(tau=20e-9))
    work = tmp_path / "w"
    work.mkdir()
    corner_env(monkeypatch, work, "* cells A\n")
    p1, f1 = bench.measure()                                   # the first runs the decks
    corner_env(monkeypatch, work, "* cells B\n")               # another bench, same inputs: its
    p2, f2 = bench.measure()                                   # cells file's comment differs
    assert len(runs) == 1 and p2 == p1 and f2 == f1 and p2.tau == pytest.approx(20e-9, rel=1e-3)
    corner_env(monkeypatch, work, "* cells B\nR1 a b 1k\n")    # other cells: its own decks
    bench.measure()
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")             # another corner: its own decks
    bench.measure()
    assert len(runs) == 3


def test_a_failed_first_bench_leaves_no_results(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "RUNS", str(tmp_path / "runs"))
    corner_env(monkeypatch, tmp_path, "* cells\n")

    def broken():
        raise bench.conv.BenchError("a deck failed")
    monkeypatch.setattr(bench, "run_decks", broken)
    with pytest.raises(bench.conv.BenchError):
        bench.measure()
    monkeypatch.setattr(bench, "run_decks", lambda: results())
    assert bench.measure()[0].tau > 0                          # the next one runs the decks itself


def test_codes_near_the_target_stay_in_the_array():
    assert bench.near_codes(100) == tuple(range(92, 109))
    assert bench.near_codes(3) == tuple(range(0, 17))
    assert bench.near_codes(250) == tuple(range(239, 256))


def test_codes_measured_outright_override_the_weights():
    s_nom = nominal_slope(10)
    s10 = {c: s_nom * (1 + c / 256) for c in TRIM_KNOTS + LOW_BITS}
    s10[101] = 1.5 * s_nom                                   # a code measured outright
    law = bench.trim_law(s10)
    m = Model(Params(**law))
    assert m.s10(101) == pytest.approx(1.5 * s_nom)
    # code 100 = knot 96 + bit 2: K(96) + w_2
    assert 1 / m.s10(100) == pytest.approx(1 / s10[96] + (1 / s10[4] - 1 / s10[0]))


def test_a_scaled_slope_moves_every_code_measured_or_not():
    s_nom = nominal_slope(10)
    s10 = {c: s_nom * (1 + c / 256) for c in TRIM_KNOTS + LOW_BITS}
    s10[101] = 1.5 * s_nom                                   # a code measured outright
    p = Params(**bench.trim_law(s10))
    fast, base = Model(bench.scaled(p, 2.0)), Model(p)
    for code in (0, 3, 100, 101, 255):
        assert fast.s10(code) == pytest.approx(2.0 * base.s10(code))


# ---- benches/plot_model.py: what it reads ---------------------------------------------------------
import json  # noqa: E402
from dataclasses import asdict  # noqa: E402

import plot_model  # noqa: E402


def test_conv_points_read_codes_as_errors_and_fail_on_none():
    log = "trim_code = 96\nvin_150mv_code = 25\nvin_550mv_code = 231\nagree_lsb = 0\n"
    # 8-bit: 0.15 V is 25.6 LSB8 above 0.1 V, code 25 reads 25.5: -0.1; 0.55 V, 230.4: code 231 +1.1
    assert plot_model.conv_points(log, 8) == [(0.15, pytest.approx(-0.1)), (0.55, pytest.approx(1.1))]
    assert plot_model.conv_points(log, 10)[0][1] == pytest.approx(25.5 - 102.4)
    with pytest.raises(measure.MeasureError):
        plot_model.conv_points("trim_code = 96\n", 8)


def test_params_come_back_from_the_bench_file(tmp_path):
    p = Params.nominal(sig_cmp=60e-6, inv_at=((100, 1e-4),))
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(asdict(p)))
    q = plot_model.load_params(str(path))
    assert Model(q).s10(100) == pytest.approx(1e4) and Model(q).s10(7) == pytest.approx(Model(p).s10(7))
    assert q.sigma == p.sigma and q.leak == p.leak
