# SHRAM review table

Findings of the plan review (D1–D15, found by reading the plan and the kit's model cards), of a
second review of the plan (R1–R4) and of the review of the first circuit (F1–F12), each with the run
or test that shows it handled, and whether that run has been made. "shown" means the named run was made and gave the figure quoted; "not yet" means
the part or the run does not exist yet, and the case stands in `signoff/pending`.

## First review (D1–D15)

| id | finding | fix in the design | shown by | status |
|---|---|---|---|---|
| D1 | V-to-I loop of three gain stages needed ~100 pF of Cc | M0 is the op-amp's second stage, res_high_po its load; one Cc + Rz from VR to PG | row vi_stability, both ranges, every CI corner (`signoff run`, bench vi_loop) | shown: 67.6–85.8° (extracted core, CI run of 2026-12-26 at 7849726); 61.7° at the crossing tt, VDDA 1.62 V (`make crossings` of 2026-12-26; 64.2° before the V-to-I's temperature correction) |
| D2 | 1.2 V stages had no headroom at ss_cold 1.62 V | lvt loads, lvt M0/legs/cascode, NMOS-input folded-cascode aux amp | operating-point tables echoed in the logs of the block benches (ramp_bow, th, cmp, startup) at ss_cold 1.62 V and ff_hot; rows ramp_bow and slope_uncal at ss_cold | shown: tables in the bench logs; legs Vsd 0.419 V against Vdsat 0.10/0.18 V, cascode gate 0.59/0.51 V at ss_cold 1.62 V; rows met |
| D3 | preamp pair left saturation below 0.24 V CM at ff_hot | NMOS loads with CMFB at ~0.25 V output CM, PMOS-input StrongARM | comparator bench `cmp` (INM from shram_th holding, INP from the ramp core): offset, delay and the pair's and tail's Vsd at the trip at CM 0.1, 0.35, 0.6 V; the bench stops below 0.15 V | shown (schematic, tt, ss_cold, ff_hot): pair Vsd ≥ 0.5 V, tail Vsd ≥ 0.6 V at the trip; offsets 0.14–0.34 mV, delays 0.66–1.6 ns |
| D4 | slope spread missed the MIM edge and poly-CD terms | Cfix in large plates, units only in the trim bits, res_high_po w = 0.35 µm, typical 3.5 % slow at code 128 | rows slope_uncal, slope_uncal_mismatch; crossings outside CI | CI corners shown at both supply and temperature ends: −23.30 % (ss_cold) to +22.45 % (ff_hot), mismatch −5.64 to −3.38 % (extracted core, CI run of 2026-12-26 at 7849726; Magic counts the MIM plates' coupling about 4.5 % high, docs/design-notes.md); crossings run (docs/crossings.md, `make crossings` of 2026-12-26): +31.2 % / −28.4 % at the passives crossings, pending `crossing_slope` |
| D5 | full-scale error after calibration over 2 LSB; target one count early | target the crossing of VFS at edge 1024, half-count reading (one latch, rising and falling strobes), 4 frames averaged at each final code; the model sweeps the slope across one trim step | row fs_error (model bench: the controller's search on the model at 16 slopes across a step, noise draws from the .noise estimate); ctrl_bench cases cal_ideal, cal_ff_quarter_bias | shown (model, CI run of 2026-12-26 at 7849726): worst −1.30 / −1.54 / −0.83 LSB at tt / ss_cold / ff_hot, no CAL_ERR in the 16 slopes of a sweep; ctrl_bench 0 failures |
| D6 | 10-bit trip counter wrapped; last strobe raced RST | 11-bit saturating trip counter; RST open at most 2^N + 2 clocks (opens half a clock before edge 0; a conversion's closes on the falling edge after the edge that reads its trip, or after the last strobe at edge 2^N + 1) | rtl/shram_ctrl.sv; controller bench cases; `make edges` near and beyond 0.6 V | shown: ctrl_bench cases conv_trip1023, conv_trip1024, conv_trip1025, conv_trip1100, conv_no_trip, conv8_trip256 pass, each window checked against its trip (ramp_windows); docs/edges.md (`make edges` of 2026-12-25, model's code 96, controller with the hold strobe and the early reset): 0.62 V reads 1023/255 with OVR in both ranges, 0.5998 V (10-bit) and 0.599 V (8-bit) read 1022 and 255 with no flag |
| D7 | input at or below 0.1 V read full scale | a conversion strobes once at edge −1 with the ramp held at VZ: CMP = 1 there → code 0, UNR; a trip at edge 0 → code 0, no flag; no trip by edge 2^N + 1 → 2^N − 1, OVR | controller bench cases; `make edges` (docs/edges.md) | shown: ctrl_bench cases conv_below_0v1, conv_above_0v6, conv8_below_0v1, conv8_above_0v6, conv8_just_above_0v1, conv_just_below_0v1 pass; on transistors (`make edges` of 2026-12-25) 0.09 V reads 0 with UNR in both ranges, 0.1002 V (10-bit) and 0.1005 V (8-bit) read 0 with no flag, also in the 8-bit frame right after one at 0.599 V (the reset switch widened so that VRAMP settles in that frame's 30 clocks; design notes "Range-end flags") |
| D8 | calibration failed silently at its limits | CAL_ERR and the previous trim kept when the search ends pinned at 0 or 255, a final frame has no trip, or the nearer code lies over 2 counts off; c − 1 and c at the top | controller bench cases | shown: ctrl_bench cases cal_slope_065, cal_slope_140, cal_stuck_high, cal_stuck_low, cal_pinned_top, cal_pinned_bottom, cal_cmp_lost pass (cal_err, trim kept) |
| D9 | one calibration code does not hold over temperature | optional tracking: every N conversions a rising and a falling full-scale frame; the trim steps by one outside a dead band, and down when the crossing lies past the window | model record (benches/model.py prints it: die 20 K from the calibration's temperature, the slope's change from the slope deck run there); ctrl_bench cases track_drift, track_drift_fast, track_past_window | shown (model, CI run of 2026-12-26 at 7849726): slope change −0.001 / +0.300 / +0.249 %, full-scale error with the code kept +0.84 / −2.35 / −2.01 LSB at tt / ss_cold / ff_hot; after 8 tracking readings +0.84 / +0.75 / −0.16 LSB; ctrl_bench cases pass; tracking on transistors not run |
| D10 | 8-bit ×4 ratio never calibrated | same six legs in both ranges; MODE8 switches M0 from 4K to K units | row conv8_codes (`signoff run`, bench conv8) | shown in the CI run of 2026-12-26 at 7849726 at the model's calibration code: errors −0.1 / +0.5 / +1.1 LSB8 at tt (trim 110), ss_cold (trim 30) and ff_hot (trim 229); extracted core; met at every corner |
| D11 | calibration on transistors too long for CI | conv benches take the code from the model's calibration search at their corner (the model's block decks run once per corner); the search on transistors is a record outside CI (`make calibrate`) | CI time printed by .ci/run; docs/calibrate.md | shown: 1133 s on 8 cores (clean clone, empty HOME, CI run of 2026-12-25 at 812fe9e); `make calibrate` of 2026-12-25 on the earlier ramp core (docs/calibrate.md, two runs): transistors 97 / 32 / 191 against the model's 96 / 32 / 191 at tt / ss_cold / ff_hot, no CAL_ERR, row calibrate_agreement met |
| D12 | ENOB budget gave all error to noise | one rss budget; noise from .noise per block (comparator, ramp current, hold kT/C, and VRAMP's reset kT/C) | rows inl, enob_stretch (model) | shown (model, CI run of 2026-12-26 at 7849726): INL 0.052 / 0.070 / 0.064 LSB, ENOB 9.78 / 9.80 / 9.69 bits at tt / ss_cold / ff_hot; noise 86 / 76 / 101 µV (budget 115); ramp noise 41.5 / 44.7 / 39.8 µV (its 45 µV line; 48–51 µV before the ramp's capacitance and current went 1.5 ×) |
| D13 | PG and cascode gate floated with EN low | EN on shram_vi and shram_ramp pulls both to VDDA | row bias_startup (EN rising, bench startup); project row en_low_pg (bench supply_modes: PG with EN low, supply current idle and off) | shown (CI run of 2026-12-26 at 7849726): start-up ≤ 16.2 µs at every CI corner; PG within 0.113 mV of VDDA with EN low; VDDA current off 1.79 / 1.52 / 3.43 µA, idle 65.0 / 53.4 / 80.6 µA at tt / ss_cold / ff_hot |
| D14 | reset switch carried the ramp current | legs steered to a dump node in reset | ramp_bow and conv benches; VRAMP leakage in the model's parameters (benches/leak.sp at codes 0, 128, 255) | shown: the reset switch carries no current (schematic); VRAMP leakage at ff_hot, 0.6 V: −4.75 µV/µs at code 128 and −9.15 µV/µs at code 0, 0.034 % and 0.047 % of the ramp's slope there (budget 0.1 % of the 10-bit ramp current), mostly the off bits' bottom-plate switches (model bench's leak deck, CI run of 2026-12-25 at 812fe9e); the RST edge's spike on the extracted core (0.33 mV with the earlier, narrower reset switch; not read since it was widened) lasts under 2 ns, before the first strobe (design notes) |
| D15 | MODE8 change dumps charge on PG | one discarded frame after a range change | conv8: the range switches at the end of the 512-clock wait, then a discarded frame runs before the conversion (pg_drift_mv) | shown: PG moves 0.083 (tt), 0.259 (ss_cold), 0.010 mV (ff_hot) during the first converting frame (conv8, extracted core, CI run of 2026-12-26 at 7849726) |

## Second review of the plan (R1–R4)

Cases found by reading the plan; each concerns the calibration search or tracking, built in
rtl/shram_ctrl.sv (its header states the rules) and in model/shram_cal.py as the model runs it, and
each is shown by cases of the controller's self-checking bench (benches/ctrl_bench.py, row ctrl_bench,
0 failures in 432 checks of 38 cases in the CI run of 2026-12-26 at 5dcd8f4).

