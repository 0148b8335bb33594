#!/usr/bin/env python3
"""conv8 / conv10: conversions on the whole converter, on transistors, at one corner.

Run by signoff as a command bench (`python3 benches/conv.py 8` or `10`), once per corner, in
$SIGNOFF_DIR, with the corner's models in $SIGNOFF_HEADER and the leaf cells in $SIGNOFF_NETLIST.

1. The trim code: the behavioural model's calibration at this corner (benches/model.py: the model's
   block decks, then the controller's search run on the model, model/shram_cal.py).  Calibration is
   never run on transistors here (review D11): it takes too long for CI; `make calibrate` records it.
   With --same-die (mismatch records) the code comes instead from slope runs of the whole converter's
   own netlist under the sample's seed (review F7): 1/slope is nearly linear in the code, so the code
   whose slope is nominal follows (measure.code_from_slopes), refined by up to two Newton steps.
2. One conversion run: the whole macro (netlist/shram_analog.spice) driven by the controller
   (rtl/shram_ctrl.sv in d_cosim) through kit buffers (benches/frame.sp).  The host writes the trim
   code through trim_we, raises en and selects the range; the controller waits 512 clocks, switches
   the range and runs one discarded frame, then converts the inputs (0.15, 0.35, 0.55 V), each in its
   own frame.
Prints, for each input: code, err_lsb (architecture section 2), the model's code for the same input
and trim (model_code), the analog supply current idda_ua averaged over its frame; then agree_lsb, the
largest |model code - transistor code| over the inputs, and pg_drift_mv, how far PG moves during the first converting frame
(review D15: the range switch and the start-up have settled by then).
Every ngspice run has one thread (signoff sets OMP_NUM_THREADS=1).  The 8-bit inputs are converted
in one run; in the 10-bit range each input has its own run (the wait, the discarded frame, then its
frame), and the runs go at once: one run of three 10-bit frames was the longest path of CI (about
19 minutes of one core at tt); the three runs of one frame took 11.5 minutes together in the CI run
of 2026-12-25, at about 1.6 times the CPU.  The
model's block decks run once per corner for all the benches that need them (benches/model.py,
measure).
"""
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VINS = (0.15, 0.35, 0.55)          # the rows' inputs; SHRAM_VINS replaces them (make edges)


class BenchError(Exception):
    pass


def env(name):
    v = os.environ.get(name)
    if v is None:
        raise BenchError(f"{name} is not set: run under signoff")
    return v


# The controller's Icarus image.  ngspice lowercases the strings of a .model line, so d_cosim's
# sim_args would lose the capitals of an absolute path (a project cloned under /tmp/ciF looked for
# /tmp/cif/...): the decks name a copy in their own run folder instead (run() makes it).
COSIM = "build/shram_cosim.vvp"


def includes():
    """The corner's models (with .param vdd and vccd) and the leaf cells."""
    return f".include {env('SIGNOFF_HEADER')}\n.include {env('SIGNOFF_NETLIST')}"


def deck_from(bench, default, values):
    """A bench deck of benches/ with its parameter line replaced, the corner's models and cells added."""
    with open(os.path.join(ROOT, "benches", bench)) as fh:
        text = fh.read()
    if default not in text:
        raise BenchError(f"benches/{bench}: its parameter line '{default.strip()}' has changed")
    title, rest = text.split("\n", 1)
    rest = rest.replace(default, values).replace(f'"$ROOT/{COSIM}"', f'"./{os.path.basename(COSIM)}"')
    return "\n".join([title, includes(), rest.replace("$ROOT", ROOT)])


def slope_deck(code, mode8=0):
    """The slope bench's deck (ramp path) at one trim code and range; writes slope.dat."""
    return deck_from("slope.sp", ".param trim=128\n.param mode8=0\n", f".param trim={code}\n.param mode8={mode8}\n")


FRAME_LINE = ".param nconv=1 vin0=0.65 vin1=0.35 vin2=0.35 vin3=0.35 trim=128 mode8=0\n"


# The latch decides from a few mV at its input within a nanosecond.  At ngspice's default reltol (1e-3)
# its decisions for inputs under about 0.5 mV at the comparator's input are numerical noise (not
# monotonic in the input); at 1e-4 they are monotonic and agree with 1e-5 runs within one strobe step
# of the 10-bit ramp (docs/design-notes.md).  The 8-bit conversions run at 1e-4 (0.9 s of CPU a strobe);
# the 10-bit ones, four times finer and with four times the strobes, run at the default, whose
# numerical uncertainty of one to two LSB10 stays inside the +-4 LSB of conv10_typical.
RELTOL = {8: ".option reltol=1e-4\n", 10: ""}


def conv_deck(bits, code, vins):
    """Whole converter (benches/frame.sp, the supply bench's deck): one converting frame per input."""
    if not 1 <= len(vins) <= 4:
        raise BenchError(f"frame.sp converts 1 to 4 inputs in a run, not {len(vins)}")
    v = list(vins) + [vins[-1]] * (4 - len(vins))
    return deck_from("frame.sp", FRAME_LINE,
                     RELTOL[bits] + f".param nconv={len(vins)} vin0={v[0]} vin1={v[1]} vin2={v[2]} "
                     f"vin3={v[3]} trim={code} mode8={1 if bits == 8 else 0}\n")


