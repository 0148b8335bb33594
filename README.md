# SHRAM — slope housekeeping ramp ADC macro (SKY130)

SHRAM is a single-slope converter for a SKY130 power-management chip: it digitises supply rails
through dividers, die temperature and regulator sense voltages. Its main range converts 0.1 to 0.6 V
to 10 bits; a second range gives 8-bit conversions four times faster by switching the ramp's current
mirror from 4K to K reference units. The ramp slope is calibrated through an 8-bit MIM trim array
beside the integrating capacitor, which spans about ±30 % of the nominal slope and serves both ranges.
The controller (synthesisable SystemVerilog) runs the frames, the calibration search that sets the
trim (the ramp reaching the 0.6 V reference on the last count) and optional tracking of it. A
behavioural model, with its parameters from block decks at each corner, carries the rows that no
transistor run in CI can (full-scale error, INL, DNL, ENOB). The datasheet is `docs/datasheet.md`.

```
 VIN ──┐ input mux      track-and-hold                        comparator
 VFS ──┴─[TG]──[TG]──┬── VH ───────────►(INM)┌─────────────┐  ┌────────────────┐ SR
 (0.6 V) SELFS   SMP  Chold 5.4 pF           │ lvt PMOS-in  │─►│ PMOS-input     │─latch─► CMP
                      (3 MIM plates)  VRAMP ►(INP)│ preamp, CMFB │  │ StrongARM (one)│         (CMP=1: VRAMP > VH)
                                             └─────────────┘  └───────▲────────┘
 VREF 1.2 V ► NMOS-input 1st stage ─PG─┐                              SCLK: the controller's clock
     VR ──►(+)  (lvt PMOS loads)       │ Cc + Rz from VR               through kit clock gates (dlclkp),
               ┌───────────────────────┘                               only while a ramp is read
  M0: lvt PMOS units (two 2/20 in series each), 2nd stage of the op-amp; drain VR ─ res_high_po ─ VSSA
  MPT: NMOS in weak inversion on the IB_VI diode's gate, VR ─ MPT ─ res_high_po ─ VSSA: a current rising with T
  L1..L6: six legs on PG ─ X ─ lvt cascode (own n-well at X) ─ VRAMP ─ Cfix (9 MIM plates) + 8-bit trim array
  aux amp (NMOS-in folded cascode) holds X = VR;  RST: legs steered to a dump node, reset NMOS VRAMP → VZ (0.1 V)
  MODE8: M0 from 4K to K units (same six legs);  TRIM[7:0]: bottom-plate switches of the trim array
 bias core (self-biased, start-up, EN) ► first stage, aux amp, preamp;  EN low pulls PG and the cascode gate to VDDA
 controller (SystemVerilog) ► EN SMP SELFS RST MODE8 TRIM[7:0] SCLK  ◄ CMP   ► CODE DONE OVR UNR BUSY
```

The ramp core (M0 and legs, cascode, aux amp, reset and steering switches, Cfix and the trim array)
is drawn in Magic by one script, `layout/shram_ramp.tcl` (279.9 × 209.6 µm; notes in
docs/layout-notes.md):

![ramp core layout](docs/plots/shram_ramp_layout.png)

## Results

Figures from the `.ci/run` of 2026-12-26 on a clean clone with an empty HOME (commit 7849726, the
V-to-I with its temperature correction and slope_uncal at both temperature ends): `signoff run
signoff/shram.toml` **SIGNOFF PASS** (26 of 26 rows, 3 of 3 planted faults caught) and `signoff run
signoff/shram_ramp.toml` **SIGNOFF PASS**; CI time 2988 s on 8 cores. `.ci/run` on a clean clone of commit 8f2a74c
(the model bench's slope runner and temperature reader shared, pending's review_G5) gave the same
verdicts and the same figure in every row, CI time 2866 s; the commits after it change docs only. Corners: tt;
ss_cold = ss, 1.62 V, −40 °C, res/cap high; ff_hot = ff, 1.98 V, 105 °C, res/cap low. Every bench
that holds the ramp core runs it as Magic extracted it from the layout (**extracted**); the other
blocks are the xschem leaves' netlists with junction areas and estimated wire loads
(**schematic**); signoff words its table "on the schematic" for every transistor row. **model**
rows come from `model/shram_model.py` with its parameters from block decks at the same corner
(`benches/model.py`).

