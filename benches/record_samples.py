#!/usr/bin/env python3
"""Record of a mismatch or crossing run (`make mismatch`, `make crossings`): one markdown table.

Reads the run folders that `signoff sim CONFIG BENCH --out OUT` leaves in OUT/spec/BENCH/<where>/ and,
from each folder's logs (run.log, post.log or command.log), the figures printed as "name = value"
for the names asked.  Writes a table with one line a folder (sample or corner), sorted by sample
number or name, to stdout.  Exits non-zero when the bench's folder is missing, holds no run, or a
run lacks a figure or prints it twice or garbled: a record with a hole is no record.
"""
import math
import os
import re
import sys


class RecordError(Exception):
    pass


def figures(text, names):
    """{name: value} of the asked names, each printed exactly once as 'name = number'."""
    out = {}
    for name in names:
        vals = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if len(vals) != 1:
            raise RecordError(f"{name}: {len(vals)} values")
        try:
            out[name] = float(vals[0])
        except ValueError:
            raise RecordError(f"{name}: not a number: {vals[0]}")
        if not math.isfinite(out[name]):
            raise RecordError(f"{name}: not finite: {vals[0]}")
    return out


def order(where):
    m = re.search(r"sample_(\d+)$", where)
    return (0, int(m.group(1)), where) if m else (1, 0, where)


def collect(bench_dir, names):
    if not os.path.isdir(bench_dir):
        raise RecordError(f"{bench_dir}: no such folder")
    rows = []
    for where in sorted(os.listdir(bench_dir), key=order):
        d = os.path.join(bench_dir, where)
        if not os.path.isdir(d):
            continue
        text = ""
        for log in ("run.log", "post.log", "command.log"):
            p = os.path.join(d, log)
            if os.path.isfile(p):
                with open(p, errors="replace") as fh:
                    text += fh.read() + "\n"
        try:
            rows.append((where, figures(text, names)))
        except RecordError as e:
            raise RecordError(f"{d}: {e}")
    if not rows:
        raise RecordError(f"{bench_dir}: no runs")
    return rows


def table(rows, names):
    lines = ["| run | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for where, figs in rows:
        lines.append(f"| {where} | " + " | ".join(f"{figs[n]:.4g}" for n in names) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 3:
        print("usage: record_samples.py BENCH_DIR NAME [NAME ...]", file=sys.stderr)
        return 2
    try:
        sys.stdout.write(table(collect(argv[1], argv[2:]), argv[2:]))
    except RecordError as e:
        print(f"record_samples.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
