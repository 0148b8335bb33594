# SHRAM design notes

Each design failure met while building SHRAM: symptom, cause, fix. Runs named are `signoff sim`
runs of the schematic (xschem netlists) unless said otherwise.

## Tools

- **Junction areas lost.** Symptom: with only `schematic =` set in [library], the cells that
  signoff writes for a bench (`cells.spice`) carried no ad/as/pd/ps on any MOS. Cause: signoff
  re-writes a schematic netlist with the device's size parameters only. Fix: [library] also sets
  `netlist = "build/xschem/{cell}.spice"`, which signoff includes as written, so junction areas and
  the estimated wire loads stay in every simulation.
- **xschem exit code 10.** Symptom: `make netlists` stopped on a schematic with ports only. Cause:
  xschem exits 10 when a pin is left unconnected. Fix: none needed in the finished cells; the Makefile
  keeps treating any non-zero exit as a failure.
- **`>` in a .control `let`.** Symptom: "ambiguous output redirect" and an empty code. Cause:
  ngspice's control language reads `>` as a redirect. Fix: `gt`.
- **d_cosim bit order.** The first node of a d_cosim vector is the Verilog vector's MSB (checked with
  a three-bit loop-back); rtl/shram_cosim.sv lists its bits in that order.

## shram_bias

- **Start-up pull-up out of its model range.** Symptom: a fatal BSIM parameter check at ss_cold.
  Cause: a pfet 0.42/20 falls in a bin whose parameter check fails at ss. Fix: two L = 7.5 devices
  in series.
- **Start-up injector stayed on.** Symptom: SU sat at 0.79 V (tt, 1.98 V) and 1.31 V (ff, cold)
  with EN high, so the injector kept feeding the core and moved the bias. Cause: an always-on
  pull-up (gate on the inverted EN) was stronger than the one-unit sense device. Fix: pull-up gates on
  VN (starved once the core runs), a two-device stack, two sense units; SU ≤ 9 mV at every corner.
- **Bias moved with temperature.** Symptom: a weak-inversion core drifted −27/+38 % over corners,
  −17/+19 % from temperature alone. Cause: n·UT·ln K / R is PTAT. Fix: M2 made lvt, whose threshold
  step falls with temperature and cancels it: −15/+19 % over corners (mostly the resistor corner),
  ±1 % over temperature.
- **Bench ammeter rang.** Symptom: the 0 V ammeter in the start-up bench alternated 1.45/2.63 µA from
  step to step while the device carried 2.04 µA. Cause: trapezoidal integration ringing after the
  0.2 ns EN edge. Fix: `.option method=gear` in the start-up and T/H benches.

## shram_th

- **Pedestal too signal-dependent.** Symptom: pedestal variation 0.43 LSB10 at tt, 0.63 at ff_hot.
  Cause: a 2/0.5 sampling switch put much signal-dependent channel charge on VH, and the charge does
  not split evenly (20 kΩ source side against 4 pF), so the half-size dummies under-cancel. Fix: a
  1/0.15 switch; 0.03–0.11 LSB10 over the CI corners.
