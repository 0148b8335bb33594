# SHRAM — slope housekeeping ramp ADC macro (SKY130)

SHRAM is a single-slope converter for a SKY130 power-management chip: it digitises supply rails
through dividers, die temperature and regulator sense voltages. Its main range converts 0.1 to 0.6 V
to 10 bits; a second range gives 8-bit conversions four times faster by raising the ramp current
fourfold. The ramp slope is calibrated automatically: with the 0.6 V full-scale reference at the
input, a binary search trims an 8-bit MIM array beside the integrating capacitor until the comparator
trips on the last count. The array spans ±30 % of the nominal slope, and the code serves both ranges.

```
 VIN ──┐ input mux       track-and-hold                   comparator                  CMP  = 1 when VRAMP > VH
 VFS ──┴─[TG]──[TG]──┬── VH ──────────────►(INM)┌────────────┐  ┌──────────────┐ ──► CMP   (CLK rising)
 (0.6 V) SELFS  SMP  Chold (MIM, 4.1 pF)        │ lvt PMOS-in │─►│ PMOS-in      │
                                  VRAMP ──►(INP)│ preamp, CMFB│  │ StrongARM ×2 │ ──► CMPF  (CLK falling)
 VREF 1.2 V ─► NMOS-input 1st stage ──PG──┐     └────────────┘  └──────────────┘
      VR ──►(+)   (lvt PMOS loads)  │ Cc+Rz from VR
              ┌─────────────────────┘
   M0: lvt PMOS unit array, 2nd stage of the op-amp; drain VR ── res_high_po (w 0.35 µm) ── VSSA
   L1..L4: four lvt legs on PG ── X ── lvt cascode (own n-well at X) ── VRAMP ── Cfix (plates) + 8-bit unit array
   aux amp (NMOS-in folded cascode) holds X = VR;  RST: legs steered to dump, reset NMOS VRAMP→VZ (0.1 V)
 bias core (self-biased + start-up, EN) ──► first stage, aux amp, preamp;  EN low pulls PG and cascode gate to VDDA
 controller (SystemVerilog) ──► EN SMP SELFS RST MODE8 TRIM[7:0]  ◄── CMP CMPF  ──► CODE DONE OVR UNR BUSY
```

## Results

Figures from `signoff run signoff/shram.toml` as `.ci/run` ran it on a clean clone with an empty HOME
(2026-12-24; SIGNOFF OPEN, CI time 2924 s on 8 cores).
Every figure comes from the **schematic**: the xschem leaves' netlists with junction areas and
estimated wire loads, simulated in ngspice on the kit's models. Nothing is drawn or extracted yet,
and the behavioural model, the calibration search and the controller's own checks are not built:
those rows stand in `signoff/pending`. Worst value over the CI corners (tt; ss_cold = ss, 1.62 V,
−40 °C, res/cap high; ff_hot = ff, 1.98 V, 105 °C, res/cap low) unless the row names one corner.