| id | case | rule for the calibration search | status |
|---|---|---|---|
| R1 | RST closes at edge 1026 before code c+1 can cross VFS at ss_cold (a trim step is ~3 counts there), so good dies end in CAL_ERR | calibration and tracking frames hold RST open 1030 clocks (taken from the end clocks) and strobe over the whole window | shown: ctrl_bench case cal_ss_cold_step (c + 1 crosses near 1027 and trips); every full-scale frame's window checked (ramp_windows, fs_strobes_whole_window) |
| R2 | noise makes the final frames of a near-perfect code fail the bracketing test | accept the nearer of the two final codes when its mean crossing lies within 2 counts of edge 1024; CAL_ERR otherwise | shown: ctrl_bench cases cal_near_edge_noise (crossing 0.1 count from edge 1024, noise), cal_ss_cold_mid_step |
| R3 | tracking always steps the trim and leaves the best code every N conversions | dead band: step only when the half-count crossing is more than half a trim step (as the calibration measured it) plus a quarter count from edge 1024 | shown: ctrl_bench cases track_no_drift, track_ss_cold_band_edge (no step), track_drift, track_drift_fast, track_past_window (one step a reading), track_before_cal, track_8bit_off |
| R4 | the half-count reading averages two latches with different offsets (CMP, CMPF) | one latch, its strobe edge selectable (rtl/shram_sclk.sv, kit clock gates): two of each code's four final frames and the second frame of a tracking reading strobe on falling edges | shown: ctrl_bench checks one_edge_a_frame in every case; case cal_near_edge_noise; the logic fault tests/faults/ctrl_fall_strobe_edge.patch (falling trips read one edge late) is caught by it (3 failures) |

