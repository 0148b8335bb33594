# SHRAM datasheet

SHRAM (slope housekeeping ramp ADC macro) is a single-slope analog-to-digital converter for a SKY130
power-management chip. It digitises supply rails through dividers, die temperature and regulator
sense voltages: 10 bits over 0.1–0.6 V (46.08 µs a conversion at 25 MHz), or 8 bits over the same
range four times faster (11.52 µs). A calibration search trims the ramp's slope through an 8-bit MIM
array beside its integrating capacitor, so that the ramp reaches the 0.6 V reference on the last count;
the one code serves both ranges, and optional tracking keeps it as the die's temperature moves.

Every figure below names its source: **model** (the behavioural model, `model/shram_model.py`, with its
parameters from block decks at the same corner, `benches/model.py`), **schematic** (the xschem leaves'
netlists with junction areas and estimated wire loads) or **extracted** (the ramp core as Magic
extracts it from `layout/shram_ramp.tcl`; every bench that holds the ramp core runs it so). Unless a
line says otherwise, figures come from the CI run named in "Run" below. Corners: **tt** (typical,
1.8 V, 27 °C); **ss_cold** (slow, 1.62 V, −40 °C, resistors and MIM high); **ff_hot** (fast, 1.98 V,
105 °C, resistors and MIM low).

## Run

Figures marked CI come from the `.ci/run` of 2026-12-26 on a clean clone with an empty HOME, commit
7849726 (the V-to-I with its temperature correction; slope_uncal at both temperature ends):
`signoff run signoff/shram.toml` and `signoff run signoff/shram_ramp.toml` both ended **SIGNOFF
PASS**; CI time 2988 s on 8 cores. `.ci/run` on a clean clone of commit 8f2a74c
(the model bench's slope runner and temperature reader shared, pending's review_G5) gave the same
verdicts and the same figure in every row, CI time 2866 s; the commits after it change docs only. signoff words its table "met on the schematic" for every transistor row; the
benches that hold the ramp core run it as Magic extracted it (`signoff/shram.toml` configures it so).
Records made outside CI name their own runs.

## Pins

