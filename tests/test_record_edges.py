"""Tests of the range-end record (benches/record_edges.py)."""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(os.path.dirname(HERE), "benches", "record_edges.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import record_edges as r  # noqa: E402


def out(bits, figs):
    return f"conv{bits} tt: " + ", ".join(f"{k}={v}" for k, v in figs.items()) + "\n"


GOOD10 = {"vin_090mv_code": 0, "vin_090mv_ovr": 0, "vin_090mv_unr": 1,
          "vin_100mv_code": 0, "vin_100mv_ovr": 0, "vin_100mv_unr": 0,
          "vin_600mv_code": 1023, "vin_600mv_ovr": 0, "vin_600mv_unr": 0,
          "vin_620mv_code": 1023, "vin_620mv_ovr": 1, "vin_620mv_unr": 0}
GOOD8 = {"vin_090mv_code": 0, "vin_090mv_ovr": 0, "vin_090mv_unr": 1,
         "vin_100mv_code": 1, "vin_100mv_ovr": 0, "vin_100mv_unr": 0,
         "vin_599mv_code": 255, "vin_599mv_ovr": 0, "vin_599mv_unr": 0,
         "vin_620mv_code": 255, "vin_620mv_ovr": 1, "vin_620mv_unr": 0}


GOOD8T = {"vin_599mv_code": 255, "vin_599mv_ovr": 0, "vin_599mv_unr": 0,
          "vin_100mv_code": 0, "vin_100mv_ovr": 0, "vin_100mv_unr": 0}


def run(tmp_path, f10, f8, f8t=GOOD8T):
    a, b, c = tmp_path / "e10.txt", tmp_path / "e8.txt", tmp_path / "e8t.txt"
    a.write_text(out(10, f10))
    b.write_text(out(8, f8))
    c.write_text(out(8, f8t))
    return subprocess.run([sys.executable, SCRIPT, str(a), str(b), str(c)], capture_output=True, text=True)


def test_known_good_record_passes(tmp_path):
    p = run(tmp_path, GOOD10, GOOD8)
    assert p.returncode == 0, p.stderr
    assert p.stdout.count("as asked") == 10


def test_third_run_flag_after_full_scale_is_missed(tmp_path):
    # 0.1005 V flagged UNR in the frame after 0.599 V (the reset's history) is a miss of its own line
    p = run(tmp_path, GOOD10, GOOD8, dict(GOOD8T, vin_100mv_unr=1))
    assert p.returncode == 1
    assert [ln for ln in p.stdout.splitlines() if ln.endswith("MISSED |")] == \
        ["| 8, third run | 0.1005 | 0 | 0 | 1 | 0 | 0 | 0 | MISSED |"]


def test_third_run_must_be_given(tmp_path):
    a, b = tmp_path / "e10.txt", tmp_path / "e8.txt"
    a.write_text(out(10, GOOD10))
    b.write_text(out(8, GOOD8))
    p = subprocess.run([sys.executable, SCRIPT, str(a), str(b)], capture_output=True, text=True)
    assert p.returncode == 2 and "usage" in p.stderr


def test_below_range_must_flag_unr():
    assert r.judge(0.09, 10, 0, 0, 1)[3]
    assert not r.judge(0.09, 10, 0, 0, 0)[3]        # UNR lost
    assert not r.judge(0.09, 10, 1023, 0, 0)[3]     # the old wrap to full scale (review D7)


def test_above_range_must_flag_ovr_in_both_ranges():
    assert r.judge(0.62, 8, 255, 1, 0)[3]
    assert not r.judge(0.62, 8, 1023, 1, 0)[3]      # a 10-bit code in the 8-bit range
    assert not r.judge(0.62, 10, 1023, 0, 0)[3]


def test_swapped_flags_are_missed(tmp_path):
    bad = dict(GOOD10, vin_620mv_ovr=0, vin_620mv_unr=1)
    p = run(tmp_path, bad, GOOD8)
    assert p.returncode == 1
    assert "MISSED" in p.stdout


def test_missing_figure_fails(tmp_path):
    bad = {k: v for k, v in GOOD10.items() if k != "vin_090mv_unr"}
    p = run(tmp_path, bad, GOOD8)
    assert p.returncode == 1
    assert "no figures" in p.stderr


def test_in_range_input_next_to_full_scale_must_not_flag_ovr(tmp_path):
    # an input 0.5 LSB8 below 0.6 V that reads 255 with OVR set (the first circuit's fault) is missed
    bad = dict(GOOD8, vin_599mv_ovr=1)
    p = run(tmp_path, GOOD10, bad)
    assert p.returncode == 1 and "MISSED" in p.stdout
    bad = dict(GOOD10, vin_100mv_unr=1)
    p = run(tmp_path, bad, GOOD8)
    assert p.returncode == 1 and "MISSED" in p.stdout
