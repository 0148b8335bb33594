# SHRAM design notes

Each design failure met while building SHRAM: symptom, cause, fix. Every figure here comes from the
schematic (the xschem netlists with junction areas and estimated wire loads): from `signoff sim`
runs of the project's benches, or, where a note gives a seed count or a quantity no bench prints
(mismatch ratios, pedestals, capacitance changes), from scratch ngspice runs of the same netlists
outside signoff.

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
- **Whole-converter runs found no controller in a folder with capitals.** Symptom: `.ci/run` on a
  clone under /tmp/ciF failed conv8 and conv10 (every measure "out of interval"; the supply benches,
  plain decks, passed); the run log read "/tmp/cif/build/shram_cosim.vvp: Unable to open input file".
  Cause: ngspice lowercases the strings of a .model line, so d_cosim's sim_args lost the path's
  capitals (signoff's own plain decks name a copy in the run folder instead). Fix: benches/conv.py
  names `./shram_cosim.vvp` in the decks it writes and copies the image into each run folder (tests
  in tests/test_conv.py; an 8-bit frame run in /tmp/ciF/UpperT with the copy converted).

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

## shram_vi and shram_ramp

- **Bow window started in reset.** Symptom: bow 21 % FS. Cause: the dump current lifts VZ, so VRAMP in
  reset sits at 0.100009 V, already above the 0.1 V window start, and the window began at t = 0.
  Fix: the decks save the ramp only from the moment RST opens.
- **Start step in the 8-bit range.** Symptom: a 0.57 mV step at the ramp start, 8-bit bow 0.076 %.
  Cause: the bit-7 bottom-plate switch's Ron (about 7 kΩ) times its bank's current. Fix: bit switches
  4 / 2 / 1 µm wide for bits 7 / 6 / 5 (L 0.5); bow 0.021 %.
- **VR 25 mV low at ff_hot 1.62 V in the 8-bit range.** Cause: the lvt PMOS of the MODE8 gate switch
  leaked about 0.2 µA from the switched units' gate line into PG. Fix: a standard-Vt PMOS, L 0.5.
- **V-to-I loop broken at PG or VR read a phase margin of 408°.** Cause: with M0 frozen, the first
  stage, Cc and R form a positive local loop, so that open loop has a right-half-plane pole. Fix:
  break at the op-amp input (M1 gate) with Tian's method, at the joint of two kit resistors in series
  with the gate (RSA/RSB); both loop decks check that the resistor really opened.
- **Probe on a kit resistor's inner node broken under signoff.** Cause: signoff re-writes x.y.z node
  names to x.y_z. Fix: two kit resistors in series, so the break point (VRM, XM) is a cell-level net.
- **M0 unit matching.** Cause: 2/8 units gave a K-of-4K ratio σ of 1.0 %. Fix: 2/20 units (the
  largest L the lvt model bins cover; L = 30 has no model), σ 0.36 % over 20 seeds (budget 0.3 %, open).
- **Loop and start-up after the unit change.** Symptom: with PG at about 25 pF the phase margin fell
  to 30–50° and settling took 23–32 µs. Fix: 4 µA first-stage tail with 75 kΩ degeneration, Cc 4.3 pF,
  Rz 150 kΩ.
- **Range-dependent VR offset.** Symptom: 5.7 mV offset in the 10-bit range, 2.3 mV in the 8-bit.
  Cause: low first-stage gain and unequal Vds on the input pair. Fix: pair 8/4, loads 16/8; the offset
  now differs by 1.2 mV between ranges.

## shram_preamp and shram_latch (first cut)

- **Noise 96 µV, over the 95 µV budget.** Cause: the NMOS loads made more noise than the pair.
  Fix: loads W/L = 3, pair L = 1, W = 120, 0.2 pF output caps.
- **Preamp gain only 6–9.** Cause: the pair's output resistance at L = 0.5 with 40 kΩ loads. Fix:
  pair L = 1, loads 110 kΩ.
- **CMFB rang (decay 0.4 a half period).** Cause: L = 4 load gates put the CMFB diode pole near
  3 MHz. Fix: loads at L = 2, 5 µA CMFB tail, CMFB pair 1/3.
- **Output CM 0.45 V at ff_hot.** Cause: the CMFB diode ratio left the CMFB pair unbalanced about 3:2.
  Fix: diode sized so the pair balances at the nominal load current.
- **Noise read 2.5 mV.** Cause: ngspice's `onoise_total` is already an rms voltage, and its square
  root was taken. Fix: divide it by the gain directly.
- **Offset the same at every level.** Cause: one ramp run quantises the trip to one clock of ramp
  (0.48 mV). Fix: eight phase-shifted ramp runs, trip intervals intersected.
- **Delay overdrive uncontrolled.** Cause: stepping the input while the clock ran let the first strobe
  see a partly settled preamp. Fix: the clock pauses during the step.
- **Scratch runs disagreed with signoff.** Symptom: a BSIM4 "Vsat not positive" stop and currents 10 %
  off. Cause: a scratch `.spiceinit` without signoff's `set ngbehavior=hsa` and `ng_nomodcheck`.
  Fix: scratch runs use signoff's start-up settings.
- **The preamp's input pair bent the ramp.** Symptom: ramp_bow rose from 0.020 % FS with a 20 fF load
  to 0.28 % (10-bit) and 0.19 % (8-bit) at tt with the preamp on VRAMP (row limit 0.1 %), 0.40 % with
  INM at 0.6 V. Cause: the W = 120, L = 1 input pair: with the preamp driven hard its output clips
  high, the INP device goes into triode and its gate-drain capacitance (about 0.5 pF against the 14.75 pF
  ramp capacitor) loads the ramp until the rising tail pulls it out of triode, so the slope changes
  3.6 % over 0.1–0.45 V. Fix: a 24/0.5 pair (12 µm² of gate, its moving gate charge 20–30 fF) and an
  output clamp (lvt NMOS diodes 45/0.15 between OUTP and OUTM) that takes the excess tail current when
  the preamp is driven hard, so the pair stays saturated; ramp_bow 0.009–0.029 % FS at the CI corners.
  Cost: the offset σ rose to 3.1 mV (24 seeds, tt), open.

## shram_preamp (second cut)

- **Small pair gave gain 3.5.** Symptom: output CM 0.165 V, loads in triode. Cause: the CMFB diode had
  another L than the loads, so the mirror ratio was off, and a 1/3 CMFB pair had no headroom to
  correct it. Fix: CMFB diodes at the loads' L, width /6.
- **CM loop rang.** Symptom: a CM step overshot 150 % and rang with a ratio of 0.55. Cause: a 4/1
  CMFB pair put the loop's unity gain on the pole of the large load gates. Fix: CMFB pair 1/2; a CM
  step now decays by 0.25 a half period at every CI corner.
- **A cascode on the pair did not work.** Symptom: a tail-tracking cascode left M1 in triode anyway.
  Cause: at a 0.1 V input at ff_hot its gate would have to sit below 0 V. Fix: dropped for the clamp.
- **Weak clamp not enough at ff_hot.** Symptom: with a 1/0.5 clamp, ramp_bow at ff_hot was 0.054 % and
  the input capacitance went from 65 to 24 fF over the ramp. Cause: the clamp needed 0.45–0.55 V to
  pass 15 µA, which still put M1 in triode. Fix: a 45/0.15 clamp and more CMFB steering.
- **Lag depended on the level.** Symptom: with 14×14 µm output caps the lag differed by 0.09 mV
  between CM 0.1 and 0.6 V at ss_cold. Cause: ro of the L = 0.5 pair follows its Vsd. Fix: 12×12 µm
  caps; the rest (up to 0.06 mV) is open, near the 73 µV offset-against-level budget.
- **Output CM moved with the bias.** Symptom: 0.19–0.41 V over the CI corners. Cause: the CM
  reference was IB_PRE × R. Fix: VREF = VDDA/6 from a res_high_po divider; 0.22–0.31 V.
- **cmp bench stopped with "ramp runs disagree" at ss_cold.** Cause: the short ramp runs tripped about
  117 ns after their start, before the preamp's lag had settled (about 40 ns time constant). Fix: the
  runs start 2.4 mV below the trip.
- **Fingering moved ff_hot.** Symptom: one to four fingers on the pair moved ramp_bow at ff_hot from
  0.0293 to 0.0319 %. Cause: the junction geometry changed. Fix: clamp width 30 → 45.

## Whole converter

- **The whole-converter decks are slow.** Symptom: one 8-bit conversion run (512-clock wait, a
  discarded frame, the converting frame) took 9 to 13 CPU-minutes, a 10-bit one about 45; CI took 2924 s
  on 8 cores. Cause: about 95 time points a clock, nearly all within 3 ns of
  the clock edges (latches, kit buffers and flip-flops), and 1738 equations; device loading takes
  three quarters of the time. reltol 3e-3 saved 35 % and unclocked flip-flop loads 15 % in scratch
  runs; neither was taken, to keep the benches' accuracy and the loads real. CI time is printed by
  .ci/run.
- **CI over 30 minutes again once the model ran (2026-12-25).** Symptom: the sign-off of shram.toml
  took 2127 s for its rows alone (CI run on a clean clone, stopped by a failed row). Cause: the
  model's block decks (12 CPU-minutes a corner, 70 % of it the four comparator decks) ran seven times,
  in the model bench at three corners and again in conv8 (three corners) and conv10 for their trim
  code, with four ngspice runs each at once (load up to 26 on 8 cores); conv10 (one run of the wait,
  the discarded frame and three 10-bit frames, 1265 s under that load) could only start after 11
  minutes. Fix: the decks run once per corner, and the benches of that corner with the same inputs
  (header, cells, netlists, decks, code; benches/model.py `inputs_key`) take their results from
  build/model_runs; each 10-bit input is its own run, the three at once; shram.toml and
  shram_ramp.toml are signed off at once (Makefile `test`): 1764 s. The supply bench's 10-bit run
  (wait, discarded frame, 0.35 V, 0.65 V) was then the longest path; it now converts only the input
  above full scale, whose frame strobes the whole window and draws most (69.00 µA against 68.56 µA at
  0.55 V in conv10), while the conversion benches print their own frames' current: 1504 s (CI run of
  2026-12-25, both configurations SIGNOFF PASS).