def frame_slope_deck(code):
    """The whole converter (benches/frame.sp, its circuit and controller unchanged) at one trim code in
    the 10-bit range, run only to the end of the discarded frame that follows the 512-clock wait: VRAMP
    of that frame's ramp goes to frame_slope.dat.  Same netlist as the conversion run, so that under
    one mismatch seed the slope and the conversions belong to the same devices (review F7)."""
    deck = deck_from("frame.sp", FRAME_LINE,
                     f".param nconv=1 vin0=0.05 vin1=0.05 vin2=0.05 vin3=0.05 trim={code} mode8=0\n")
    if ".tran 10n {tstop}\n.control" not in deck:
        raise BenchError("benches/frame.sp: its .tran/.control lines have changed")
    head = deck[:deck.index(".tran 10n {tstop}")]
    # the discarded frame starts at edge 523, its ramp 120 clocks later and runs 1026 clocks
    return head + """.control
set num_threads=1
save v(xdut.vramp)
tran 10n 67u 25.7u
wrdata frame_slope.dat v(xdut.vramp)
.endc
.end
"""


def run(deck_text, name):
    """Write and run one deck in its own folder; return its log text.  Fails on any error."""
    d = os.path.join(env("SIGNOFF_DIR"), name)
    os.makedirs(d, exist_ok=True)
    path = os.path.join(d, "run.sp")
    with open(path, "w") as fh:
        fh.write(deck_text)
    if f'"./{os.path.basename(COSIM)}"' in deck_text:
        try:
            shutil.copyfile(os.path.join(ROOT, COSIM), os.path.join(d, os.path.basename(COSIM)))
        except OSError as e:
            raise BenchError(f"{name}: the controller's image {COSIM} cannot be copied ({e}); run `make rtl`")
    p = subprocess.run(["ngspice", "-b", path], cwd=d, capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(d, "run.log"), "w") as fh:
        fh.write(log)
    if p.returncode != 0 or re.search(r"^\s*Error|fatal|failed|not found|singular", log, re.M | re.I):
        raise BenchError(f"{name}: ngspice failed, see {d}/run.log")
    return d, log


def figure(log, name):
    vals = re.findall(rf"^{name} = (\S+)", log, re.M)
    if len(vals) != 1:
        raise BenchError(f"figure {name}: {len(vals)} values in the log")
    try:
        return float(vals[0])
    except ValueError:
        raise BenchError(f"figure {name}: not a number: {vals[0]}")


def model_code():
    """The model's calibration code at this corner and the model itself (benches/model.py)."""
    import model as mdl                      # benches/model.py uses this file's deck runner
    p, _ = mdl.measure()
    code, err = mdl.calibrated_code(p)
    print(f"model_cal_err = {int(err)}")
    return code, mdl.Model(p)


def same_die_code():
    """Code from slope runs of the whole converter's own netlist (mismatch samples, review F7)."""
    target = m.nominal_slope(10)

    def slope_at(c):
        d, _ = run(frame_slope_deck(c), f"slope_t{c:03d}")
        t, (v,) = m.read_wrdata(os.path.join(d, "frame_slope.dat"), 1)
        k, _, _ = m.ramp_fit(t, v, 0.15, 0.45)
        print(f"slope_t{c:03d}_err_pct = {100 * (k / target - 1):.4g}")
        return k

    codes = (0, 128, 255)
    measured = {c: slope_at(c) for c in codes}
    code = m.code_from_slopes(codes, [measured[c] for c in codes], target)
    # the trim array's steps are not all equal (docs/layout-notes.md), so 1/slope is not quite a line:
    # measure at that code and take one Newton step with the fit's gradient; keep the nearer
    gradient = m.trim_gradient(codes, [measured[c] for c in codes])
    for _ in range(2):
        if code in measured:
            break
        measured[code] = slope_at(code)
        code = m.next_code(code, measured[code], gradient, target)
    return m.nearest_code(measured, target)


def main(bits, same_die=False):
    """The code from the model's calibration (or, same_die, from the whole converter's own slope
    runs), then the conversions on transistors."""
    if bits not in (8, 10):
        raise BenchError("usage: conv.py 8|10 [--same-die]")
    if same_die:
        code, model = same_die_code(), None
    else:
        code, model = model_code()
    print(f"trim_code = {code}")
    vins = [float(v) for v in os.environ.get("SHRAM_VINS", "").split()] or VINS
    if bits == 10:                           # each input its own run, all at once
        with cf.ThreadPoolExecutor(len(vins)) as ex:
            logs = list(ex.map(lambda jv: run(conv_deck(bits, code, [jv[1]]), f"conv_f{jv[0]}")[1],
                               enumerate(vins)))
        frames = [(lg, 0) for lg in logs]
    else:
        _, log = run(conv_deck(bits, code, vins), "conv")
        logs, frames = [log], [(log, j) for j in range(len(vins))]
    agree = []
    for vin, (log, j) in zip(vins, frames):
        c, ovr, unr = (figure(log, f"{k}_f{j}") for k in ("code", "ovr", "unr"))
        tag = f"vin_{round(vin * 1000):03d}mv"
        print(f"{tag}_code = {int(c)}")
        print(f"{tag}_ovr = {int(ovr)}")
        print(f"{tag}_unr = {int(unr)}")
        if m.V_LO <= vin < m.V_HI:           # an error in LSB only inside the range
            print(f"err_lsb = {m.code_err(c, vin, bits):.4g}")
        if model is not None:
            mc = model.convert(vin, code, bits)[0]
            print(f"{tag}_model_code = {mc}")
            agree.append(abs(mc - int(c)))
        print(f"idda_ua = {figure(log, f'idda_ua_f{j}'):.4g}")
    if agree:
        print(f"agree_lsb = {max(agree)}")
    print(f"pg_drift_mv = {max(figure(lg, 'pg_drift_mv') for lg in logs):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 0, "--same-die" in sys.argv[2:]))
    except (BenchError, m.MeasureError, ValueError) as e:
        print(f"conv.py: {e}", file=sys.stderr)
        sys.exit(1)
