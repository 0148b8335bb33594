#!/usr/bin/env python3
"""SHRAM controller reset test: compiles benches/ctrl_reset.sv with rtl/shram_ctrl.sv, rtl/shram_sclk.sv
and the kit's Verilog models of the clock-gate cells, runs it in Icarus, and prints its figure
`unknown_outputs = N` last (output bits found x or z during and after reset and through en rising).

    python3 benches/ctrl_reset.py

Runs in $SIGNOFF_DIR when set, else build/helper_ctrl/ctrl_reset.  Exits non-zero when the compile or
the run fails or the figure cannot be read.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
KITV = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
SOURCES = ["benches/ctrl_reset.sv", "rtl/shram_ctrl.sv", "rtl/shram_sclk.sv"]
FIGURE_RE = re.compile(r"^unknown_outputs = (\d+)$", re.M)


def figure(text):
    """The figure of a finished run, or None when the output is not a finished run's."""
    m = FIGURE_RE.findall(text)
    if len(m) != 1 or not re.search(r"^END ctrl_reset$", text, re.M):
        return None
    return int(m[0])


def main():
    d = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "helper_ctrl", "ctrl_reset")
    os.makedirs(d, exist_ok=True)
    vvp = os.path.join(d, "ctrl_reset.vvp")
    cmd = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "ctrl_reset", "-o", vvp] + \
          [os.path.join(ROOT, s) for s in SOURCES] + \
          [os.path.join(KITV, "primitives.v"), os.path.join(KITV, "sky130_fd_sc_hd.v")]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        print("ctrl_reset: compile failed:\n" + r.stdout + r.stderr, file=sys.stderr)
        return 2
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=d)
    out = r.stdout + r.stderr
    with open(os.path.join(d, "ctrl_reset.log"), "w") as f:
        f.write(out)
    n = figure(r.stdout)
    if r.returncode != 0 or n is None:
        print("ctrl_reset: the run failed or printed no figure:\n" + out[-2000:], file=sys.stderr)
        return 2
    for line in r.stdout.splitlines():
        if line.startswith(("unknown:", "samples checked")):
            print(line)
    print(f"unknown_outputs = {n}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