The macro (`netlist/shram_analog.spice`) and its controller (`rtl/shram_ctrl.sv`, synthesisable
SystemVerilog; the kit's standard cells) are delivered apart: the controller drives the macro's
controls through buffers on the logic supply VCCD.

| macro pin | direction | what |
|---|---|---|
| VDDA, VSSA | supply | analog supply 1.62–1.98 V, ground |
| VIN | in | input, 0.1–0.6 V; source impedance at most 20 kΩ (the 8-bit track phase settles through 20 kΩ) |
| VFS | in | full-scale reference 0.6 V (calibration), from the chip's reference |
| VZ | in | ramp start level 0.1 V, from the chip's reference |
| VREF | in | 1.2 V reference of the voltage-to-current converter |
| EN | in | enable: low turns the bias off and pulls PG and the cascode gate to VDDA |
| SMP, SELFS | in | T/H track (1) / hold (0); T/H input VIN (0) or VFS (1) |
| RST | in | ramp reset: 1 holds VRAMP at VZ with the mirror's legs on a dump node |
| MODE8 | in | 8-bit range (M0 from 4K to K units: four times the ramp current) |
| TRIM[7:0] | in | trim code: the MIM array's bottom-plate switches, C = Cfix + code·Cu |
| SCLK | in | comparator strobe (the controller's gated clock) |
| CMP | out | comparator: 1 when VRAMP > VH at the last strobe |

| controller port | direction | what |
|---|---|---|
| clk, rst_n | in | 25 MHz clock; asynchronous reset, active low |
| en | in | macro enable; the controller waits 512 clocks after it rises, then runs one discarded frame |
| start | in | while high, conversion frames follow each other; sampled with mode8 on the rising edge, so from idle the first frame begins at the second edge that sees it |
| cal | in | a rising edge requests a calibration (after the frame in progress) |
| mode8 | in | 8-bit range; a change costs one discarded frame; a change made while idle or with start runs that frame before the first conversion, and a conversion under way ends in the range it began in |
| trim_we, trim_wdata[7:0] | in | host write of the trim register (reset value 128); reaches the array at the next frame |
| track_n[7:0] | in | one tracking reading every track_n 10-bit conversions; 0 = off |
| cmp | in | from the macro's CMP |
| en_a, smp, selfs, rst_ramp, mode8_a, trim[7:0], sclk | out | to the macro's EN, SMP, SELFS, RST, MODE8, TRIM, SCLK |
| busy | out | a frame, wait or calibration is under way |
| done, code[9:0], ovr, unr | out | done pulses one clock at a conversion's end with its code and flags |
| cal_done, cal_err | out | cal_done pulses one clock when a calibration ends; cal_err (a level until the next): 1 = failed, trim kept |

## Transfer, codes and flags

LSB = 0.5 V / 2^N (488.3 µV at 10 bits, 1.953 mV at 8 bits); the ideal code is floor((Vin − 0.1 V)/LSB),
so 0.6 V is the top edge of the last code. The ramp's reset opens half a clock before counting edge 0;
a conversion strobes the comparator once at edge −1, the last hold edge, with the ramp still held at
VZ, then on rising edges 0, 1, 2, …, and code = (first edge with CMP = 1) − 1, a trip at edge 0
giving code 0. CMP = 1 at the hold strobe (input below VZ = 0.1 V, by the comparator's threshold)
gives code 0 and **UNR**; no trip by edge 2^N + 1 gives 2^N − 1 and **OVR**. In the 10-bit range a
trip at edge 2^10 + 1 gives 1023 with no flag (an input within about one LSB of 0.6 V); in the 8-bit
range a trip at edge 2^8 + 1 reads 255 with OVR (not mended, review G1). Once the trip has been read the
ramp's reset closes, so VRAMP has the rest of the frame to return to VZ (after an input at full
scale, the 8-bit frame's 30 end, track and hold clocks). The trip counter is 11 bits and saturates.

## Modes and timing (25 MHz clock)

| mode | what runs | time |
|---|---|---|
| off (en low) | bias off, no strobe | — |
| start-up | 512 clocks of waiting, then one discarded frame | 20.5 µs + one frame |
| 10-bit conversion | track 112, hold 8 (its last edge strobes once), ramp 1026 (reset open up to the trip's read, at most 2^10 + 2 clocks), end 6 clocks | 1152 clocks, 46.08 µs |
| 8-bit conversion | track 28, hold 2 (its last edge strobes once), ramp 258 clocks (reset open up to the trip's read, at most 2^8 + 2) | 288 clocks, 11.52 µs |
| range change | one discarded frame in the new range | one frame |
| calibration | 16 full-scale frames (T/H on VFS, 10-bit timing, reset open 1030 clocks, strobes over the whole window); from the 8-bit range one discarded frame before and one after | 0.74 ms (+ 2 frames) |
| tracking reading | two full-scale frames (rising, then falling strobes) every track_n 10-bit conversions | 92.2 µs |

**Calibration.** Eight trial frames, MSB first, keep a bit (more capacitance, a slower ramp) when the
ramp trips by edge 1024. Four frames each at the result c and at c + 1 (c − 1 and c at the top), two
with rising and two with falling strobes (one latch, one edge a frame) read the crossing of VFS to a
half count; the mean M = 2(r1 + r2 + f1 + f2) − 2 eighth counts (edge 1024 is 8192). The nearer code
is kept if it lies within 2 counts of edge 1024; otherwise, or when the search ended at 0 or 255, or a
final frame did not trip, **cal_err** rises and the previous trim stays. The step between the two
final codes is kept for tracking.

**Tracking.** A reading (a rising and a falling full-scale frame at the trim in use) steps the trim by
one only when its crossing lies more than half a trim step plus a quarter count from edge 1024, down
when late, up when early; a reading with no trip (the crossing past the window, over 4½ counts late)
steps it down. It does nothing before a calibration, and runs in the 10-bit range only. A comparator
stuck low walks the trim down one code a reading.

## Specification

| row | limit | figure (worst, where; others) | source | state |
|---|---|---|---|---|
| ramp_bow: ramp's deviation from its line, both ranges, 1.62 V, INM 0.6 and 0.35 V | ≤ 0.1 % FS | 0.0603 % FS (tt, 10-bit); 0.049–0.060 | extracted core | met |
| ramp_bow, ramp core alone (`shram_ramp.toml`) | ≤ 0.1 % FS | 0.0613 % FS (ff_hot, 10-bit) | extracted core | met |
| slope_uncal: 10-bit slope at trim 128, 1.62 and 1.98 V, −40 and 105 °C | ±24 % | −23.30 % (ss_cold, −40 °C, 1.62 V) … +22.45 % (ff_hot, 105 °C, 1.98 V); tt −4.98 … −4.70 % | extracted core | met |
| slope_uncal_mismatch: 40 fixed-seed samples, tt | ±24 % | −5.64 … −3.38 % | extracted core | met |
| fs_error: 10-bit full-scale error after calibration, worst of 16 slopes across one trim step | ±2 LSB | −1.54 LSB (ss_cold); −1.30 (tt), −0.83 (ff_hot) | model | met |
| inl: 10-bit, terminal-based, after calibration | ≤ 1.5 LSB | 0.070 LSB (ss_cold); 0.052–0.070 | model | met |
| dnl: 10-bit, after calibration | ≤ 0.5 LSB | 0.0005 LSB (ff_hot) | model | met |
| conv8_codes: 8-bit conversions of 0.15, 0.35, 0.55 V at the model's calibration code | ±2 LSB8 | −0.1 / +0.5 / +1.1 LSB8: codes 25 / 128 / 231 at tt (trim 110), ss_cold (trim 30) and ff_hot (trim 229) | transistors (extracted core, other blocks schematic) | met |
| supply_current: analog supply over a frame, input 0.65 V, tt | ≤ 160 µA | 69.98 µA (8-bit); 69.16 µA (10-bit) | transistors | met |
| model_agreement: \|model code − transistor code\| in conv8 | ≤ 1 LSB8 | 1 at tt (0.55 V: 231 against the model's 230); 0 at ss_cold and ff_hot | model against transistors | met |
| conv10_typical: 10-bit conversions of 0.15, 0.35, 0.55 V at tt, model's code (110) | ±4 LSB | codes 102 / 512 / 922: +0.1 / +0.5 / +0.9 LSB (model 102 / 512 / 922) | transistors | met |
| vi_stability: V-to-I loop phase margin, both ranges | ≥ 60° | 67.57° (ff_hot, 10-bit); 67.57–85.82° | extracted core | met |
| cascode_stability: regulated cascode's phase margin, both ranges | ≥ 60° | 70.14° (ff_hot, 10-bit); 70.14–79.05° | extracted core | met |
| bias_startup: supply up in 2 or 2000 µs, or EN rising, to the ramp current within 1 % | ≤ 20 µs | 16.20 µs (ss_cold, supply in 2 µs) | transistors | met |
| ctrl_bench: failed checks of the controller's self-checking bench | 0 | 0 of 432 checks in 38 cases | RTL (Icarus) | met |
| ctrl_reset: unknown outputs after reset | 0 | 0 | RTL (Icarus) | met |
| ctrl_route: detailed-routing violations, stock OpenROAD flow | 0 | 0 | routed controller | met |
| ctrl_setup_slack at 25 MHz, 5 % derate | ≥ 0 ns | 4.70 ns (slow, ss_100C_1v60); 5.20 ns (fast, ff_n40C_1v95) | routed controller | met |
| ctrl_hold_slack, 5 % derate | ≥ 0 ns | 0.18 ns (fast); 0.37 ns (slow) | routed controller | met |
| inl_stretch (stretch) | ≤ 0.75 LSB | 0.070 LSB (ss_cold) | model | met |
| enob_stretch (stretch): noise from the .noise estimate | ≥ 9.3 bit | 9.69 bit (ff_hot); 9.78 (tt), 9.80 (ss_cold) | model | met |
| project: comparator delay at CM 0.1 / 0.6 V, 0.5 mV overdrive | ≤ 20 ns | 1.60 / 1.58 ns (ss_cold) | transistors (model bench's comparator deck) | met |
| project: comparator input-referred noise (.noise estimate) | ≤ 95 µV | 85.3 µV (ff_hot) | schematic | met |
| project: preamp CM-loop phase margin, CM 0.1–0.6 V | ≥ 45° | 52.3° (ss_cold) | schematic | met |
| project: PG below VDDA with EN low | ≤ 10 mV | 0.113 mV (ss_cold) | transistors | met |
| project: T/H droop / pedestal variation / 8-bit track settling | ≤ 0.25 / 0.2 / 1 LSB10 | 0.093 (ff_hot) / 0.085 (tt) / 0.63 (ss_cold) | schematic | met |

All CI. The layout checks of the same run (`shram_ramp.toml`): DRC 0 errors, LVS match against the
schematic's netlist ("481 devices and 18 ports match"), capacitance extraction (wire resistance not extracted; antenna and density
rules not run, as signoff notes). The four planted faults were caught in that run:
`tests/faults/startup_sense_gate.patch` (row bias_startup), `tests/faults/vi_rref_bypass.patch` (a
net of the reference resistor labelled VSSA, so it is three segments, not four: VREF/R rises by a
third and the slope by about a quarter, beyond the trim at ff_hot, and the model's calibration ends in CAL_ERR, row fs_error),
`tests/faults/ctrl_fall_strobe_edge.patch` (falling-strobe trips read one edge late, row ctrl_bench)
and `tests/faults/layout_cascode_well.patch` (the cascode's n-well tied to VDDA; LVS).

## Before calibration: offsets and gain spread

The trim acts on gain alone, so offsets are quoted before calibration. Fixed-seed mismatch runs at tt
(`make mismatch` of 2026-12-25 on the ramp core drawn now, before the V-to-I's temperature correction and
not rerun since, docs/mismatch.md; extracted ramp core,
other blocks schematic):

- uncalibrated 10-bit slope at trim 128: −5.64 … −3.38 % of nominal over 40 seeds (row
  slope_uncal_mismatch, CI, with the V-to-I's temperature correction); over the CI corners and both
  temperature ends −23.30 % (ss_cold, −40 °C) … +22.45 % (ff_hot, 105 °C);
- comparator input offset at CM 0.35 V: σ 4.41 mV (2.3 LSB8) over 40 seeds, against a 1 mV budget
  (out of reach after three attempts, `budget_cmp_offset`);
- the 8-bit range's own gain term, the M0 K-of-4K current ratio: σ 0.172 % over 40 seeds;
- 8-bit conversions of 0.15, 0.35, 0.55 V with each die's own trim code (97–103): errors −3.1 …
  +4.1 LSB8 over 10 seeds, 13 of 30 outside ±2 LSB8 (the comparator's offset; 10 of 30, −3.9 … +2.1,
  on the core before its shields and 1.5 × capacitance, other dies since the seeds fall on other
  devices); the row conv8_codes holds at the
  corners, which have no mismatch.

## Supply current

| mode | tt (1.8 V, 27 °C) | ss_cold (1.62 V, −40 °C) | ff_hot (1.98 V, 105 °C) | source |
|---|---|---|---|---|
| converting, 10-bit, 0.15 / 0.35 / 0.55 V | 65.6 / 67.2 / 68.8 µA | — | — | conv10 frames |
| converting, 10-bit, 0.65 V (strobes the whole window) | 69.2 µA | — | — | supply (row supply_current) |
| converting, 8-bit, 0.15 / 0.35 / 0.55 V | 66.4 / 68.1 / 69.7 µA | 54.7 / 56.2 / 57.7 µA | 82.1 / 83.9 / 85.6 µA | conv8 frames |
| converting, 8-bit, 0.65 V | 70.0 µA | — | — | supply (row supply_current) |
| idle (EN high, T/H tracking, ramp in reset, no strobe) | 65.0 µA | 53.4 µA | 80.6 µA | supply_modes |
| off (EN low) | 1.79 µA | 1.52 µA | 3.43 µA | supply_modes |

Analog supply VDDA only, averaged over the frame (CI; transistors, ramp core extracted). The off
current is mostly the preamp's CM-reference divider (six res_high_po, about 0.95 MΩ from VDDA to
VSSA), which EN does not switch off yet (design review G6, `signoff/pending` review_G6; a hand estimate
from the divider, not a branch-by-branch measurement). The logic supply (controller, buffers, clock
gates) is not included.

## Temperature drift and tracking

The ramp current is VREF/R through the res_high_po reference (falling with R's TC1 of +514 ppm/K)
plus the current of MPT, an NMOS in weak inversion on the IB_VI diode's gate whose dVgs rises about
0.40 mV/K across its res_high_po source resistor (shram_vi); at tt the slope reads −4.98 % at −40 °C
and −4.86 % at 105 °C (1.62 V, slope_uncal, CI) and −4.30 % at 27 °C (1.8 V, model bench), within 0.7 %
over the range. From the model (CI, model bench's D9 record: the slope deck at
code 128 run again 20 K from the corner's temperature, extracted core; the model moves every code's
slope by that change): the slope moves −0.001 / +0.300 / +0.249 % from tt (27 → 47 C) / ss_cold
(−40 → −20 C) / ff_hot (105 → 85 C); with the calibration's code kept full scale reads +0.84 / −2.35 /
−2.01 LSB; after 8 tracking readings (one every track_n conversions) the code has stepped 0 / 1 / 1
codes up (110, 30 → 31, 229 → 230) and the error is +0.84 / +0.75 / −0.16 LSB. Tracking on
transistors was not run.

## Noise

Input-referred, from .noise (an estimate, CI, model bench at each corner): comparator 68.3 / 55.4 /
85.3 µV, ramp current at the calibrated slope 41.5 / 44.7 / 39.8 µV (budget 45 µV; 43.4 µV at
ss_cold before the V-to-I's temperature correction, its rise not split by device), hold kT/C 27.4 / 22.8 / 32.7 µV, VRAMP's reset
kT/C 13.7 / 12.8 / 14.5 µV; total 85.6 / 75.8 / 100.7 µV at tt / ss_cold / ff_hot (budget 115 µV).
The model turns the total into ENOB 9.78 / 9.80 / 9.69 bits (10-bit, full-scale sine).

## Curves

![ramp bow](plots/ramp_bow.png)

The ramp's deviation from its least-squares line over 0.1–0.6 V, 10-bit range, 1.62 V (bench
ramp_bow, extracted core; `make plots`, generator `benches/plot_ramp.py`). The spike at 0.1 V is the
reset edge's coupling, which lasts under 2 ns, before the first strobe at 20 ns.

![INL and DNL](plots/model_inl_dnl.png)

10-bit INL and DNL from the model at each corner, at the code of the model's own calibration (`make
plots`, generator `benches/plot_model.py`, from the model bench's parameters in the CI run).

![conversion codes](plots/conv_codes.png)

Code error of the conversions on transistors (conv8 at each corner, conv10 at tt) at the model's
calibration code (`make plots`, generator `benches/plot_model.py`, from the CI run).

![ramp core layout](plots/shram_ramp_layout.png)

The drawn ramp core (`layout/shram_ramp.tcl`, 279.9 × 209.6 µm; generator `layout/plot_layout.py`).

## Open

What is not met stands in `signoff/pending`, each with its figure: two items, each out of reach after
analysis and three recorded attempts, and the design review's G1–G6, not mended (G1 the 8-bit
full-scale flag, G2 benches that share the model's deck results, G3 the comparator's offset
calibration, G4 two bench modules that import each other, G5 CI's time, G6 the off current that EN
does not switch off). The two: the uncalibrated slope at the passives-against-transistors
crossings (`crossing_slope`, docs/crossings.md: +31.2 % / −28.4 %, the first beyond the trim's
reach as the earlier core's trim span at cap low puts it), and the comparator's mismatch offset (σ 4.41 mV
against a 1 mV budget, `budget_cmp_offset`). The calibration search on transistors (`make calibrate`,
outside CI, docs/calibrate.md, run on the ramp core before its shields and its 1.5 × capacitance):
codes 97 / 32 / 191 at tt / ss_cold / ff_hot against the model's 96 / 32 / 191, no CAL_ERR; not
rerun on the core drawn now nor after the V-to-I's temperature correction (over 2 h of one core a
corner; the model's codes are now 110 / 30 / 229).
