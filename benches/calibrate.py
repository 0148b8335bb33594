#!/usr/bin/env python3
"""calibrate: the controller's calibration search on the whole converter on transistors, beside the
model's calibration at the same corner (`make calibrate`, outside CI; records/shram_calibrate.toml).

Run by signoff as a command bench, once per corner, with the corner's models in $SIGNOFF_HEADER and
the leaf cells in $SIGNOFF_NETLIST: first the model's block decks and its search (benches/model.py),
then benches/calibrate.sp (over 2 h 20 min of one core).  Prints model_cal_code and model_cal_err,
the transistors' cal_trim and cal_err, and code_diff = cal_trim - model_cal_code.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import conv  # noqa: E402
import measure as m  # noqa: E402
import model as mdl  # noqa: E402


def main():
    p, _ = mdl.measure()
    code, err = mdl.calibrated_code(p)
    print(f"model_cal_code = {code}")
    print(f"model_cal_err = {int(err)}")
    _, log = conv.run(conv.deck_from("calibrate.sp", "\n", "\n"), "calibrate")
    trim = int(conv.figure(log, "cal_trim"))
    print(f"cal_trim = {trim}")
    print(f"cal_err = {int(conv.figure(log, 'cal_err'))}")
    print(f"cal_done_us = {conv.figure(log, 'cal_done_us'):.5g}")
    print(f"code_diff = {trim - code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (conv.BenchError, m.MeasureError, ValueError) as e:
        print(f"calibrate.py: {e}", file=sys.stderr)
        sys.exit(1)
