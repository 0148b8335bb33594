# SHRAM — slope housekeeping ramp ADC macro (SKY130)

SHRAM is a single-slope converter for a SKY130 power-management chip: it digitises supply rails
through dividers, die temperature and regulator sense voltages. Its main range converts 0.1 to 0.6 V
to 10 bits; a second range gives 8-bit conversions four times faster by switching the ramp's current
mirror from 4K to K reference units. The ramp slope is calibrated through an 8-bit MIM trim array
beside the integrating capacitor, which spans about ±30 % of the nominal slope and serves both ranges;
the automatic calibration search that sets it is not built yet (see "What is not built yet").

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
  L1..L4: four legs on PG ─ X ─ lvt cascode (own n-well at X) ─ VRAMP ─ Cfix (6 MIM plates) + 8-bit trim array
  aux amp (NMOS-in folded cascode) holds X = VR;  RST: legs steered to a dump node, reset NMOS VRAMP → VZ (0.1 V)
  MODE8: M0 from 4K to K units (same four legs);  TRIM[7:0]: bottom-plate switches of the trim array
 bias core (self-biased, start-up, EN) ► first stage, aux amp, preamp;  EN low pulls PG and the cascode gate to VDDA
 controller (SystemVerilog) ► EN SMP SELFS RST MODE8 TRIM[7:0] SCLK  ◄ CMP   ► CODE DONE OVR UNR BUSY
