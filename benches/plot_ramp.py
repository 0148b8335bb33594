#!/usr/bin/env python3
"""Plot of the ramp's deviation from its least-squares line (bench ramp_bow, 10-bit range, 1.62 V,
comparator input INM at 0.6 V).

Usage: python3 benches/plot_ramp.py RUNS_DIR OUT.png, where RUNS_DIR is the spec folder of a signoff
run (build/signoff/shram/spec).  Writes a small PNG for the docs (`make plots`).
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402


def main(runs, out):
    fig, ax = plt.subplots(figsize=(5, 3), dpi=100)
    for corner in ("tt", "ss_cold", "ff_hot"):
        path = os.path.join(runs, "ramp_bow", f"{corner}_mode8_0_vdd_1.62", "ramp_bow_060.dat")
        t, (v,) = m.read_wrdata(path, 1)
        _, _, res = m.ramp_fit(t, v)
        _, vw = m._window(t, v, m.V_LO, m.V_HI)
        bow = 100.0 * max(abs(res)) / m.FS          # bow_pct_fs of the same fit, not fitted again
        ax.plot(vw, 1e3 * res, label=f"{corner}: {bow:.4f} % FS")
    ax.set_xlabel("VRAMP (V)")
    ax.set_ylabel("deviation from LS line (mV)")
    ax.set_title("Ramp bow, 10-bit range, 1.62 V, INM 0.6 V (extracted core)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_ramp.py RUNS_DIR OUT.png", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