- **`make edges` found no ramp core.** Symptom: both conversion runs stopped at once ("there is no
  file build/layout/shram_ramp.mag"). Cause: the target did not build the layout the conversions
  hold. Fix: `layout` is among its prerequisites.
- **8-bit codes sit high (conv8_codes, attempt 1 of 3).** Symptom: conversions of 0.15, 0.35 and
  0.55 V read 26/129/231 at tt, 26/129/232 at ss_cold and 25/129/232 at ff_hot (errors −0.1 to 2.1
  LSB8, limit 2). Cause: a constant offset of about +0.7 to +1 LSB8 (plan's budget 0.5 LSB8): mostly
  the preamp's lag (time constant 19–33 ns since the output caps grew for the bow fix) times the 8-bit
  slope of 48.8 V/ms, plus the quantisation of the trim code; 0.35 V sits exactly on a code edge.
  Fix: not yet; the way forward is a faster preamp (smaller output caps within the noise budget) or a
  lag that is taken out of the 8-bit frame. The row stands in signoff/pending with its figure.

## Review repairs (F1-F12): circuits

Figures in this part come from `signoff sim signoff/shram.toml BENCH --corner C` runs of the schematic
netlists before the ramp core was drawn, and of the extracted core after, each marked; where a note
gives a seed count or a quantity no bench prints, from scratch ngspice runs of the same netlists with
signoff's start-up settings.

- **M0 K-of-4K ratio over its budget (F8).** Symptom: σ 0.42 % over 40 seeds with 2/20 units (scratch
  runs of bias + V-to-I + ramp core, VRAMP held at 0.35 V, MODE8 low then high); wider units gained
  little: 3/20 0.38 %, 4/20 0.34 %. Cause: a wider unit runs nearer weak inversion, where gm/Id and so
  the current's sensitivity to ΔVt grow as its area does; L 20 is the longest lvt bin. Fix: each unit
  (M0 and the four legs) is two 2/20 lvt PMOS in series: 0.27 % over the same 40 seeds. Cost: 43 pF on PG
  and a slower M0 (next note).
- **V-to-I phase margin fell with the series units.** Symptom: vi_loop 51.3° at ff_hot in the 10-bit
  range (schematic). Cause: twice the gate capacitance on PG and a quarter of M0's f_T. Fix: Cc from one
  46 µm plate (4.3 pF) to five 26.5 µm plates (7.1 pF, also F4), then RZ 150 µm and RD1/RD2 100 µm
  (the first-stage gm lower): 69.3-96.8° over the CI corners and both ranges (schematic).
- **PG still settling when the first 8-bit frame converts.** Symptom: PG moved 0.21 mV during the first
  converting frame after the range switch (frame bench, tt; 0.2 % of the 8-bit ramp current) with RZ
  250 µm. Cause: the pole-zero doublet of RZ·Cc (1.8 µs) left a slow tail after the 0.21 V step of PG.
  Fix: RZ 150 µm, RD 100 µm (a settle sweep of five candidates, scratch runs): 0.02 mV over that frame.
- **The latch decided late or never (F2, F3).** Symptom: with one latch strobed by SCLK the cmp bench
  stopped with "ramp runs disagree"; decisions flipped at random within ±20 mV at the latch input.
  Cause 1: the 1/0.5 tail switch let DP/DM and OP/OM rise together; both outputs sat near 0.8 V, with
  current through both sides, until the reset for inputs of a few mV (the second latch of the first cut
  had hidden this). Fix: tail 2/0.15, which pulls TL up at once: decision in 1.3 ns from 0.3 mV at the
  latch input. Cause 2: the NOR SR latch loaded OP and OM with gates whose Miller kick depended on the
  stored state, so the next decision went the other way. Fix: minimum inverters on OP and OM and a NAND
  SR latch on their outputs (both start high in every strobe). Latch alone, scratch runs: right at ±0.3,
  ±5, ±20 mV in changing order.
- **Latch decisions were numerical noise at the default tolerance.** Symptom: with the repaired latch
  and a ramp input, decisions were not monotonic in the input within about ±6 mV at the latch (±0.5 mV
  at the comparator's input), and the threshold moved by one or two strobe steps between integration
  methods. Cause: the decision rests on millivolts between DP and DM that build up in a fraction of a
  nanosecond on a 1.8 V swing; at reltol 1e-3 the integration error is of that size. Runs at reltol 1e-5
  (with a 0.2 ns step limit) settle the threshold; 1e-4 gives monotonic decisions that agree with them
  within one strobe step (0.47 mV of 10-bit ramp) in the two windows compared. Fix: the comparator
  bench and the 8-bit conversions run at reltol 1e-4 (about 1.5-2 times the CPU); the 10-bit
  conversions and the supply bench keep the default to stay within CI's time (a 10-bit conversion of
  0.55 V strobes about 925 times, 0.5 s of CPU a strobe at the default), with one to two LSB10 of
  numerical uncertainty in conv10 against its ±4 LSB.
- **The comparator's offset varies with the level at ff_hot.** Figure (cmp bench, schematic):
  0.14 mV at CM 0.1 V, 0.28 mV at 0.6 V at ff_hot; 0.27 to 0.34 mV at ss_cold; 0.27 to 0.33 mV at tt
  (the preamp's lag, 0.3 mV at the 10-bit slope, is most of it). The 0.14 mV spread is twice the
  73 µV (0.15 LSB10) the INL budget allows offset against level; it is listed and goes into the model.
- **Comparator mismatch offset.** The offset over 40 seeds (docs/mismatch.md) is several mV σ: the
  small input pair (24/0.5, chosen for the bow) and the latch. Offsets are quoted before calibration
  and the 10-bit calibration takes out a constant one; in the 8-bit range it shows as a code offset.
  Listed against its 1 mV budget.

## Review repairs: benches and tools

- **d_osc clock broke the co-simulation.** Symptom: "time reversal in Icarus Shim VPI" once the strobes
  started. Cause: a d_osc clock schedules its events ahead of the analog steps; when the solver rejects
  a step after a clock event, the Icarus shim cannot go back. Fix: the controller's clock is a pulse
  source taken into the digital domain by a bridge, whose events come only at accepted time points.
- **A frame's flags read the wrong vector.** Symptom: "out of interval" for the second frame's OVR.
  Cause: `let ovr = ...` in the first loop pass made a vector that hid the node v(ovr). Fix: other names.
- **Vectors do not cross runs.** Symptom: the cmp bench's offset and level were "invalid" after the
  next `tran`. Cause: a `let` vector lives in its run's plot. Fix: figures carried in variables.
- **`$tag.dat` in a control file name** read `tag.dat` as a variable: the CM-loop files have no suffix.
- **Loops opened by altering a resistor (F5).** Fix: the Tian probe's 0 V source sits across the
  series resistor between two labelled nets (X-XM, VR-VRM, VCS-VCSG); a resistor across an ideal
  source changes no node voltage and carries no AC current in the current injection, so the return
  ratio is that of the open resistor: cascode loop 70.02° against 70.05° with RXA altered open
  (ff_hot, schematic), V-to-I equal.
- **cmp_offset's window too narrow for mismatch.** Symptom: no trip in ±4 mV at two seeds. Cause:
  offsets of several mV. Fix: ±15 mV.

## Review repairs: the drawn ramp core

- **Magic counts a MIM's plate coupling twice.** Symptom: the extracted slope at code 128 was 6.5 %
  below the schematic's at tt; ss_cold fell to -25.4 % (row ±24 %). Cause: 1.09 pF more on VRAMP, of which
  about 0.67 pF is Magic's own capacitor between a MIM's two plates beside the MIM device (1.744 fF on
  a lone 4 µm kit unit, 74.9 fF on a 29.2 µm plate: metal 4 over the bottom plate counted through the
  device's top plate), the rest real wiring. Fix: Cfix plates 28.5 µm (from 29.2), which centres the
  slope between the extremes in both views: extracted (Magic, with the double count) -22.97 % at ss_cold,
  -7.16 % at tt, +13.89 % at ff_hot; without the double count about -19.4 %, -2.9 %, +19.1 %
  (extracted figure times 1.0455, the MIM share of C(128)). The double count stays in every extracted
  figure; the design is centred on the physical value, not on it.
- **Small trim bits lost weight.** Symptom: from the extraction, B0-B2 weighed 65-85 % of their units.
  Cause: an off bit's bottom plate floats, so its line's capacitance to ground sits in series with its
  units. Fix: B0-B2 (7 units) beside their switches with short lines; largest trim step error from about
  +3.3 to +1.0 average steps (capacitance estimate, docs/layout-notes.md). (Holding an off bottom
  plate at a fixed voltage is no way out: the plate is then AC ground and the bit is on. The
  coupling between bits was mended later with shields: "Trim bit lines: row and line shields".)
- **The ramp's start dominates the extracted bow.** Figure (ramp_bow, extracted, tt): 0.066 % FS
  against 0.029 % on the schematic; the largest residual is a 0.37 mV step within the first 0.3 µs
  after RST opens (reset and steering switches' charge and the switch drivers' coupling onto VRAMP),
  the curvature itself stays within ±0.03 mV. Not mended; its figure goes into the model.

## Review repairs: conversions

- **10-bit codes high by a gain error, not by the hold node.** Symptom: conv10 at tt read 103/514/925
  (errors 1.1/2.5/3.9 LSB, limit ±4), the 8-bit codes 25/128/231 (−0.1/0.5/1.1 LSB8); a span 0.34 %
  (10-bit) and 0.6 % (8-bit) too wide. First guess: every strobe's kickback walking VH up (the first
  circuit's review saw VH pulled up 0.33 mV in an 8-bit conversion); the hold capacitor went from
  4.1 to 5.4 pF (kept: lower kT/C, pedestal and droop) and the codes did not move at all, and the
  ramp's slope with and without strobes agreed to 0.01 % (scratch runs, cmp harness). Cause: the trim
  code. 1/slope is not quite linear in the code (the trim steps differ, docs/layout-notes.md): the
  three-point line gave code 98, whose slope is 0.33 % slow; code 97 is 0.08 % slow. Fix:
  benches/conv.py measures the slope at the line's code and at one Newton step from it and keeps
  the code nearer nominal.
- **`reset` does not reload the controller.** Symptom: the one-run mismatch deck (slopes at three
  trim codes, then the conversions, with alterparam and reset between) measured its first slope and
  then no more: "mismatched XSPICE/co-simulator input counts: 16/0" after the first reset. Cause:
  ngspice's d_cosim does not load the Icarus image again on `reset`; `stop`/`resume` does not go on
  in batch mode either. Fix: the mismatch record (`make mismatch`) takes each die's code from slope
  runs of the very netlist that converts (benches/conv.py --same-die: the whole converter up to the
  end of its discarded frame), under the same seed, in separate runs; ngspice draws the mismatch of
  each device in netlist order, so identical netlist text and seed give the same die. Not checked by a
  run of its own (no two runs of one seed were compared); stated from how the draws are made.
- **Flags at the range ends.** Symptom (make edges, first run, trim code 98): 0.5998 V in the 10-bit
  range and 0.599 V in the 8-bit range read full scale with OVR; 0.1005 V in the 8-bit range read 0
  with UNR. Cause: the converter's offset and gain error (about +1 LSB10 and +0.3 % at that code) move
  the top input past edge 2^N, and near the bottom the first strobe's ramp lies about half an LSB8
  above the comparator's threshold for such an input. Fix for OVR: a trip at edge 2^N + 1 reads full
  scale without a flag; OVR now means no trip by edge 2^N + 1 (an input at least about one LSB above
  0.6 V). UNR has no such margin: the strobes start with the ramp, so a trip at edge 0 is the only
  evidence; see docs/edges.md for what it gives.
  After that change (`make edges`, trim code 97 from the slope runs, run again after the V-to-I change
  with the same table): 0.5998 V (10-bit) and 0.599 V (8-bit) still read full scale with OVR, and
  0.1005 V (8-bit, 0.26 LSB8 above 0.1 V) still reads 0 with UNR. The converter reads about 2 LSB10
  high near the top of the 10-bit range (conv10: +1.9 LSB at 0.55 V) and about 1 LSB8 high near the
  top of the 8-bit range, so inputs 0.4 LSB10 and 0.5 LSB8 below 0.6 V do not trip by edge 2^N + 1;
  at the bottom the first strobe's ramp lies about half an LSB8 above that input's threshold. A
  calibration that puts the 0.6 V crossing on edge 1024 (not built yet) removes the top ones; listed
  in signoff/pending (edge_flags).
  At the model's calibration code (96, `make edges` of 2026-12-25, docs/edges.md): both top inputs
  read as asked (1022 and 255, no flag), and 0.62 V and 0.09 V as before; 0.1005 V in the 8-bit range
  still reads 0 with UNR (its code is right; conv8 puts the error there at +0.24 LSB8). By the
  convention of review D7 UNR is a trip at edge 0, where the ramp has run half a clock (0.98 mV in
  the 8-bit range). The model, with a steady lag (18 ns at tt), puts UNR's edge 0.07 mV below 0.1 V,
  so it does not flag 0.1005 V; the transistors trip 0.3 LSB8 or more earlier. Likely cause, not
  shown: at edge 0 the preamp has followed the ramp for only 20 ns, about one time constant, so its
  lag has not built up (a first-order lag reaches 0.67 tau after one tau), and the reset edge's
  kick lies in the same 20 ns; neither is in the model. Not mended; the miss stays in the record.

## Start-up bench

- **A core that never starts gave no figure.** Symptom: in CI the planted fault startup_sense_gate
  was not caught: the startup bench at tt ended with an error ("settled into the wrong state", no
  value), and an error is not a miss of row bias_startup. Cause: the deck aborted when its end-state
  check found the core still off 40 µs after EN, so the start-up time of a core that does not start
  was never reported. Fix: the deck writes its end-state check to a file; when the core is not in its
  final state at the end of the record, `measure.py settle` prints the record's length after the
  event (40 µs) as a lower bound, which misses the 20 µs limit. A missing or garbled end-state file
  still fails (tests/test_measure.py). With the fault: 40 µs at tt, caught; without it: 10.9 µs at tt (signoff sim, before the V-to-I
  change below; 11.8 µs in the CI run after it).

## V-to-I loop at the supply crossings

- **Phase margin 59.0° at tt with VDDA at 1.62 V (F12).** Symptom: `make crossings` gave vi_stability
  59.0° at tt, 27 °C, VDDA 1.62 V in the 10-bit range (limit 60°), while ss and ff at 1.62 V gave 73° and
  67°, and tt at 105 °C or −40 °C at 1.62 V 72° and 75° (scratch runs of the vi_loop deck). Cause, as
  far as these runs show it (no operating-point table of M0 was taken): M0's source sits at VDDA and its
  drain at VR = 1.2 V, so at 1.62 V the series-pair units have 0.42 V across them, and the loop's
  non-dominant pole falls with that headroom: at the same 27 °C, tt at 1.70 V gave 64.8° (phase at the
  crossover −115° against −121° at 1.62 V, low-frequency gain the same). Attempt 1: RD1/RD2 from
  100 to 120 µm (first-stage gm lower): 64.5°, but PG's settling tail after a range switch grew from
  0.153 to 0.241 mV at ss_cold over the first converting 8-bit frame (0.020 to 0.082 mV at tt). Attempt 2:
  a sixth Cc plate: 63.8°, tail 0.40 mV at ss_cold. Attempt 3: RZ alone, 190 µm: 63.9°, tail 0.30 mV;
  120 µm: 54.7°, tail 0.068 mV. The tail follows the RZ·Cc doublet and the phase follows both, so RD
  and RZ were swept together (11 pairs): RD 130 / RZ 110 µm gives 61.5° with a 0.148 mV tail, RD 140 /
  RZ 110 µm 63.7° with 0.190 mV. Fix: RD 140 µm, RZ 110 µm (a 0.15 to 0.19 mV tail at ss_cold, taken for the 3.7° margin). Scratch figures from a PG-step deck (the
  vi_loop circuit with MODE8 stepped, PG read 11.52 and 23.04 µs after the step; 0.153 mV for the old
  sizes against 0.158 mV from conv8 at ss_cold) and vi_loop at tt 1.62 V and ff_hot. After the fix
  (`make crossings`): 63.7° at that crossing; in the CI run, conv8 at ss_cold reads pg_drift 0.196 mV (0.158 before) and its codes did not move; the CI corners in the README.

## Behavioural model and its block decks

- **Trim law is not a line.** Symptom: 1/slope at codes 0, 128 and 255 bends 0.6–0.8 % away from the
  line through its ends, and the slopes of the eight bits set alone added up to a 1/slope at 255 that
  was 0.95 % off the one measured there (slope decks at tt, extracted core). Cause: an off bit's
  bottom plate floats, and its line's capacitance, coupled to its neighbours' lines, leaves part of the
  bit in C (`trim_bit_lines`), so a bit's weight depends on which others are off. Fix, in the model:
  1/S10 measured at the 16 codes 16 h, the four low bits' weights added within a group (their sum at
  240 is 0.16–0.21 % or about 0.8 codes off the code 255 measured), and the 17 codes around the target
  measured outright, since the search ends there (benches/model.py, `trim_law`). The array was
  mended later ("Trim bit lines: row and line shields"); the model still measures the law the same way.
- **Leakage bench read the legs' off current.** Symptom: leak at ff_hot, code 128, read +21 to
  +28 µV/µs (VRAMP rising), over the 12 µV/µs budget, with PG pulled to VDDA and X free. Cause: at
  Vsg = 0 the lvt legs still carry 0.38 nA at ff 105 °C, and the aux amp kept X = VR by passing it
  through the cascode into VRAMP; in operation that current is part of the ramp current set by PG. Fix:
  benches/leak.sp holds X 20 mV below VR, so the aux amp turns the cascode off (Vsg −0.59 V) and the
  legs' current goes into the bench source: −0.24 / −6.1 / −6.6 µV/µs at 0.1 / 0.35 / 0.6 V (about −3 /
  −83 / −90 pA on 13.6 pF), almost all from the off bits' bottom-plate switches; at code 0 about
  −125 pA at 0.6 V (budget 180 pA).
- **VRAMP short of its level in the leakage bench at ss_cold.** Symptom: VRAMP was 11 mV below 0.6 V
  when RST opened. Cause: with its source at 0.6 V the reset NMOS is weak at ss_cold (VRAMP followed VZ
  with a time constant of about 0.6 µs), and RST opened 1 µs after VZ arrived. Fix: RST opens 7 µs after
  VZ reaches the level.
- **Ramp current noise over its budget.** Symptom: 49.5 / 50.6 / 48.4 µV at the calibrated slope at
  tt / ss_cold / ff_hot (budget 45 µV). Cause: white channel noise of the mirror at 0.18 µA (S_I about
  2.2e-26 A²/Hz at tt, about 0.4 × 2qI, legs in moderate inversion) is 83 % of the variance; 1/f below
  1 kHz 10 %; the on bits' bottom-plate switches above 1 MHz 7 %. Mended later by raising C and I
  together (σ falls only as 1/√C): section "Ramp-current noise". The total, 80–105 µV with the
  comparator, the hold and VRAMP's reset kT/C (16–18 µV, in no budget line), stays within 115 µV.
- **Ramp start step.** Symptom: ramp_bow's largest deviation from the line (0.33–0.36 mV) sits at the
  record's start on the extracted core (`ramp_start_step`). Cause: the RST edge's coupling; it lasts
  under 2 ns: from 2 ns on the deviation is −0.01 to −0.04 mV (ramp_bow records of the CI run of
  2026-12-24, 10-bit and 8-bit, every corner). The first strobe comes at edge 0, 20 ns after RST opens,
  so no conversion sees it; the model fits the ramp from 12 clocks on and extrapolates its start.
- **Tracking ignored a crossing past the window.** Symptom: the model's D9 record (die 20 K warmer than
  at calibration, full-scale error +9.3 LSB at tt) left the trim where it was after 8 tracking readings.
  Cause: 9 counts late puts the crossing past the window's last strobe (edge 1029); the reading had no
  trip, and the rule took a no-trip as no reading. Fix: a reading with a no-trip steps the trim down
  (rtl/shram_ctrl.sv, model/shram_cal.py; ctrl_bench case track_past_window): +0.41 / +1.49 / −0.60 LSB
  after 8 readings at tt / ss_cold / ff_hot. A comparator stuck low now walks the trim down a code a
  reading.
- **Spurious done after idle.** Symptom: with start raised again after an idle spell, the controller
  gave a done carrying the previous code (frame order DCC instead of DCCC; ctrl_bench case
  conv_idle_restart against the earlier controller). Cause: leaving idle called the frame-end task,
  which reports whenever the last frame was not discarded. Fix: a frame's results are written apart
  from the choice of the next frame. The transistor benches never go idle, so their figures stand.
- **Comparator offset against level over its INL share.** Symptom: the threshold (lag included) moves
  0.16 mV between CM 0.1 and 0.6 V at ff_hot (cmp deck; the INL budget's share is 73 µV). Cause: the
  input pair's lag and offset change with the CM (review D3). Carried into the model's offset(Vin) and
  lag (from the 10-bit ramp at three levels and the 8-bit ramp at 0.35 V): INL 0.09 LSB at ff_hot, so
  the share was not worth a circuit change.
- **Model's 8-bit codes one above the transistors' at ff_hot.** Symptom: conv8 at ff_hot (trim 191)
  read 127 and 230 at 0.35 and 0.55 V where the model reads 128 and 231 (agree_lsb 1, the row's limit);
  the model's crossings lie at 128.70 and 231.59, so the transistors cross at least 0.6–0.7 LSB8
  earlier. Cause: not found; the 8-bit offset is measured at one level with four strobe phases
  (±0.25 mV, ±0.13 LSB8) and the lag is taken as level-independent. Not mended; the row holds.
- **Calibration failed in the slope sweep at ss_cold once the near codes were measured.** Symptom: the
  model bench in a CI run read fs_err_lsb = +234.6 at ss_cold with 2 CAL_ERR of its 16 swept slopes,
  and the D9 record at tt stepped nowhere (kept +9.27 LSB, tracked +9.27). Cause: the sweep's and D9's
  slope scaling (`scaled` in benches/model.py) divided the knots and low-bit weights by k but left the
  17 codes measured outright as measured, so the search saw the unscaled slope near its target and a
  scaled one elsewhere. Fix: those codes scale too (test
  `test_a_scaled_slope_moves_every_code_measured_or_not`); from that run's own parameter files:
  fs_err −1.30 / +1.53 / −1.23 LSB, no CAL_ERR, D9 after tracking −0.79 / +0.32 / +0.07 LSB at tt /
  ss_cold / ff_hot.
- **Calibration on transistors longer than planned.** Symptom: `make calibrate` of 2026-12-25 (three
  corners at once, one ngspice thread each) had not ended after 2 h 20 min, against the two hours
  planned. Cause: all 17 frames after the wait strobe their whole window (the discarded frame, then
  16 calibration frames of 1030 strobes each), and a strobed 10-bit frame costs several CPU-minutes
  (the supply bench's one over-range frame with its wait and discarded frame took 17.5 minutes in
  CI). tt and ff_hot ended after about 2 h 30 min (codes 97 and 191 against the model's 96 and
  191); ss_cold had not ended at 2 h 31 min. Fix: none to the bench (the search needs its 16
  whole-window frames); ss_cold was run alone afterwards (2 h 15 min; code 32, the model's 32) and
  docs/calibrate.md holds the three corners by hand.

## Slope at the crossings: the reference resistor (crossing_slope)

- **The low/low cold crossing lies beyond the trim.** Symptom: `make crossings` reads the
  uncalibrated slope −33.1 % at ff, 1.98 V, 105 C, res/cap high and +31.2 % at ss, 1.62 V, −40 C,
  res/cap low (extracted core); the second is past the trim (code 255 leaves the slope +2.7 % fast,
  so its calibration would end pinned, CAL_ERR). Cause, split with slope runs at extra corners and a
  resistor-only deck (product of the terms 1.9630 against 1.9629 measured): res_high_po's sheet and
  head spread ×1.335, its width (poly CD at w 0.35) ×1.070, its TC over −40…105 C ×1.077, the MIM
  (area and edge term, diluted by fixed parasitics) ×1.276, the transistors ×1.000. ss_cold and the
  low/low crossing are both ss, 1.62 V, −40 C and differ only in res and cap, so their slope ratio is
  1.335 × 1.276 = 1.704 whatever the resistor's width or TC; the locked row needs ss_cold ≥ 0.76 of
  nominal and the trim reaches the crossing only if it is ≤ 1.2777 (C(255)/C(128) measured at cap
  low: the 4 µm units lose more than the large plates), which allows at most 1.681. Attempts (slope
  bench at the five corners, extracted core, schematic shram_vi; the model, conv and calibrate benches
  not run):
  1. four res_high_po 5.73 µm wide, 1897 µm, same 430 kΩ: the width term goes, the ratio 1.963 →
     1.844; ss_cold −25.3 % (row missed); code 255 at the low/low crossing −0.4 % (reached), code 0 at
     the high/high crossing −0.1 % (not reached).
  2. the same resistor 1862 µm (422 kΩ, typical −5.4 %): ss_cold −23.9 % (row met by 0.07 %);
     low/low at code 255 +1.5 % (not reached); V-to-I margin 68.3° at tt (73.6° now).
  3. three 5.73 µm res_high_po plus n-diffusion (427.5 kΩ): ss_cold −23.9 %; low/low at 255 +0.4 %
     (not reached); 67.7° at tt.
  Every kit resistor was read: a wider res_high_po keeps its 1.335; res_xhigh_po spreads 1.353; only
  n-diffusion spreads less (±10 %) but its TC (+1422 ppm/K) takes the gain back, and a TC mix cannot
  help since both corners sit at −40 C. Fix: none within the locked row and the specification's
  ±30 % trim; the resistor stays as it was (4 × 107.1 µm res_high_po, w 0.35). Out of reach, recorded
  in signoff/pending with these figures.

## Trim bit lines: row and line shields (trim_bit_lines)

- **The bits of the trim array did not add.** Symptom: the model bench's 1/slope bent 0.61–0.77 %
  from its line through codes 0 and 255 (`trim_law_bend_pct`, tt / ss_cold / ff_hot, CI run at
  b547b55), and the four low bits' weights set at code 0 missed code 255 by 0.16–0.21 %. Cause: an
  off bit's bottom plate follows VRAMP (its units against a few per cent of ground), so a coupling
  between two bits loads VRAMP whenever one is on and the other off; neighbouring rows of the array
  are other bits and their bottom plates coupled sideways (B6–B7 51 fF, B5–B7 23 fF extracted). The
  whole capacitance network of the extraction gave a bend of 0.685 % at tt; with each coupling moved
  to ground in turn, the row gaps carried it. Fix (layout/shram_ramp.tcl): a VSSA shield in every
  row gap, metal 3 between the plates and metal 2 between the rows' tracks, and metal-3 shields
  between the bit lines; the row pitch went from 5.7 to 7.0 µm (cell 262.3 × 181.4 → 193.0 µm).
  Network bend 0.163 %; model bench 0.164 / 0.149 / 0.197 % and 0.144 / 0.130 / 0.169 %
  (`signoff sim signoff/shram.toml model --corner C`, extracted core). Steps by estimate now 0.45 to
  1.83 average steps, the largest where an upper bit turns on (docs/layout-notes.md).
- **The shields slowed the ramp.** Symptom: slope_uncal at ss_cold −23.58 % (−22.99 % before, row
  ±24 %), ff_hot +12.77 % (slope bench, extracted core). Cause: about 0.13 pF more on VRAMP at code
  128: the top plates' stripes and bars over the shields, and the off bits' lines now loaded by
  ground. Fix: the six Cfix plates 28.5 × 28.1 µm instead of 28.5 × 28.5 µm (0.14 pF less): −22.90 %
  and +13.79 %, the centring kept where it was set against the crossings (section "Slope at the
  crossings"). A first layout of the smaller plates left their top plates unconnected (LVS: six
  MIM top plates on nets of their own): the straps to them stopped at a fixed 14.0 µm from the
  plate's centre, past the smaller plate's top-plate contact; they now reach 0.25 µm into the MIM
  from the plate's L in the netlist.

## Ramp-current noise (budget_ramp_noise)

- **Ramp-current noise over its 45 µV.** Symptom: 49.5 / 50.6 / 48.4 µV at tt / ss_cold / ff_hot
  (model bench's ramp_noise deck, extracted core). Cause, from .noise per device at tt (µV² at the
  calibrated 14.29 pF, 2448 in all): the four legs' channel noise 1829 (75 %; gm/I 8.8 /V, the hand
  formula σ² = 2kTγ (gm/I) V_FS / C gives 42.9 µV for them against 42.8 simulated), the MODE8 gate
  124, the M0 units 122, the on bottom-plate switches 153 (kT/C-like, independent of their size),
  shram_vi 145. Attempts (schematic ramp core, plain ramp_noise deck through signoff, scaled to the
  calibrated C as the model bench does):
  1. MODE8 gate 4× wider: 48.5 / 48.3 / 48.1 µV, not met.
  2. M0 units and legs as three 2/20 in series, with attempt 1: 44.6 / 44.5 / 44.2 µV, met by 1 %;
     8-bit Vsd − Vsat at ss_cold 0.107 V (the rule's edge), V-to-I margin 61.1° at ff_hot: not kept.
     The legs' gm/I is held up by that headroom rule (gm/I × Vsat is about 3 across unit shapes): this
     route floors at about 44.5 µV.
  3. C and the ramp current together 1.5× (six legs, 9 Cfix plates, trim unit 4.95 µm, bottom-plate
     switches, reset and steering switches and their drivers 1.5×), with attempt 1: 41.0 / 40.7 /
     40.5 µV, met with 9–10 % margin; slope and ramp_bow at tt and ss_cold, vi_loop at the three CI
     corners, rc_loop at tt and the m0_ratio record (0.226 %, 40 seeds) stay within their limits on
     the schematic; the model bench's worst fs_error 1.43 LSB (1.59 now).
  Fix: attempt 3, on the schematic first, then drawn (next item).
- **Attempt 3 drawn.** The ramp core now has six legs (MLA/MLB[5:0], the centre block of six in a
  37-row M0 array), nine Cfix plates (five and four over the trim array), trim units of 4.95 µm
  (sites 8.05 × 7.95 µm; the script's unit offsets move by half the size difference), MRST and MS1
  W 1.26 µm, MS2 W 0.63 µm and MSWP W 4 µm; the bottom-plate switches MT0..MT7 and the drivers kept
  their sizes. I_ref is unchanged, so the ramp current is 1.5 × in both ranges. Cell 279.9 × 209.6 µm
  (50 621 → 58 666 µm²). Figures (`signoff sim signoff/shram.toml BENCH --corner C`, extracted core,
  tt / ss_cold / ff_hot): ramp noise 41.2 / 43.4 / 40.6 µV (budget 45; total 85.5 / 75.0 / 101.1 µV);
  slope_uncal −6.57 / −22.29 / +14.37 %; ramp_bow 0.060 / 0.059 / 0.059 % FS; vi_stability 75.2 /
  81.1 / 69.2°; cascode_stability 71.0 / 72.5 / 69.5°; the model's fs_error −1.37 / +1.50 / +0.87 LSB,
  INL ≤ 0.10 LSB, ENOB ≥ 9.66 bit. The slope came out 0.5 % faster than 1.5 × C would give, since the
  wiring on VRAMP did not grow with the MIM; the centring was left there (ss_cold 1.7 % inside the
  row). The whole sign-off's figures are in the README.

## Range-end flags: the hold strobe and the 8-bit reset (edge_flags)

- **UNR at 0.1005 V in the 8-bit range came from the ramp's start, not from the comparator's lag.**
  Symptom: `make edges` read 0.1005 V (8-bit, 0.26 LSB8 above 0.1 V) as code 0 with UNR. First fix
  (attempt 2 of edge_flags): UNR as review D7 words it, from a strobe taken while the ramp is still
  held: the controller strobes a conversion once at edge −1, the last hold edge (CMP = 1 there → code
  0, UNR), and a trip at edge 0 reads code 0 with no flag; the model and ctrl_bench follow (cases
  conv8_just_above_0v1, conv_just_below_0v1; on the earlier controller the bench reads 52 failures,
  the hold-strobe check in 29 of its 36 cases and the ramp windows in 22). The same input still read UNR (conv8 at tt, code 96, run of 2026-12-25 in a
  scratch folder). A scratch deck (the conv8 run with VRAMP, VH, the preamp outputs and SCLK saved)
  showed why: at the hold strobe VRAMP sat 0.50 mV above VZ, VH 0.47 mV above it. Cause: the ramp's
  reset brings VRAMP back from about 0.6 V with a time constant of about 0.16 µs (the reset switch,
  W 0.42 / L 1, on about 14 pF), and the 8-bit frame gives it only its 30 end, track and hold clocks
  (1.18 µs, 7.4 time constants) after a ramp that ran its whole window; in the 10-bit range it has
  126 clocks. The model's start step (v_step8 −0.08 mV) comes from a settled reset, so it did not show.
  Fix: a conversion's reset closes on the falling edge after the edge that reads its trip, so VRAMP
  returns to VZ over the rest of the frame (RST open at most 2^N + 2 clocks, as review D6 asks; the
  ctrl_bench checks each window against its trip). `make edges` of 2026-12-25 then read 0.1005 V
  (after 0.09 V) as code 0 with no flag. What is left: after an input in the top few 8-bit codes the
  ramp still runs to about 0.6 V with 30 clocks to settle, so the next 8-bit frame starts about
  0.5 mV (0.26 LSB8) high; the third run of `make edges` (0.599 V, then 0.1005 V) reads UNR and stays
  in the record as a miss. The first 8-bit conversion after a discarded frame (which ramps its whole
  window) starts high the same way.
  Attempt 3 (kept): the reset switch MRST twice as wide (W 0.84, L 1) and the steering switch MS1 with
  it, so that their channel charges still cancel on VRAMP; the Magic script draws both from the
  netlist. With it the same third run (0.599 V, then 0.1005 V, conv8 at tt, code 96, a scratch
  folder) read 0.1005 V as code 0 with no flag. Cost, from runs of that day: the ramp core alone
  (`signoff run signoff/shram_ramp.toml`: DRC, LVS, PEX and the layout fault as before) bows
  0.0754 % FS against 0.0705 % (row 0.1 %, the reset edge's spike); the model bench at ff_hot reads
  INL 0.224 LSB against 0.090, ENOB 9.61 against 9.66 bits and fs_error −1.33 against −1.24 LSB (rows
  1.5 LSB, stretch 0.75 LSB and 9.3 bits, ±2 LSB), its VRAMP leakage 0.1–0.3 µV/µs larger; the
  INL's rise was not traced further (the bow polynomial is fitted over a ramp that starts with the
  larger spike). `make edges` of 2026-12-25 with attempt 3 (docs/edges.md): every input of the three
  runs reads as asked; edge_flags is off the pending list.

## Comparator mismatch offset (budget_cmp_offset)

- **Offset σ 4.41 mV against the 1 mV budget.** Symptom: `make mismatch`, cmp_offset at tt, CM 0.35 V,
  40 seeds: σ 4.41 mV. Cause, split seed for seed (the kit's models vary only Vt, by A/√(W·L·mult);
  mult = 10^6 on one device removes its draw and leaves every other device's draw as it was): the
  input pair 24/0.5 (12 µm²; A = 10.89 mV·µm for pfet_01v8_lvt) 4.02 mV; all else 1.02 mV, of it
  the latch 0.98 mV through the preamp's gain of 12.6 and the loads 0.44 mV; clamp, CMFB, tail and
  resistors nothing. The pair's offset reaches the input one to one: no gain removes it. Its area is
  held by the ramp: the pair's gate load on VRAMP moves the uncalibrated slope about −0.0067 % per µm²
  (slope_uncal at ss_cold −23.54 / −23.81 / −23.97 / −24.49 % with 96 / 136 / 160 / 240 µm²), and
  pairs of L 0.5 or 1.5–2 bent the ramp past the 0.1 % row at ff_hot where L = 1 does not; a
  standard-Vt pair (half the mismatch constant) needs a Vsg of 1.19 V at ss_cold, which CM 0.6 V on
  1.62 V does not leave. Attempts (schematic preamp and latch, ramp core extracted; cmp_offset of
  records/shram_records.toml over the same 40 seeds at tt; the other rows the comparator sets by
  their benches; conv8, conv10, supply and the model bench not run for attempts 1 and 2):
  1. pair 96/1, output caps 9 × 9 µm (lag held): σ 1.70 mV; at tt cmp_noise 53.5 µV, cm_loop 56.3°,
     ramp_bow 0.064 %, slope_uncal at ss_cold −23.54 %.
  2. pair 160/1, output caps 8 × 8 µm, latch devices four times the area: σ 1.33 mV; slope_uncal at
     ss_cold −23.97 % (0.03 % from the row): not kept.
  3. pair 136/1 in 16 fingers, output caps 8 × 8 µm, latch four times the area (input pair 8/0.7,
     cross-coupled 2/0.3 and 1/0.3, tail 4/0.15): σ 1.46 mV; over tt / ss_cold / ff_hot cmp_noise
     ≤ 64.0 µV, cm_loop ≥ 51.2°, ramp_bow ≤ 0.068 %, slope_uncal at ss_cold −23.81 %, th_settle ≤
     0.79 LSB, delay ≤ 2.06 ns, lag 0.40–0.84 clock; gain 18–23 (the plan's 10–20 exceeded, so that
     the latch's share falls); the hold node's pull 0.16–0.40 mV (0.02–0.06 before).
  The analysis design that reaches the budget (pair 300/1, caps 6 × 6 µm, latch ×4, loads 24/8)
  measures σ 0.977 mV and breaks ramp_bow (0.109 % at ff_hot), slope_uncal (−24.88 % at ss_cold) and
  th_settle (1.036 LSB at ss_cold). Attempt 3 then went through the whole sign-off (`.ci/run` on a
  clean clone with it, 2026-12-25): conv8 at ff_hot read 25 / 129 / 232 at trim 185 against the
  model's 25 / 128 / 230, so conv8_codes read 2.1 LSB8 (row ±2) and model_agreement 2 (row 1), and
  the model's INL at ff_hot rose to 0.67 LSB (0.22 without it; stretch 0.75); every other row held.
  Fix: none kept; the comparator stays as it was (24/0.5 pair, σ 4.41 mV) and the budget stands as
  out of reach: 1 mV breaks three locked rows, and 1.46 mV already breaks two in the converter.

## Controller: a range asked with start from idle

- **The first result after a range change asked with start came from the range left behind.**
  Symptom: idle in the 10-bit range after the start-up's discarded frame, the host set mode8 and start
  at the same clock (input 0.15 V); the first done carried the 10-bit code 106 (frame order DCdcc
  instead of Ddccc), and at that edge mode8_a was already high; read as the 8-bit result it is
  presented as, it lies about 80 LSB8 off. Lowering mode8 with start from the 8-bit range gave an
  8-bit 26 as the first 10-bit result (ctrl_bench cases range_change_with_start_to_8bit and
  _to_10bit, 4 failures on the earlier controller; the error does not depend on the ramp's slope).
  The transistor benches hold start high through the wait, so their figures stand. Cause: mode8
  reached the decisions through mode8_req, a clock late, while S_IDLE and the choice of the next
  frame read start as it came: at the edge where both rose, mode8_req still equalled mode8_a and a
  conversion began in the old range, the discarded range-change frame one frame after it. Fix:
  start is registered beside mode8 (start_req) and every decision reads both from the same sample,
  so the range change's discarded frame comes first; from idle a frame now begins one clock later
  (the second rising edge that sees start), and the frame lengths are as before.

## Slope over temperature: the V-to-I's temperature correction (slope_uncal)

- **Uncalibrated slope −27.87 % on a slow die at 105 C.** Symptom: the slope bench (extracted ramp
  core, trim 128) read −27.87 % at ss, res/cap high, 1.62 V, 105 C (−27.86 % at 1.98 V; limit ±24 %),
  −22.29 % at the same corner at −40 C, and +23.20 % at ff, res/cap low, −40 C (+14.37 % at 105 C),
  once slope_uncal ran at both temperature ends of each corner. Cause: the slope was VREF/(R·C) with R
  the res_high_po reference alone (TC1 +514 ppm/K), so it fell about 7.7 % from −40 to 105 C; the
  spread over process and temperature, 1.232 (ff, low, −40 C) against 0.721 (ss, high, 105 C), is a
  ratio of 1.71, and ±24 % allows 1.24/0.76 = 1.63: no centring fits while the slope keeps that
  temperature coefficient. Attempts (`signoff sim signoff/shram.toml slope --corner C --at temp=-40,105
  --samples 0`, extracted core, schematic shram_vi):
  1. a composite reference, three res_high_po segments of 96 µm and 24.5 µm of res_xhigh_po_0p35,
     whose TC (−1470 ppm/K in the kit's libs.tech/ngspice models) would cancel res_high_po's. Under
     the sign-off's models (libs.tech/combined) the xhigh body is a voltage-dependent expression, and
     ngspice applied no model-card tc1 to it (a two-resistor scratch deck: the same card's tc1 on a
     constant R moves it, on the expression R stays flat; an instance tc moves both); that model also
     spreads about ±15 %. Slope: ss_cold −40 C −30.85 %, ff_hot +13.13 % (−40 C) and +7.99 % (105 C),
     and several runs failed the bench's operating-point check (VR 2.98 V). Rejected. A head-dominated
     short res_high_po (whose heads carry a negative TC) cannot reach the needed share: at l 0.5 µm the
     heads are still about half of R where 63 % would be needed. No other negative-TC passive in the
     sign-off's models keeps its TC.
  2. a current that rises with temperature beside VREF/R: MPT (nfet_01v8 128/4, 8 fingers) shares
     the gate of shram_vi's IB_VI diode at 1/90 of its current density, so it runs in weak inversion
     with its source dVgs ≈ 0.19 V above VSSA, rising about 0.40 mV/K; RPT (2 × 132 µm res_high_po,
     about 265 kΩ) makes that 0.71 µA at tt 27 C, +26 % over −40…105 C, against −7 % for VREF/R. Its
     drain is VR, so M0 carries both (2.86 µA at tt 27 C, 25 % of it from MPT); RREF goes from 4 × 107.1
     to 4 × 139 µm so that the sum is centred between ss/high and ff/low. Both resistors are res_high_po,
     so the corner spread of R scales both parts alike. Slope (CI run of 2026-12-26 at 7849726, both
     supply and both temperature ends): ss_cold −23.30 … −23.09 %, ff_hot +22.01 … +22.45 %, tt −4.98 …
     −4.70 % (−4.30 % at 27 C, 1.8 V, model bench); vi_stability 73.96 / 80.07 / 67.57° at tt / ss_cold
     / ff_hot (least over the ranges); bias_startup 16.20 µs at ss_cold; idle current 65.02 / 53.42 /
     80.62 µA. The model bench (extracted core) calibrates at the new extremes: codes 110 / 30 / 229 at
     tt / ss_cold / ff_hot, and 30 at ss, high, 105 C and 227 at ff, low, −40 C in scratch runs with
     `--at temp=...`; its ramp-current noise is 41.5 / 44.7 / 39.8 µV (budget 45; 47.9 µV at ss, high,
     105 C, a point outside the CI corners); review D9's slope change over 20 K is now −0.001 / +0.30 /
     +0.25 % where the resistor's TC alone gave about −1 %.
  Fix: attempt 2. The ramp core is not changed (MPT and RPT are in shram_vi, a schematic leaf); the
  transistor calibration record (docs/calibrate.md) was not run again after it. `make crossings`
  after it (2026-12-26): the passives crossings read +31.19 % (ss, 1.62 V, −40 C, res/cap low) and
  −28.43 % (ff, 1.98 V, 105 C, res/cap high), against +31.75 / −32.54 % before; the first still lies
  1.710 × ss_cold's slope, past the 1.681 that the row and the trim allow (crossing_slope stays
  pending). The least V-to-I margin there is 61.74° (tt, VCCD 1.98 V, VDDA 1.62 V; 64.24° before).
