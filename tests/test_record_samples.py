"""Tests of the mismatch and crossing record (benches/record_samples.py)."""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(os.path.dirname(HERE), "benches", "record_samples.py")


def bench(tmp_path, logs):
    b = tmp_path / "spec" / "m0_ratio"
    for where, text in logs.items():
        (b / where).mkdir(parents=True)
        (b / where / "run.log").write_text(text)
    return b


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True)


def test_one_line_a_sample_in_sample_order(tmp_path):
    b = bench(tmp_path, {"tt_sample_10": "x\nratio_err_pct = -0.25\n", "tt_sample_2": "ratio_err_pct = 0.125\n"})
    p = run(b, "ratio_err_pct")
    assert p.returncode == 0
    lines = p.stdout.splitlines()
    assert lines[2] == "| tt_sample_2 | 0.125 |" and lines[3] == "| tt_sample_10 | -0.25 |"


def test_missing_repeated_or_garbled_figure_fails(tmp_path):
    for text in ("other = 1\n", "ratio_err_pct = 1\nratio_err_pct = 2\n", "ratio_err_pct = nan%\n", "ratio_err_pct = nan\n"):
        b = bench(tmp_path / str(abs(hash(text))), {"tt_sample_1": text})
        p = run(b, "ratio_err_pct")
        assert p.returncode != 0 and p.stdout == ""


def test_missing_or_empty_folder_fails(tmp_path):
    assert run(tmp_path / "none", "x").returncode != 0
    (tmp_path / "empty").mkdir()
    assert run(tmp_path / "empty", "x").returncode != 0
