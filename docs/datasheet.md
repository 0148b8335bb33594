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

RUN_LINE

## Pins

The macro (`netlist/shram_analog.spice`) and its controller (`rtl/shram_ctrl.sv`, synthesisable
SystemVerilog; the kit's standard cells) are delivered apart: the controller drives the macro's
controls through buffers on the logic supply VCCD.

| macro pin | direction | what |
|---|---|---|
| VDDA, VSSA | supply | analog supply 1.62–1.98 V, ground |
| VIN | in | input, 0.1–0.6 V; the benches drive it through 20 kΩ |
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
| start | in | while high, conversion frames follow each other |
| cal | in | a rising edge requests a calibration (after the frame in progress) |
| mode8 | in | 8-bit range; a change costs one discarded frame |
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
the comparator is strobed on rising edges 0, 1, 2, …, and code = (first edge with CMP = 1) − 1.
A trip at edge 0 (input below 0.1 V) gives code 0 and **UNR**; no trip by edge 2^N + 1 gives 2^N − 1
and **OVR**; a trip at edge 2^N + 1 gives 2^N − 1 with no flag (an input within about one LSB of 0.6 V).
The trip counter is 11 bits and saturates.

## Modes and timing (25 MHz clock)

| mode | what runs | time |
|---|---|---|
| off (en low) | bias off, no strobe | — |
| start-up | 512 clocks of waiting, then one discarded frame | 20.5 µs + one frame |
| 10-bit conversion | track 112, hold 8, ramp 1026 (reset open 2^10 + 2 clocks), end 6 clocks | 1152 clocks, 46.08 µs |
| 8-bit conversion | track 28, hold 2, ramp 258 clocks | 288 clocks, 11.52 µs |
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

ROWS_TABLE

## Before calibration: offsets and gain spread

The trim acts on gain alone, so offsets are quoted before calibration. Fixed-seed mismatch runs at tt
(`make mismatch`, docs/mismatch.md; extracted ramp core, other blocks schematic):

- uncalibrated 10-bit slope at trim 128: −9.05 … −5.89 % of nominal over 40 seeds (row
  slope_uncal_mismatch, CI); over the CI corners −22.97 % (ss_cold) … +13.91 % (ff_hot);
- comparator input offset at CM 0.35 V: σ 4.41 mV (2.3 LSB8) over 40 seeds, against a 1 mV budget
  (open, `budget_cmp_offset`);
- the 8-bit range's own gain term, the M0 K-of-4K current ratio: σ 0.233 % over 40 seeds;
- 8-bit conversions of 0.15, 0.35, 0.55 V with each die's own trim code: errors −3.9 … +2.1 LSB8 over
  10 seeds, 10 of 30 outside ±2 LSB8 (the comparator's offset); the row conv8_codes holds at the
  corners, which have no mismatch.

## Supply current

SUPPLY_TABLE

## Temperature drift and tracking

The slope follows the reference resistor (res_high_po, TC1 +514 ppm/K): one calibration code does not
hold over temperature. DRIFT_LINE

## Noise

NOISE_LINE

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

The drawn ramp core (`layout/shram_ramp.tcl`, 262.3 × 181.4 µm; generator `layout/plot_layout.py`).

## Open

OPEN_LINE