| row | limit | figure | state |
|---|---|---|---|
| ramp_bow (both ranges, 1.62 V) | ≤ 0.1 % FS | 0.0285 % FS (ff_hot, 10-bit); 0.0093–0.0285 | met (schematic; the row asks for the extracted core: layout pending) |
| slope_uncal (1.62 and 1.98 V, trim 128) | ±24 % | −20.54 % (ss_cold) … +19.49 % (ff_hot); −3.54 % at tt | met |
| slope_uncal_mismatch (40 seeds, tt) | ±24 % | −6.05 … −1.58 % | met |
| conv8_codes (0.15, 0.35, 0.55 V) | ±2 LSB | −0.1 … 2.1 LSB; 2.1 at 0.55 V at ss_cold and ff_hot | **missed**, pending |
| conv10_typical (tt, trim 113 from the slope runs) | ±4 LSB | 1.1 / 2.5 / 2.9 LSB (codes 103, 514, 924) | met |
| supply_current (1.8 V, 27 °C) | ≤ 160 µA | 74.7 µA (10-bit), 75.2 µA (8-bit) | met |
| vi_stability (both ranges) | ≥ 60° | 75.2° (ff_hot, 10-bit); 75.2–108.8° | met |
| cascode_stability (both ranges) | ≥ 60° | 69.8° (ff_hot, 10-bit); 69.8–80.5° | met |
| bias_startup (supply in 2 or 2000 µs, EN rising) | ≤ 20 µs | 10.5 µs (ss_cold, EN rising); supply in 2 µs: 8.0 µs (ss_cold) | met |
| fs_error, inl, dnl, model_agreement (model) | | not built | pending |
| ctrl_bench, ctrl_reset, ctrl_route, ctrl slack | | not built | pending |
| project rows: T/H droop / pedestal / settling | ≤ 0.25 / 0.2 / 1 LSB10 | 0.124 / 0.113 / 0.063 LSB10 | met |
| project rows: comparator delay at CM 0.1 / 0.6 V, noise | ≤ 20 ns, ≤ 95 µV | 5.65 / 5.66 ns (ss_cold), 85.1 µV (ff_hot, estimate from .noise) | met |

![ramp bow](docs/plots/ramp_bow.png)

The ramp's deviation from its least-squares line over 0.1–0.6 V in the 10-bit range at 1.62 V
(bench ramp_bow, schematic; from the first clean-clone sign-off run of this same analog design, whose
ramp_bow figures equal the ones above; made by `make plots`, generator `benches/plot_ramp.py`).
The largest deviation is the start transient in the first millivolts after reset opens; the bow
itself stays within ±0.03 mV.

Planted fault `tests/faults/startup_sense_gate.patch` (start-up sense gates on VP): caught by
bias_startup, 36.6 µs at tt. D15: PG moves at most 0.006 mV during the first converting frame
after the range switch (conv8, every corner).

## Sign-off

The project needs **`signoff`**, the sign-off command installed on the machine (`signoff help`).
`.ci/run` runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`, the one
list of what is not met or not built yet. Only a last line of **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, with its reason.

## Set-up

Two commands do all set-up (tools on PATH: ngspice, xschem, Icarus, signoff; the kit under `$PDK_ROOT`):

- `make demo` — installs the Python packages, builds the netlists and the controller, and runs one
  10-bit conversion of 0.35 V at tt on transistors (the whole macro under its controller, trim code
  128, uncalibrated); prints the code among the bench's figures. It takes about 25 CPU-minutes.
- `make test` — what `.ci/run` calls: installs the Python packages, runs the measurement code's
  tests, then `signoff run` on each configuration, then prints `signoff/pending`. It took 49
  minutes on 8 cores, over the 30 minutes CI aims at: the whole-converter runs cost about 10 CPU-minutes
  an 8-bit conversion and 45 a 10-bit one (docs/design-notes.md).

Other targets, outside CI: `make plots` (docs/plots from the last sign-off run), `make edges` (conversions at 0.09, 0.10, 0.60, 0.62 V in both ranges,
recorded in `docs/edges.md`), `make schematics` (types out the four generated schematics).

## Tree

| folder | what |
|---|---|
| `design/` | xschem leaves: shram_bias and shram_th hand-written; shram_vi, shram_ramp, shram_preamp and shram_latch typed out by `design/gen/*.py` from device lists with each device's reason (one writer, `schgen.py`) |
| `netlist/` | hand-written SPICE above the leaves: shram_cmp (preamp + two latches), shram_analog (the macro, inter-block wire loads) |
| `rtl/` | shram_ctrl.sv (sequencer, trip counter, trim register); shram_cosim.sv (d_cosim wrapper for the benches) |
| `benches/` | ngspice decks, `measure.py` (bow, slope, phase margin, settling, codes), `conv.py` (conv8/conv10) |
| `signoff/` | shram.toml (kind models), the locked limits, pending |
| `tests/` | pytest tests of the measurement code; cases/, fixtures/, faults/ (planted bugs) |
| `docs/` | design notes, review table, recorded runs |