| row | limit | figure (worst, where) | source | state |
|---|---|---|---|---|
| ramp_bow (both ranges, 1.62 V, INM 0.6 and 0.35 V) | ≤ 0.1 % FS | 0.0603 % FS (tt, 10-bit); 0.049–0.060 over all | extracted | met |
| ramp_bow, ramp core alone (`shram_ramp.toml`) | ≤ 0.1 % FS | 0.0613 % FS (ff_hot, 10-bit) | extracted | met |
| slope_uncal (trim 128, 1.62 and 1.98 V, −40 and 105 °C) | ±24 % | −23.30 % (ss_cold, −40 °C, 1.62 V) … +22.45 % (ff_hot, 105 °C, 1.98 V); tt −4.98 … −4.70 % | extracted | met |
| slope_uncal_mismatch (40 seeds, tt) | ±24 % | −5.64 … −3.38 % | extracted | met |
| fs_error (after the calibration search, 16 slopes across one trim step) | ±2 LSB | −1.54 LSB (ss_cold); −1.30 (tt), −0.83 (ff_hot) | model | met |
| inl / dnl | ≤ 1.5 / 0.5 LSB | 0.070 LSB (ss_cold) / 0.0005 LSB (ff_hot) | model | met |
| conv8_codes (0.15, 0.35, 0.55 V at the model's calibration code: 110 / 30 / 229) | ±2 LSB | −0.1 / +0.5 / +1.1 LSB (codes 25 / 128 / 231 at every corner) | extracted core, rest schematic | met |
| model_agreement (conv8) | ≤ 1 LSB | 1 at tt (0.55 V: 231 against the model's 230); 0 at ss_cold and ff_hot | model against transistors | met |
| conv10_typical (tt, code 110) | ±4 LSB | codes 102 / 512 / 922: +0.1 / +0.5 / +0.9 LSB | extracted core, rest schematic | met |
| supply_current (1.8 V, 27 °C, input 0.65 V, both ranges) | ≤ 160 µA | 69.98 µA (8-bit); 69.16 µA (10-bit) | extracted core, rest schematic | met |
| vi_stability (both ranges) | ≥ 60° | 67.57° (ff_hot, 10-bit); 67.57–85.82° | extracted | met |
| cascode_stability (both ranges) | ≥ 60° | 70.14° (ff_hot, 10-bit); 70.14–79.05° | extracted | met |
| bias_startup (supply in 2 or 2000 µs; EN rising) | ≤ 20 µs | 16.20 µs (ss_cold, supply in 2 µs) | extracted core, rest schematic | met |
| ctrl_bench / ctrl_reset | 0 / 0 | 0 failures in 432 checks of 38 cases / 0 unknown outputs | RTL, Icarus | met |
| ctrl_route, setup and hold slack (5 % derate) | 0; ≥ 0 ns | 0 violations; setup 4.70 ns (slow), hold 0.18 ns (fast) | stock OpenROAD flow | met |
| inl_stretch / enob_stretch | ≤ 0.75 LSB / ≥ 9.3 bit | 0.070 LSB (ss_cold) / 9.69 bit (ff_hot) | model | met |
| project: comparator delay at CM 0.1 / 0.6 V (0.5 mV overdrive) | ≤ 20 ns | 1.60 / 1.58 ns (ss_cold) | schematic, INP from the extracted core | met |
| project: comparator noise (estimate from .noise) | ≤ 95 µV | 85.3 µV (ff_hot) | schematic | met |
| project: preamp CM-loop phase margin (CM 0.1–0.6 V) | ≥ 45° | 52.3° (ss_cold) | schematic | met |
| project: PG below VDDA with EN low | ≤ 10 mV | 0.113 mV (ss_cold) | extracted core, rest schematic | met |
| project: T/H droop / pedestal variation / 8-bit track settling | ≤ 0.25 / 0.2 / 1 LSB10 | 0.093 (ff_hot) / 0.085 (tt) / 0.63 (ss_cold) | schematic | met |

Layout checks in the same run (`shram_ramp.toml`): DRC 0 errors, LVS match against the schematic's
netlist ("481 devices and 18 ports match"), capacitance extraction (wire resistance not extracted;
antenna and density rules not run, as signoff notes). Planted faults, all four caught in that run:
`tests/faults/startup_sense_gate.patch` (row bias_startup), `tests/faults/vi_rref_bypass.patch` (the
reference resistor one segment short: the model's calibration ends in CAL_ERR at ff_hot, row
fs_error), `tests/faults/ctrl_fall_strobe_edge.patch` (falling-strobe trips read one edge late;
ctrl_bench) and `tests/faults/layout_cascode_well.patch` (LVS).

The ramp core drawn now differs from the one of the earlier runs in two ways (docs/design-notes.md,
docs/layout-notes.md): a VSSA shield between every two rows of the trim array and between its bit
lines, so that the bits add (the model bench's trim law now bends 0.11–0.15 % from its line, against
0.61–0.77 % before), and capacitance and ramp current 1.5 × (six legs, 4.95 µm trim units, nine Cfix
plates), so that the ramp current's noise meets its 45 µV budget: 41.5 / 44.7 / 39.8 µV at tt /
ss_cold / ff_hot (model bench, CI run above, with the V-to-I's temperature correction; 49.5 / 50.6 /
48.4 µV before the 1.5 ×), total input-referred noise 85.6 / 75.8 / 100.7 µV (budget 115 µV).

![ramp bow](docs/plots/ramp_bow.png)

The ramp's deviation from its least-squares line over 0.1–0.6 V in the 10-bit range at 1.62 V,
comparator input INM at 0.6 V (bench ramp_bow, extracted core, from the CI run above; `make plots`,
generator `benches/plot_ramp.py`). The spike at 0.1 V is the reset edge's coupling, which lasts under
2 ns, before the first strobe at 20 ns (docs/design-notes.md).

![INL and DNL](docs/plots/model_inl_dnl.png)

10-bit INL and DNL of the model at each corner at its own calibration code (CI run above; `make
plots`, generator `benches/plot_model.py`).

What is still open stands in `signoff/pending`: two items, each out of reach after analysis and
three recorded attempts (docs/design-notes.md), and the design review's G1–G6, not mended (G1 the 8-bit
full-scale flag, G2 benches that share the model's deck results, G3 the comparator's offset
calibration, G4 two bench modules that import each other, G5 CI's time, G6 the off current that EN
does not switch off). The two: the uncalibrated slope at the
passives-against-transistors crossings (+31.2 % and −28.4 %, `make crossings` of 2026-12-26: the
kit's resistor and MIM spreads put the low/low cold crossing beyond the trim while the locked row
holds at ss_cold) and the comparator's mismatch offset (σ 4.41 mV against a 1 mV budget: the input
pair's area is held by the ramp's slope and bow and by the T/H's settling; a 1.46 mV comparator broke
the 8-bit rows at ff_hot).

