"""Known-answer tests of the bench measurements (benches/measure.py)."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure as m  # noqa: E402

CASES = os.path.join(HERE, "cases")


def ramp(slope, bow_v=0.0, n=2001, t_end=None):
    """0 V -> 0.7 V ramp of the given slope, with a parabolic bow of bow_v peak at mid-range."""
    t_end = t_end or 0.7 / slope
    t = np.linspace(0, t_end, n)
    v = slope * t
    x = (v - 0.1) / 0.5                    # 0..1 over the converted range
    v = v + bow_v * 4 * x * (1 - x) * ((x > 0) & (x < 1))
    return t, v


# ---- slope and bow ------------------------------------------------------------------------------

def test_slope_known_answer():
    s = m.nominal_slope(10) * 0.965       # 3.5 % slow
    t, v = ramp(s)
    assert m.slope_err_pct(t, v, 10) == pytest.approx(-3.5, abs=1e-6)


def test_slope_8bit_is_four_times_10bit():
    assert m.nominal_slope(8) == pytest.approx(4 * m.nominal_slope(10))
    assert m.nominal_slope(10) == pytest.approx(12.207e3, rel=1e-4)   # 12.207 V/ms


def test_slope_factor_two_is_caught():
    t, v = ramp(2 * m.nominal_slope(10))
    assert m.slope_err_pct(t, v, 10) == pytest.approx(100.0, rel=1e-6)


def test_bow_of_straight_ramp_is_zero():
    t, v = ramp(m.nominal_slope(10))
    assert m.bow_pct_fs(t, v) < 1e-9


def test_bow_known_parabola():
    # parabola of peak p over the window: LS line leaves residual p*2/3 at the middle (max |res|)
    p = 0.5e-3
    t, v = ramp(m.nominal_slope(10), bow_v=p, n=20001)
    # LS fit of 4x(1-x) on [0,1]: mean 2/3, residual at x=1/2 is 1 - 2/3 = 1/3? the linear part is
    # zero by symmetry, so the line is the mean 2/3: residuals 1/3 (middle) and -2/3 (ends).
    assert m.bow_pct_fs(t, v) == pytest.approx(100 * p * 2 / 3 / 0.5, rel=0.01)


def test_bow_sign_does_not_matter():
    p = 0.3e-3
    t, v1 = ramp(m.nominal_slope(10), bow_v=p)
    _, v2 = ramp(m.nominal_slope(10), bow_v=-p)
    assert m.bow_pct_fs(t, v1) == pytest.approx(m.bow_pct_fs(t, v2), rel=1e-6)


def test_falling_ramp_fails():
    t, v = ramp(m.nominal_slope(10))
    with pytest.raises(m.MeasureError):
        m.slope_err_pct(t, 0.7 - v, 10)


def test_ramp_that_stops_short_fails():
    t, v = ramp(m.nominal_slope(10))
    with pytest.raises(m.MeasureError):
        m.bow_pct_fs(t, np.minimum(v, 0.5))


# ---- phase margin -------------------------------------------------------------------------------

def loop(f, a0, poles):
    s = 1j * f
    T = a0 * np.ones_like(s)
    for p in poles:
        T = T / (1 + s / p)
    return T


def test_pm_single_pole_is_90():
    f = np.logspace(0, 9, 2000)
    T = loop(f, 1e4, [10.0])
    pm, fc = m.phase_margin(f, T.real, T.imag)
    assert pm == pytest.approx(90.0, abs=0.5)
    assert fc == pytest.approx(1e5, rel=0.01)


def test_pm_two_pole_known_answer():
    # second pole at the unity-gain frequency of the first: PM = 45 deg + small correction
    f = np.logspace(0, 9, 4000)
    T = loop(f, 1e4, [10.0, 1e5])
    pm, fc = m.phase_margin(f, T.real, T.imag)
    wc = fc
    expected = 180 - math.degrees(math.atan(wc / 10.0)) - math.degrees(math.atan(wc / 1e5))
    assert pm == pytest.approx(expected, abs=0.5)
    assert 45 < pm < 60


def test_pm_inverted_return_ratio_fails():
    f = np.logspace(0, 9, 200)
    T = -loop(f, 1e4, [10.0])
    with pytest.raises(m.MeasureError):
        m.phase_margin(f, T.real, T.imag)


def test_pm_no_crossing_fails():
    f = np.logspace(0, 3, 200)
    T = loop(f, 1e4, [10.0])
    with pytest.raises(m.MeasureError):
        m.phase_margin(f, T.real, T.imag)


# ---- settling -----------------------------------------------------------------------------------

def test_settle_exponential_known_answer():
    tau = 1e-6
    t = np.linspace(0, 30e-6, 30001)
    y = 2e-7 * (1 - np.exp(-np.maximum(t - 1e-6, 0) / tau))
    # within 1 %: t - t0 = tau ln(100) = 4.605 us
    assert m.settle_time(t, y, 1e-6) == pytest.approx(4.605e-6, rel=0.01)


def test_settle_event_time_matters():
    tau = 1e-6
    t = np.linspace(0, 30e-6, 30001)
    y = 1 - np.exp(-np.maximum(t - 1e-6, 0) / tau)
    assert m.settle_time(t, y, 1e-6) == pytest.approx(m.settle_time(t, y, 0) - 1e-6, rel=1e-3)


def test_settle_unsettled_record_fails():
    t = np.linspace(0, 10e-6, 1001)
    y = t * 1e5
    with pytest.raises(m.MeasureError):
        m.settle_time(t, y, 0)


# ---- codes --------------------------------------------------------------------------------------

def test_code_err_known_answers():
    lsb10 = 0.5 / 1024
    # the middle of code 102 has error 0
    assert m.code_err(102, 0.1 + 102.5 * lsb10, 10) == pytest.approx(0.0, abs=1e-9)
    # one code high
    assert m.code_err(103, 0.1 + 102.5 * lsb10, 10) == pytest.approx(1.0, abs=1e-9)
    # 8-bit LSB is four times larger
    assert m.code_err(25, 0.15, 8) == pytest.approx(25 + 0.5 - 0.05 / (0.5 / 256))


def test_code_from_slopes_recovers_code():
    # C(code) = C0 (0.7 + 0.6 code/255) / 1.0 ; slope = I / C
    i_over_c128 = m.nominal_slope(10) * 1.2          # 20 % fast at code 128
    c = lambda k: (0.7 + 0.6 * k / 255) / (0.7 + 0.6 * 128 / 255)
    codes = [0, 128, 255]
    slopes = [i_over_c128 / c(k) for k in codes]
    want = (1.2 * (0.7 + 0.6 * 128 / 255) - 0.7) / 0.6 * 255
    assert m.code_from_slopes(codes, slopes, m.nominal_slope(10)) == round(want)


def test_code_from_slopes_order_of_points_does_not_matter():
    i_over_c128 = m.nominal_slope(10) * 0.9
    c = lambda k: (0.7 + 0.6 * k / 255) / (0.7 + 0.6 * 128 / 255)
    a = [0, 128, 255]
    b = [255, 0, 128]
    sa = [i_over_c128 / c(k) for k in a]
    sb = [i_over_c128 / c(k) for k in b]
    assert m.code_from_slopes(a, sa, m.nominal_slope(10)) == m.code_from_slopes(b, sb, m.nominal_slope(10))


def test_code_from_slopes_reversed_trim_fails():
    with pytest.raises(m.MeasureError):
        m.code_from_slopes([0, 128, 255], [1.0, 1.2, 1.4], 1.1)


def test_code_from_slopes_saturates():
    c = lambda k: 0.7 + 0.6 * k / 255
    slopes = [3.0 / c(k) for k in (0, 128, 255)]     # far too fast: needs more than code 255
    assert m.code_from_slopes([0, 128, 255], slopes, 1.0) == 255


# ---- files --------------------------------------------------------------------------------------

def test_read_wrdata_pairs_and_shared_x(tmp_path):
    p = tmp_path / "a.dat"
    p.write_text("0 1 0 2\n1 3 1 4\n2 5 2 6\n")
    x, (y0, y1) = m.read_wrdata(str(p), 2)
    assert list(y0) == [1, 3, 5] and list(y1) == [2, 4, 6]
    p.write_text("0 1 2\n1 3 4\n2 5 6\n")
    x, (y0, y1) = m.read_wrdata(str(p), 2)
    assert list(y1) == [2, 4, 6]


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(tmp_path / "none.dat"), 1)


def test_read_wrdata_garbled_fails():
    with pytest.raises(m.MeasureError):
        m.read_wrdata(os.path.join(CASES, "garbled_ramp.dat"), 1)


def test_read_wrdata_nan_fails():
    with pytest.raises(m.MeasureError):
        m.read_wrdata(os.path.join(CASES, "nan_ramp.dat"), 1)


def test_post_command_prints_figure_and_fails_on_missing(tmp_path):
    t, v = ramp(m.nominal_slope(10) * 0.965, n=501)
    (tmp_path / "slope.dat").write_text("".join(f"{a:.9e} {b:.9e}\n" for a, b in zip(t, v)))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "slope", "slope.dat"],
                       env=env, capture_output=True, text=True)
    assert p.returncode == 0
    assert p.stdout.startswith("err_pct = -3.5")
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "slope", "none.dat"],
                       env=env, capture_output=True, text=True)
    assert p.returncode != 0 and p.stdout == ""


def _post(tmp_path, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), *args],
                          env=env, capture_output=True, text=True)


def test_bow_post_prints_each_ramp_and_the_worst_in_both_orders(tmp_path):
    for name, bow in (("a.dat", 0.2e-3), ("b.dat", 0.6e-3)):      # 0.04 % and 0.12 % FS
        t, v = ramp(m.nominal_slope(10), bow_v=bow, n=1001)
        (tmp_path / name).write_text("".join(f"{x:.9e} {y:.9e}\n" for x, y in zip(t, v)))
    for order in (("a.dat", "b.dat"), ("b.dat", "a.dat")):
        p = _post(tmp_path, "bow", *order)
        assert p.returncode == 0
        figs = dict(line.split(" = ") for line in p.stdout.splitlines())
        worst = float(figs["bow_pct_fs"])
        assert 0.075 < worst < 0.085     # the 0.6 mV parabola leaves 2/3 of its peak off the LS line: 0.08 % FS
        assert float(figs["bow_pct_fs_a"]) < worst / 2
    p = _post(tmp_path, "bow", "a.dat", "missing.dat")
    assert p.returncode != 0 and "bow_pct_fs =" not in p.stdout


def test_pm_post_prints_each_loop_and_the_worst_in_both_orders(tmp_path):
    f = np.logspace(0, 9, 2000)
    for name, poles in (("one.dat", [10.0]), ("two.dat", [10.0, 1e5])):    # 90 deg and about 52 deg
        T = loop(f, 1e4, poles)
        (tmp_path / name).write_text("".join(f"{a:.9e} {b:.9e} {c:.9e}\n" for a, b, c in zip(f, T.real, T.imag)))
    for order in (("one.dat", "two.dat"), ("two.dat", "one.dat")):
        p = _post(tmp_path, "pm", *order)
        assert p.returncode == 0
        figs = dict(line.split(" = ") for line in p.stdout.splitlines())
        assert 45 < float(figs["pm_deg"]) < 60
        assert float(figs["pm_deg_one"]) == pytest.approx(90, abs=0.5)
    p = _post(tmp_path, "pm", "one.dat")
    assert p.stdout.splitlines()[0].startswith("fc_hz = ") and "pm_deg = 9" in p.stdout
    p = _post(tmp_path, "pm", "one.dat", "missing.dat")
    assert p.returncode != 0 and "pm_deg =" not in p.stdout


def test_next_code_steps_to_the_target():
    # 1/slope = 1 + 0.002 (c - 100): the target's code is 100 from anywhere on the line
    s = lambda c: 1.0 / (1 + 0.002 * (c - 100))   # noqa: E731
    assert m.next_code(90, s(90), 0.002, 1.0) == 100
    assert m.next_code(130, s(130), 0.002, 1.0) == 100
    assert m.next_code(90, s(90), 0.004, 1.0) == 95      # a gradient twice too steep goes half way
    with pytest.raises(m.MeasureError):
        m.next_code(90, s(90), -0.002, 1.0)


def test_nearest_code_in_both_orders():
    assert m.nearest_code({98: 0.9966, 99: 1.0012}, 1.0) == 99
    assert m.nearest_code({99: 1.0012, 98: 0.9966}, 1.0) == 99
    assert m.nearest_code({98: 1.0030, 99: 0.9990}, 1.0) == 99
    with pytest.raises(m.MeasureError):
        m.nearest_code({}, 1.0)


def test_trim_gradient_known_answer():
    codes = [0, 128, 255]
    slopes = [1.0 / (0.7 + 0.0024 * c) for c in codes]
    assert m.trim_gradient(codes, slopes) == pytest.approx(0.0024, rel=1e-9)


def test_settle_post_end_state(tmp_path):
    tau = 1e-6
    t = np.linspace(0, 40e-6, 4001)
    y = 2e-7 * (1 - np.exp(-np.maximum(t - 1e-6, 0) / tau))
    (tmp_path / "i.dat").write_text("".join(f"{a:.9e} {b:.9e}\n" for a, b in zip(t, y)))
    (tmp_path / "t0.txt").write_text(" 0 1e-06\n")
    (tmp_path / "ok.txt").write_text(" 0 1\n")
    (tmp_path / "wrong.txt").write_text(" 0 0\n")
    (tmp_path / "garbled.txt").write_text(" 0 yes\n")
    (tmp_path / "two.txt").write_text(" 0 2\n")
    p = _post(tmp_path, "settle", "i.dat", "t0.txt", "ok.txt")
    assert p.returncode == 0 and float(p.stdout.split(" = ")[1]) == pytest.approx(4.605, rel=0.02)
    # a core found off at the end: the record's length after the event, 39 us, a lower bound that fails 20 us
    p = _post(tmp_path, "settle", "i.dat", "t0.txt", "wrong.txt")
    assert p.returncode == 0 and float(p.stdout.split(" = ")[1]) == pytest.approx(39.0, rel=1e-3)
    assert "lower bound" in p.stderr
    for bad in ("garbled.txt", "two.txt", "missing.txt"):
        p = _post(tmp_path, "settle", "i.dat", "t0.txt", bad)
        assert p.returncode != 0 and "settle_us" not in p.stdout
        assert p.stderr.startswith("measure.py: ")      # refused with a reason, not a crash


# ---- noise of the ramp current ------------------------------------------------------------------

T_RAMP = 40.96e-6


def test_charge_noise_white_known_answer():
    # white S_I: the charge's variance is S_I t / 2 (one-sided density)
    f = np.logspace(0, 9, 181)
    asd = np.full_like(f, 1e-13)
    assert m.charge_noise_var(f, asd, T_RAMP) == pytest.approx(1e-26 * T_RAMP / 2, rel=0.01)
    assert m.charge_noise_var(f, asd, 2 * T_RAMP) == pytest.approx(1e-26 * T_RAMP, rel=0.01)
    # on 15 pF: sqrt(1e-26 * 20.48e-6) / 15 pF = 30.17 uV
    assert m.ramp_noise_uv(f, asd, 15e-12) == pytest.approx(30.17, rel=0.01)
    assert m.ramp_noise_uv(f, asd, 30e-12) == pytest.approx(30.17 / 2, rel=0.01)


def test_charge_noise_slow_current_integrates_to_t_squared():
    # a Lorentzian with its corner far below 1/t is a current constant over the window: the charge's
    # variance is t^2 times the current's, S0 * pi * fc / 2
    fc, s0 = 10.0, 1e-24
    f = np.logspace(-3, 9, 241)
    asd = np.sqrt(s0 / (1 + (f / fc) ** 2))
    assert m.charge_noise_var(f, asd, T_RAMP) == pytest.approx(T_RAMP ** 2 * s0 * math.pi * fc / 2, rel=0.01)


def test_charge_noise_high_band_is_averaged():
    # white noise only above 1 MHz (>> 1/t): variance S / (2 pi^2) * (1/f1 - 1/f2), plus the flat tail
    f = np.logspace(0, 9, 181)
    asd = np.where(f >= 1e6, 1e-12, 1e-20)
    want = 1e-24 / (2 * math.pi ** 2) * (1 / 1e6 - 1 / 1e9) + 1e-24 / (2 * math.pi ** 2 * 1e9)
    assert m.charge_noise_var(f, asd, T_RAMP) == pytest.approx(want, rel=0.03)


def test_charge_noise_bad_spectra_fail():
    f = np.logspace(0, 9, 181)
    asd = np.full_like(f, 1e-13)
    for ff, aa, t in ((f[::-1], asd, T_RAMP),             # falling frequencies
                      (f, -asd, T_RAMP),                  # a negative density
                      (f, np.where(f > 1e3, np.nan, asd), T_RAMP),
                      (f[f > 1e4], asd[f > 1e4], T_RAMP),  # starts above 0.1/t
                      (f[f < 1e5], asd[f < 1e5], T_RAMP),  # ends below 100/t
                      (f, asd[:-1], T_RAMP),
                      (f, asd, 0.0)):
        with pytest.raises(m.MeasureError):
            m.charge_noise_var(ff, aa, t)
    with pytest.raises(m.MeasureError):
        m.ramp_noise_uv(f, asd, 0.0)


def test_cap_from_ramp_known_answer():
    t, v = ramp(12e3, n=2001)                  # 12 V/ms
    assert m.cap_from_ramp(t, v, 0.18e-6) == pytest.approx(15e-12, rel=1e-6)
    with pytest.raises(m.MeasureError):
        m.cap_from_ramp(t, v, -0.18e-6)        # current of the wrong sign
    with pytest.raises(m.MeasureError):
        m.cap_from_ramp(t, 0.7 - v, 0.18e-6)   # falling ramp


def test_ramp_noise_post(tmp_path):
    f = np.logspace(0, 9, 181)
    (tmp_path / "spec.dat").write_text("".join(f"{a:.9e} {1e-13:.9e}\n" for a in f))
    t, v = ramp(12e3, n=1001)
    (tmp_path / "ramp.dat").write_text("".join(f"{a:.9e} {b:.9e}\n" for a, b in zip(t, v)))
    (tmp_path / "i.txt").write_text(" 1.8 1.8e-07\n")
    (tmp_path / "garbled.txt").write_text(" 1.8 amps\n")
    (tmp_path / "bad.dat").write_text("1 2\n2 x\n3 4\n")
    p = _post(tmp_path, "ramp_noise", "spec.dat", "ramp.dat", "i.txt")
    assert p.returncode == 0
    figs = dict(line.split(" = ") for line in p.stdout.splitlines())
    assert float(figs["ramp_c_pf"]) == pytest.approx(15.0, rel=1e-4)
    assert float(figs["ramp_noise_uv"]) == pytest.approx(30.17, rel=0.01)
    for args in (("spec.dat", "ramp.dat", "garbled.txt"), ("spec.dat", "ramp.dat", "missing.txt"),
                 ("bad.dat", "ramp.dat", "i.txt"), ("spec.dat", "ramp.dat")):
        p = _post(tmp_path, "ramp_noise", *args)
        assert p.returncode != 0 and "ramp_noise_uv" not in p.stdout
        assert p.stderr.startswith("measure.py: ")
