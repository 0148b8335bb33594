"""Tests of the controller benches' Python side (benches/ctrl_bench.py, benches/ctrl_reset.py): the case
file, the expectations it carries, and reading the runs' output."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import ctrl_bench as cb  # noqa: E402
import ctrl_reset as cr  # noqa: E402


def case(name):
    return next(c for c in cb.CASES if c.name == name)


def test_case_file_holds_tables_draws_and_expectations_in_order():
    c = case("cal_near_edge_noise")
    e = cb.expect(c)
    lines = cb.case_text(c, e).splitlines()
    keys = [ln.split()[0] for ln in lines if ln and ln[0].isalpha()]
    assert keys == ["case", "scenario", "mode8", "trim0", "stuck", "track_n", "nconv", "param", "limit",
                    "below", "table", "table", "noise", "exp_cal", "exp_seq", "exp_fs", "exp_conv", "end"]
    t0 = lines.index("table 0")
    rows = [[float(v) for v in ln.split()] for ln in lines[t0 + 1:t0 + 257]]
    assert lines[t0 + 257] == "table 1"
    assert len(rows) == 256 and all(len(r) == 4 for r in rows)
    assert [tuple(r) for r in rows] == e["rows"][0]          # exact through the text
    n = lines.index(f"noise {len(e['noise'])}")
    assert [float(v) for v in lines[n + 1:n + 1 + len(e["noise"])]] == e["noise"]
    assert lines[lines.index("exp_fs 16") + 1] == "128 0"     # the first trial: code 128, rising


def test_hold_strobe_answer_follows_the_threshold_against_vz():
    # the hold strobe sees VRAMP at VZ: below 1 for an input 0.1 mV under 0.1 V, 0 for one 0.1 mV over
    lo, hi = case("conv_just_below_0v1"), case("conv8_just_above_0v1")
    assert cb.expect(lo)["below"] == 1 and "below 1" in cb.case_text(lo, cb.expect(lo)).splitlines()
    assert cb.expect(hi)["below"] == 0 and "below 0" in cb.case_text(hi, cb.expect(hi)).splitlines()


def test_draws_are_fixed_and_taken_one_per_full_scale_frame():
    c = case("track_drift")
    a, b = cb.expect(c), cb.expect(c)
    assert a["noise"] == b["noise"] and a["seq"] == b["seq"] and a["conv"] == b["conv"]
    frames = sum(ch in "RF" for ch in a["seq"])
    assert frames == len(a["fs"]) <= len(a["noise"])


def test_case_expectations_follow_the_frame_rules():
    e = cb.expect(case("cal_from_8bit"))
    assert e["seq"] == "dccD" + "R" * 9 + "FRFRFRF" + "dcc"
    e = cb.expect(case("conv_trip1100"))
    assert e["conv"] == [(1023, 1, 0, 128)] * 2


def test_range_change_with_start_expects_the_discarded_frame_first_in_both_directions():
    # 0.15 V is code 102 (10-bit) and 25 (8-bit) of an ideal converter; the model at trim 128 lies near
    to8 = cb.expect(case("range_change_with_start_to_8bit"))
    to10 = cb.expect(case("range_change_with_start_to_10bit"))
    assert to8["seq"] == "Ddccc" and to10["seq"] == "dDCCC"
    c8, c10 = to8["conv"][0][0], to10["conv"][0][0]
    assert 20 <= c8 <= 30 and 90 <= c10 <= 115
    assert to8["conv"] == [to8["conv"][0]] * 3 and to10["conv"] == [to10["conv"][0]] * 3
    assert to8["conv_old"][0] == c10 and to10["conv_old"][0] == c8      # the range left behind
    assert case("range_change_with_start_to_8bit").intent(to8)[0]
    # the old RTL's first result, a code of the range left behind, is not what the intent accepts
    bad = dict(to8, conv=[to8["conv_old"]] + to8["conv"][1:])
    assert not case("range_change_with_start_to_8bit").intent(bad)[0]


GOOD = ("CHECK x.frame_order PASS saw DCC expected DCC\n"
        "CHECK x.conversions FAIL saw 1/0/0@128 expected 2/0/0@128\n"
        "END x checks 2\n")


def test_parse_reads_passes_and_failures():
    checks = cb.parse(GOOD, "x")
    assert [(n, ok) for n, ok, _ in checks] == [("frame_order", True), ("conversions", False)]


@pytest.mark.parametrize("text", [
    "",                                                        # nothing printed
    GOOD.replace("END x checks 2\n", ""),                      # did not finish
    GOOD.replace("checks 2", "checks 3"),                      # a check line lost
    GOOD.replace("PASS", "PAS"),                               # garbled status
    GOOD.replace("CHECK x.conversions FAIL saw", "CHECK x.conversions FAIL"),
    GOOD.replace("CHECK x.frame", "CHECK y.frame"),            # another case's line
    "LIMIT x: clock-count limit 10 reached\n" + GOOD,          # clock-count limit
    GOOD + "END x checks 2\n",                                 # two ends
    "END x checks 0\n",                                        # no check at all
])
def test_parse_refuses_garbled_or_missing_output(text):
    with pytest.raises(cb.BenchError):
        cb.parse(text, "x")


def test_unknown_case_name_is_an_error(capsys):
    assert cb.main(["ctrl_bench.py", "no_such_case"]) == 2


def test_compile_failure_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setattr(cb, "SOURCES", ["benches/no_such_file.sv"])
    with pytest.raises(cb.BenchError):
        cb.compile_bench(str(tmp_path))


def test_reset_figure_needs_a_finished_run():
    assert cr.figure("samples checked: 5\nunknown_outputs = 0\nEND ctrl_reset\n") == 0
    assert cr.figure("unknown: cal_err\nunknown_outputs = 1\nEND ctrl_reset\n") == 1
    assert cr.figure("unknown_outputs = 0\n") is None                       # did not finish
    assert cr.figure("unknown_outputs = \nEND ctrl_reset\n") is None         # garbled
    assert cr.figure("") is None