Records made outside CI, committed with their failures, each naming the run that made it.
`docs/crossings.md` (`make crossings`) was rerun after the V-to-I's temperature correction
(2026-12-26). `docs/mismatch.md` (`make mismatch`: M0 ratio σ 0.172 % over 40 seeds, comparator
offset σ 4.41 mV over 40 seeds, conv8 over 10 seeds with each die's own trim code: 13 of 30
conversions outside ±2 LSB8, −3.1 … +4.1) was run on the ramp core drawn now (2026-12-25), before
that correction, and not since. Not rerun since the ramp core changed: `make calibrate` (the controller's calibration search on the
whole converter on transistors at each CI corner, beside the model's code: the transistors kept codes
97 / 32 / 191 at tt / ss_cold / ff_hot against the model's 96 / 32 / 191, no CAL_ERR,
`docs/calibrate.md`) and `make edges` (`docs/edges.md`: conversions at and beyond the range ends);
`docs/schematics.md` holds the netgen record of each redrawn leaf.

## Sign-off

The project needs **`signoff`**, the sign-off command installed on the machine (`signoff help`).
`.ci/run` runs `signoff run` on every configuration in `signoff/` — `shram.toml` (kind models: the
whole macro's rows at the three CI corners, the model, the controller's benches and flow, and the
planted circuit and logic faults) and `shram_ramp.toml`
(kind analog: the drawn ramp core's DRC, LVS, extraction, its ramp bow and the planted layout fault)
— and prints `signoff/pending`, the one list of what is not met or not built yet. Only a last line
of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, with its reason.

## Set-up

Two commands do all set-up (tools on PATH: ngspice, xschem, Magic, Netgen, KLayout, Icarus, Yosys,
OpenROAD with its flow in `$FLOW_HOME`, signoff; the kit under `$PDK_ROOT`):

- `make demo` — installs the Python packages, builds the netlists, the controller and the ramp core's
  layout, and runs the main job at tt: the model's block decks and its calibration code, then 8-bit
  conversions of 0.15, 0.35 and 0.55 V on transistors at that code; the codes, their errors and the
  model's codes are among the figures it prints. About 10 minutes (four ngspice runs at once).
- `make test` — what `.ci/run` calls: installs the Python packages, builds netlists, controller and
  layout, runs the measurement code's tests (pytest), then `signoff run` on each configuration (at
  once), then prints `signoff/pending`.