## Review of the first circuit (F1–F12)

| id | finding | fix in the design | shown by | status |
|---|---|---|---|---|
| F1 | leaves were label-joined device grids | each leaf redrawn as a wired xschem schematic; arrays as vector instances; generators retired | netgen of each redrawn leaf against the netlist it replaced (docs/schematics.md); SVG renders looked at (not committed) | shown: six leaves "Circuits match uniquely" (shram_ramp without its wire-load estimates, which the layout replaces) |
| F2 | 8-bit codes read +0.7 to +1.6 counts high | ramp started half a clock before edge 0 (rst_ramp from a falling-edge flip-flop); slope and bow benches load VRAMP with the comparator and its 22 fF wire; the comparator bench takes INM from shram_th holding and INP from the ramp core | row conv8_codes at every corner; cmp bench | shown: conv8 codes 25/128/231 at every corner (errors −0.1…+1.1 LSB8 at the model's code, extracted core, CI run of 2026-12-26 at 7849726) |
| F3 | a 10-bit whole-converter run cost ≈ 45 CPU-minutes | one latch strobed by SCLK, the controller's clock gated by kit sky130_fd_sc_hd__dlclkp cells (rtl/shram_sclk.sv): strobes from ramp edge 0 until the trip is read or edge 2^N, none while off, waiting, idle, tracking, holding or in a discarded frame, but for a conversion's one hold strobe at edge −1 (D7); the capture flip-flop on the strobe's falling edge; supply taken also at an input above full scale | CI time printed by `.ci/run`; row supply_current at 0.65 V | shown: CI time 1133 s with the model and the controller's flow added (clean clone, empty HOME, CI run of 2026-12-25 at 812fe9e; 1743 s at b547b55, and the first circuit's run took 2924 s); supply at tt, input 0.65 V: 69.09 µA (10-bit), 69.89 µA (8-bit) |
| F4 | Magic clamps MIM plates to 30 µm | Cfix 9 × 28.5 × 28.1 µm, Cc 5 × 26.5 µm, hold cap 3 × 29.9 µm; the layout script checks every MIM's W and L | LVS of the drawn core; slope_uncal on the extracted core | shown: LVS match (481 devices); slope −23.30 % at ss_cold … +22.45 % at ff_hot (extracted, CI run of 2026-12-26 at 7849726) |
| F5 | benches reached devices by name | loops opened by a probe across a series resistor between labelled nets; op tables from node voltages; every probed net labelled in the layout's top cell | ramp_bow, rc_loop, slope, vi_loop, startup on the extracted core | shown: they run on the extracted core in the CI runs of 2026-12-24 and 2026-12-25 (README figures) |
| F6 | ramp_bow held INM at 0.35 V | bow at INM 0.6 V and 0.35 V, worst printed | row ramp_bow | shown: both printed; 0.049–0.060 % FS (extracted, tt/ss_cold/ff_hot, both ranges, CI run of 2026-12-26 at 7849726) |
| F7 | mismatch code from other netlists | each seed's code from slope runs of the very netlist that converts (the whole converter up to its discarded frame), same seed; one run is not possible: ngspice's `reset` does not reload the d_cosim controller (design notes) | `make mismatch` (docs/mismatch.md) | run (`make mismatch` of 2026-12-25, ramp core drawn now): 10 seeds, trim codes 97–103, errors −3.1…+4.1 LSB8, 13 of 30 outside ±2 (the comparator's mismatch offset, F8); 10 of 30, −3.9…+2.1, on the earlier core |
| F8 | two uncalibrated 8-bit mismatch terms | M0 units as series pairs (2 × 2/20 lvt; wider units gained little); comparator offset recorded | `make mismatch` (docs/mismatch.md) | M0 ratio σ 0.172 % over 40 seeds (extracted core, `make mismatch` of 2026-12-25; budget 0.3 %; 0.233 % on the earlier core): met. Comparator offset σ 4.41 mV over 40 seeds (budget 1 mV): over, pending `budget_cmp_offset` |
| F9 | CMFB loop stability not shown | CM-loop bench (Tian probe across RCS between VCS and VCSG), project row ≥ 45° | bench cm_loop, row cm_loop_stability | shown: 52.3–70.7° over the CI corners and CM 0.1–0.6 V (schematic) |
| F10 | start-up bench never compared the settled state | ramp current against I_ref × 4/64 (within 3 %), IB_VI within 1.5–2.6 µA, SU below 0.1 V at the end of the record, else the start-up time is reported as at least the record's length (40 µs) | row bias_startup; fault tests/faults/startup_sense_gate.patch | shown at tt: ratio 1.000 (against I_ref × 6/64), IB_VI 2.00 µA; the fault caught in the CI runs of 2026-12-24 and 2026-12-25 (and at 812fe9e) (core still off 40 µs after EN, reported as a lower bound) |
| F11 | a trim write landed mid-ramp | trim register written at once, applied to the trim lines at the next frame's start | controller bench case | shown: ctrl_bench case trim_write_mid_frame, and lines_steady_in_ramp checked in every case |
| F12 | VCCD always equalled VDDA | crossings with VCCD 1.62 V / VDDA 1.98 V and the reverse, and the passives crossings | `make crossings` (docs/crossings.md) | run: every block bench works at every crossing; vi_stability first 59.0° at tt, VDDA 1.62 V (10-bit), mended (RD 140 µm, RZ 110 µm; docs/design-notes.md): 63.7°, and 64.2° with the ramp core drawn now (`make crossings` of 2026-12-25); slope_uncal −32.5 % / +31.7 % at the passives crossings, pending `crossing_slope` |


## Review of the signed-off converter (G1–G6)

Findings of the review held once every row was met; none is mended yet, and each stands in
`signoff/pending` (review_G1 … review_G6) with its figure.

| id | finding | shown by (when mended) | status |
|---|---|---|---|
| G1 | an 8-bit trip at edge 2^8 + 1 reads 255 with OVR | ctrl_bench case with the 8-bit crossing at 256.6; 0.6000 and 0.6005 V in the 8-bit range of `make edges` | not yet |
| G2 | benches share the model's deck results through build/model_runs | no bench reads a file another bench wrote | not yet |
| G3 | the comparator's mismatch offset is a real die's largest error | offset calibration (shram_chop), project row cmp_offset_residual, `make mismatch` | not yet |
| G4 | benches/conv.py and benches/model.py import each other | the deck runner in a module of its own | not yet |
| G5 | CI over 2,900 s on another 8-core machine | CI time, CPU time and the longest run printed | not yet (this machine: 1133 s, CI run of 2026-12-25 at 812fe9e; 2208 s at 5dcd8f4 and 2988 s at 7849726, 2026-12-26; CPU time not printed) |
| G6 | the preamp's CM-reference divider draws about 1.8 µA with EN low | supply_modes' off current, the datasheet's figures by branch | not yet (off current 1.79 / 1.52 / 3.43 µA, CI run at 7849726) |

## Found since the reviews

| id | finding | fix | shown by | status |
|---|---|---|---|---|
| U1 | mode8 changed with start from idle: the first done carried the old range's code | start registered beside mode8; the range-change frame runs first | ctrl_bench cases range_change_with_start_to_8bit, _to_10bit | shown: 0 failures (CI run of 2026-12-26 at 5dcd8f4) |
| U2 | datasheet: no VIN source bound; an 8-bit full-scale trip said unflagged; G1–G6 left out of what is open | VIN source at most 20 kΩ; no-flag trip limited to 10-bit; G1–G6 named | datasheet and README text | shown: text as stated |
| U3 | slope_uncal −27.87 % at ss, 105 °C: res_high_po's TC alone set the slope's | MPT, a weak-inversion current rising with temperature, beside VREF/R | slope_uncal at both temperature ends | shown: −23.30 … +22.45 % (CI run at 7849726) |
