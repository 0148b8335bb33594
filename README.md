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

RESULTS_TABLE

## Sign-off

The project needs **`signoff`**, the sign-off command installed on the machine (`signoff help`).
`.ci/run` runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`, the one
list of what is not met or not built yet. Only a last line of **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, with its reason.

## Set-up

Two commands do all set-up (tools on PATH: ngspice, xschem, Icarus, signoff; the kit under `$PDK_ROOT`):

- `make demo` — builds the netlists and the controller, and runs one 10-bit conversion of 0.35 V at
  tt on transistors (the whole macro under its controller, trim code 128); prints the code.
- `make test` — what `.ci/run` calls: the measurement code's tests, then `signoff run` on each
  configuration, then `signoff/pending`.

Other targets, outside CI: `make edges` (conversions at 0.09, 0.10, 0.60, 0.62 V in both ranges,
recorded in `docs/edges.md`), `make schematics` (types out the two generated schematics).

## Tree

| folder | what |
|---|---|
| `design/` | xschem leaves: shram_bias, shram_th, shram_preamp, shram_latch hand-written; shram_vi and shram_ramp typed out by `design/gen/*.py` from device lists (unit arrays) |
| `netlist/` | hand-written SPICE above the leaves: shram_cmp (preamp + two latches), shram_analog (the macro, inter-block wire loads) |
| `rtl/` | shram_ctrl.sv (sequencer, trip counter, trim register); shram_cosim.sv (d_cosim wrapper for the benches) |
| `benches/` | ngspice decks, `measure.py` (bow, slope, phase margin, settling, codes), `conv.py` (conv8/conv10) |
| `signoff/` | shram.toml (kind models), the locked limits, pending |
| `tests/` | pytest tests of the measurement code; cases/, fixtures/, faults/ (planted bugs) |
| `docs/` | design notes, review table, recorded runs |