Other targets, outside CI: `make layout` (the ramp core into build/layout), `make plots` (docs/plots
from the last sign-off run and the layout; installs matplotlib), `make calibrate` (docs/calibrate.md,
over 2 h 20 min of one core a corner), `make edges` (docs/edges.md), `make mismatch` (docs/mismatch.md), `make crossings`
(docs/crossings.md).

## Tree

| folder | what |
|---|---|
| `design/` | xschem leaves, wired schematics: shram_bias, shram_vi, shram_ramp, shram_th, shram_preamp, shram_latch |
| `netlist/` | hand-written SPICE above the leaves: shram_cmp (preamp + one latch), shram_analog (the macro, inter-block wire loads) |
| `layout/` | shram_ramp.tcl (Magic script of the ramp core), plot_layout.py (PNG with KLayout's Python module) |
| `rtl/` | shram_ctrl.sv (frames, trip counter, trim register, calibration search and tracking), shram_sclk.sv (gated strobe through kit clock gates), shram_cosim.sv (d_cosim wrapper for the benches) |
| `model/` | shram_model.py (the behavioural model, equations (1)–(4)), shram_cal.py (the calibration search and tracking as the controller runs them) |
| `flow/` | the controller through the kit's stock OpenROAD flow (ctrl_flow.sh, config.mk, constraint.sdc, corner slack scripts) |
| `benches/` | ngspice decks (frame.sp with frame_circuit.inc, ramp_bow.inc, …), `measure.py` (bow, slope, phase margin, settling, codes), `conv.py` (conv8/conv10), `model.py` (the model's block decks and figures), ctrl_bench.py / ctrl_reset.py (controller benches), record and plot scripts |
| `signoff/` | shram.toml, shram_ramp.toml, the locked limits, pending |
| `records/` | signoff configurations of the records outside CI (mismatch, crossings, calibrate) |
| `tests/` | pytest tests of the measurement code; cases/, faults/ (planted bugs) |
| `docs/` | datasheet, design notes, review table, layout notes, schematics record, recorded runs, plots |
