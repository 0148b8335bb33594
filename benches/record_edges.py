#!/usr/bin/env python3
"""Record of `make edges` (review D6, D7): conversions at and beyond the ends of each range.

Reads the output of `signoff sim signoff/shram.toml convN --corner tt` run with SHRAM_VINS set to
the inputs below, one file a range, and writes a markdown table to stdout with the
code, OVR and UNR of each input against what the architecture's conventions ask:
0.09 V -> code 0 and UNR; 0.62 V -> code 2^N - 1 and OVR; an input just inside the range (less than
one LSB above 0.1 V or below 0.6 V) -> its code within 4 and neither flag (UNR flags only an input
below 0.1 V, OVR only one above 0.6 V).  The inputs on the range ends, 0.10 and
0.60 V, sit on a comparator decision: 0.10 V must give a code within 4 of 0 and no OVR, 0.60 V a code
within 4 of 2^N - 1 and no UNR; their other flag may go either way.
A third file, the 8-bit range with 0.599 V and then 0.1005 V, checks the reset's history: the 8-bit
frame leaves the reset 30 clocks to bring VRAMP back from about 0.6 V (docs/design-notes.md), and a
reset too slow for that makes the frame after a full-scale input start high; its inputs are judged
by the same rules.
Exits non-zero when a figure is missing or an input misses what it asks.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import V_HI, V_LO, lsb  # noqa: E402  the range and LSB conventions, one source

VINS = {10: (0.09, 0.1002, 0.5998, 0.62), 8: (0.09, 0.1005, 0.599, 0.62)}   # the inputs `make edges` asks for
AFTER_TOP = (0.599, 0.1005)                    # the third run, 8-bit, in this order


def judge(vin, bits, code, ovr, unr):
    """(ideal code, ideal OVR, ideal UNR, as asked?) of one conversion; None where either is right."""
    top = 2 ** bits - 1
    if vin < V_LO:
        return 0, 0, 1, (code, ovr, unr) == (0, 0, 1)
    if vin > V_HI:
        return top, 1, 0, (code, ovr, unr) == (top, 1, 0)
    if vin == V_LO:
        return 0, 0, None, code <= 4 and ovr == 0
    if vin == V_HI:
        return top, None, 0, code >= top - 4 and unr == 0
    ideal = int((vin - V_LO) / lsb(bits))
    return ideal, 0, 0, abs(code - ideal) <= 4 and (ovr, unr) == (0, 0)


def parse(text):
    figs = {}
    for name, val in re.findall(r"(vin_\d+mv_(?:code|ovr|unr))=([-+0-9.eE]+)", text):
        figs[name] = float(val)
    return figs


def main(argv):
    if len(argv) != 4:
        print("usage: record_edges.py EDGES10.txt EDGES8.txt EDGES8_AFTER_TOP.txt", file=sys.stderr)
        return 2
    rows, bad = [], 0
    for bits, path, vins, label in ((10, argv[1], VINS[10], "10"), (8, argv[2], VINS[8], "8"),
                                    (8, argv[3], AFTER_TOP, "8, third run")):
        with open(path) as fh:
            figs = parse(fh.read())
        for vin in vins:
            tag = f"vin_{round(vin * 1000):03d}mv"
            try:
                got = tuple(int(figs[f"{tag}_{k}"]) for k in ("code", "ovr", "unr"))
            except KeyError:
                print(f"{path}: no figures for {vin} V", file=sys.stderr)
                return 1
            c0, o0, u0, ok = judge(vin, bits, *got)
            bad += not ok
            show = lambda x: "either" if x is None else x
            rows.append(f"| {label} | {vin:.4g} | {got[0]} | {got[1]} | {got[2]} | {c0} | {show(o0)} | {show(u0)} | "
                        f"{'as asked' if ok else 'MISSED'} |")
    print("# Conversions at the range ends (review D6, D7)\n")
    print("Made by `make edges`: the whole converter on transistors at tt (ramp core extracted from its layout,")
    print("the other blocks schematic), trim code from the model's calibration at tt (conv.py, as the rows'")
    print("conversions), the inputs each in its own frame of one run a range (`signoff sim ... conv10|conv8 --corner tt` with SHRAM_VINS). In range, the")
    print("code may differ from the ideal by the converter's offset and gain error; the flags and the saturated")
    print("codes must match what is asked: UNR only below 0.1 V, OVR only above 0.6 V. The last two lines are a")
    print("third run, 8-bit, with 0.1005 V in the frame after one at 0.599 V. A MISSED line is recorded as run.\n")
    print("| bits | Vin (V) | code | OVR | UNR | ideal code | ideal OVR | ideal UNR | |")
    print("|---|---|---|---|---|---|---|---|---|")
    print("\n".join(rows))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