```

The ramp core (M0 and legs, cascode, aux amp, reset and steering switches, Cfix and the trim array)
is drawn in Magic by one script, `layout/shram_ramp.tcl` (262.3 × 181.4 µm; notes in
docs/layout-notes.md):

![ramp core layout](docs/plots/shram_ramp_layout.png)

## Results

Figures from the `.ci/run` of 2026-12-24 on a clean clone with an empty HOME (commit "V-to-I: RD 140
um, RZ 110 um…"): `signoff run signoff/shram.toml` SIGNOFF OPEN (16 of 25
items passed; what failed is listed in `signoff/pending`), `signoff run signoff/shram_ramp.toml`
SIGNOFF PASS; CI time 1401 s on 8 cores. Corners: tt; ss_cold = ss, 1.62 V, −40 °C, res/cap high;
ff_hot = ff, 1.98 V, 105 °C, res/cap low. Every bench that holds the ramp core runs it as Magic
extracted it from the layout (**extracted**: ramp_bow, slope, vi_loop, rc_loop, startup, supply,
conv8, conv10, cmp); the other blocks are the xschem leaves' netlists with junction areas and
estimated wire loads (**schematic**). signoff words its table "on the schematic" for every row; the
extracted core is what `signoff/shram.toml` configures for shram_ramp.

| row | limit | figure (worst, where) | source | state |
|---|---|---|---|---|
| ramp_bow (both ranges, 1.62 V, INM 0.6 and 0.35 V) | ≤ 0.1 % FS | 0.0738 % FS (ff_hot, 10-bit); 0.049–0.074 over all | extracted | met |
| ramp_bow, ramp core alone (`shram_ramp.toml`) | ≤ 0.1 % FS | 0.0705 % FS (ff_hot, 10-bit) | extracted | met |
| slope_uncal (trim 128, 1.62 and 1.98 V) | ±24 % | −22.97 % (ss_cold) … +13.91 % (ff_hot); −7.16 % at tt | extracted | met |
| slope_uncal_mismatch (40 seeds, tt) | ±24 % | −9.05 … −5.89 % | extracted | met |
| conv8_codes (0.15, 0.35, 0.55 V; trim code from slope runs: 97 / 33 / 192) | ±2 LSB | −0.1 / 0.5 / 1.1 LSB at each corner (codes 25 / 128 / 231) | extracted core, rest schematic | met |
| conv10_typical (tt, trim 97) | ±4 LSB | codes 102 / 513 / 923: 0.1 / 1.5 / 1.9 LSB | extracted core, rest schematic | met |
| supply_current (1.8 V, 27 °C; 0.35 V and 0.65 V input) | ≤ 160 µA | 69.5 µA (8-bit, 0.65 V); 67.1–69.5 | extracted core, rest schematic | met |
| vi_stability (both ranges) | ≥ 60° | 69.0° (ff_hot, 10-bit); 69.0–87.5° | extracted | met |
| cascode_stability (both ranges) | ≥ 60° | 66.3° (ff_hot, 10-bit); 66.3–78.2° | extracted | met |
| bias_startup (supply in 2 or 2000 µs; EN rising) | ≤ 20 µs | 15.6 µs (ss_cold, EN rising); supply in 2 µs 10.3 µs (ss_cold) | extracted core, rest schematic | met |
| fs_error, inl, dnl, model_agreement; inl_stretch, enob_stretch | | model not built | — | pending |
| ctrl_bench, ctrl_reset, ctrl_route, ctrl setup/hold slack | | not built | — | pending |
| project: comparator delay at CM 0.1 / 0.6 V (0.5 mV overdrive) | ≤ 20 ns | 1.60 / 1.58 ns (ss_cold) | schematic, INP from the extracted core | met |
| project: comparator noise (estimate from .noise) | ≤ 95 µV | 85.3 µV (ff_hot) | schematic | met |
| project: preamp CM-loop phase margin (CM 0.1–0.6 V) | ≥ 45° | 52.3° (ss_cold) | schematic | met |
| project: T/H droop / pedestal variation / 8-bit track settling | ≤ 0.25 / 0.2 / 1 LSB10 | 0.093 (ff_hot) / 0.085 (tt) / 0.63 (ss_cold) | schematic | met |

Layout checks in the same run (`shram_ramp.toml`): DRC 0 errors, LVS match against the schematic's
netlist, capacitance extraction (wire resistance not extracted; antenna and density rules not run,
as signoff notes). Planted faults, both caught in that run: `tests/faults/startup_sense_gate.patch`
(start-up sense gates on VP; the core is still off 40 µs after EN, row bias_startup) and
`tests/faults/layout_cascode_well.patch` (the cascode's n-well ring tied to VDDA instead of X; LVS). D15: PG moves at
most 0.20 mV (ss_cold) during the first converting frame after the range switch (conv8).

![ramp bow](docs/plots/ramp_bow.png)

The ramp's deviation from its least-squares line over 0.1–0.6 V in the 10-bit range at 1.62 V,
comparator input INM at 0.6 V (bench ramp_bow, extracted core, from the CI run above; `make plots`,
generator `benches/plot_ramp.py`). The spike at 0.1 V (up to about 0.36 mV in this
plot) is the ramp's start step, listed as `ramp_start_step`; the bow itself stays within ±0.03 mV.

Records made outside CI, committed with their failures: `docs/mismatch.md` (`make mismatch`: M0 ratio
σ 0.233 % over 40 seeds, comparator offset σ 4.41 mV over 40 seeds, conv8 over 10 seeds with 10 of 30
conversions outside ±2 LSB8), `docs/crossings.md` (`make crossings`), `docs/edges.md` (`make edges`:
conversions at and beyond the range ends), `docs/schematics.md` (netgen of each redrawn leaf).

## Sign-off

The project needs **`signoff`**, the sign-off command installed on the machine (`signoff help`).
`.ci/run` runs `signoff run` on every configuration in `signoff/` — `shram.toml` (kind models: the
whole macro's rows at the three CI corners, and the planted circuit fault) and `shram_ramp.toml`
(kind analog: the drawn ramp core's DRC, LVS, extraction, its ramp bow and the planted layout fault)
— and prints `signoff/pending`, the one list of what is not met or not built yet. Only a last line
of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, with its reason.

## Set-up

Two commands do all set-up (tools on PATH: ngspice, xschem, Magic, Netgen, KLayout, Icarus, signoff;
the kit under `$PDK_ROOT`):

- `make demo` — installs the Python packages, builds the netlists, the controller and the ramp core's
  layout, and runs the supply bench at tt in the 10-bit range: the whole macro under its controller
  (trim code 128, uncalibrated) converts 0.35 V and then 0.65 V; the codes are among the figures it
  prints. About 20 CPU-minutes.
- `make test` — what `.ci/run` calls: installs the Python packages, builds netlists, controller and
  layout, runs the measurement code's tests (pytest), then `signoff run` on each configuration, then
  prints `signoff/pending`.

Other targets, outside CI: `make layout` (the ramp core into build/layout), `make plots` (docs/plots
from the last sign-off run and the layout), `make edges` (docs/edges.md), `make mismatch`
(docs/mismatch.md), `make crossings` (docs/crossings.md).

## What is not built yet

The behavioural model and its rows, the calibration search and tracking in the controller, the
controller's self-checking bench, reset test and flow, and a second circuit and a logic fault. The
8-bit and 10-bit conversions take their trim code from slope runs at their corner, not from a
calibration. `signoff/pending` lists these with the rows and budgets still missed (range-end flags,
comparator mismatch offset, the uncalibrated slope at the passives crossings, the ramp's start step).

## Tree

| folder | what |
|---|---|
| `design/` | xschem leaves, wired schematics: shram_bias, shram_vi, shram_ramp, shram_th, shram_preamp, shram_latch |
| `netlist/` | hand-written SPICE above the leaves: shram_cmp (preamp + one latch), shram_analog (the macro, inter-block wire loads) |
| `layout/` | shram_ramp.tcl (Magic script of the ramp core), plot_layout.py (PNG with KLayout's Python module) |
| `rtl/` | shram_ctrl.sv (sequencer, trip counter, trim register), shram_sclk.sv (gated strobe through kit clock gates), shram_cosim.sv (d_cosim wrapper for the benches) |
| `benches/` | ngspice decks (frame.sp with frame_circuit.inc, ramp_bow.inc, …), `measure.py` (bow, slope, phase margin, settling, codes), `conv.py` (conv8/conv10), record scripts |
| `signoff/` | shram.toml, shram_ramp.toml, the locked limits, pending |
| `records/` | signoff configurations of the records outside CI (mismatch, crossings) |
| `tests/` | pytest tests of the measurement code; cases/, faults/ (planted bugs) |
| `docs/` | design notes, review table, layout notes, schematics record, recorded runs, plots |
