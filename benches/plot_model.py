#!/usr/bin/env python3
"""Plots for the datasheet from a signoff run (`make plots`):

  model_inl_dnl.png  10-bit INL and DNL from the behavioural model at each corner, at the code of the
                     model's own calibration (the parameters the model bench wrote in its run folder,
                     model_params.json; the calibration and the transfer recomputed from them)
  conv_codes.png     codes of the conversions on transistors (benches conv8 and conv10) against the
                     input, as the error from the ideal code in LSB of each range

Usage: python3 benches/plot_model.py RUNS_DIR OUT_DIR, where RUNS_DIR is the spec folder of a signoff
run (build/signoff/shram/spec).
"""
import json
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import measure as m  # noqa: E402
import model as bench  # noqa: E402
from shram_model import Model, Params  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def load_params(path):
    with open(path) as fh:
        return Params.from_dict(json.load(fh))


def pyplot():
    """matplotlib, imported only to draw (`make plots` installs it; the tests do without)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def inl_dnl(runs, out):
    plt = pyplot()
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    for corner in CORNERS:
        p = load_params(os.path.join(runs, "model", corner, "model_params.json"))
        code, err = bench.calibrated_code(p)
        inl, dnl, fs = Model(p).linearity(code)
        c = np.arange(1, 1024)
        a1.plot(c, inl, lw=0.8, label=f"{corner}: trim {code}{' CAL_ERR' if err else ''}, "
                                      f"INL {np.max(np.abs(inl)):.2f}, FS {fs:+.2f} LSB")
        a2.plot(c[:-1], dnl, lw=0.8, label=corner)
    a1.set_ylabel("INL (LSB)")
    a2.set_ylabel("DNL (LSB)")
    a2.set_xlabel("code (10-bit)")
    a1.set_title("Model, 10-bit, after its calibration (terminal-based)", fontsize=9)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    a1.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "model_inl_dnl.png"))


def conv_points(log, bits):
    """(input V, error in LSB of the range) of each conversion in a conv bench's log."""
    pts = []
    for mv, code in re.findall(r"^vin_(\d+)mv_code = (\d+)", log, re.M):
        vin = int(mv) / 1000
        pts.append((vin, m.code_err(int(code), vin, bits)))
    if not pts:
        raise m.MeasureError("no conversion in the log")
    return pts


def conv_codes(runs, out):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(5, 3), dpi=100)
    for bits, mark in ((8, "o"), (10, "s")):
        for corner in CORNERS:
            path = os.path.join(runs, f"conv{bits}", corner, "command.log")
            if bits == 10 and not os.path.exists(path):
                continue                      # conv10 runs at typical alone
            with open(path) as fh:
                pts = conv_points(fh.read(), bits)
            ax.plot(*zip(*pts), marker=mark, ls="-", lw=0.6, label=f"{bits}-bit, {corner}")
    ax.axhspan(-2, 2, color="0.9", zorder=0)
    ax.set_xlabel("input (V)")
    ax.set_ylabel("code error (LSB of the range)")
    ax.set_title("Conversions on transistors, model's calibration code", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "conv_codes.png"))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_model.py RUNS_DIR OUT_DIR", file=sys.stderr)
        sys.exit(2)
    inl_dnl(sys.argv[1], sys.argv[2])
    conv_codes(sys.argv[1], sys.argv[2])
