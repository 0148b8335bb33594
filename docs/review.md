# SHRAM review table

Findings of the plan review (D1–D15, found by reading the plan and the kit's model cards), of a
second review of the plan (R1–R4) and of the review of the first circuit (F1–F12), each with the run
or test that shows it handled, and whether that run has been made. "shown" means the named run was made and gave the figure quoted; "not yet" means
the part or the run does not exist yet, and the case stands in `signoff/pending`.

## First review (D1–D15)

| id | finding | fix in the design | shown by | status |
|---|---|---|---|---|
| D1 | V-to-I loop of three gain stages needed ~100 pF of Cc | M0 is the op-amp's second stage, res_high_po its load; one Cc + Rz from VR to PG | row vi_stability, both ranges, every CI corner (`signoff run`, bench vi_loop) | shown: 69.0–87.5° (extracted core, CI run of 2026-12-24); 63.7° at the crossing tt, VDDA 1.62 V (`make crossings`) |
| D2 | 1.2 V stages had no headroom at ss_cold 1.62 V | lvt loads, lvt M0/legs/cascode, NMOS-input folded-cascode aux amp | operating-point tables echoed in the logs of the block benches (ramp_bow, th, cmp, startup) at ss_cold 1.62 V and ff_hot; rows ramp_bow and slope_uncal at ss_cold | shown: tables in the bench logs; legs Vsd 0.419 V against Vdsat 0.10/0.18 V, cascode gate 0.59/0.51 V at ss_cold 1.62 V; rows met |
| D3 | preamp pair left saturation below 0.24 V CM at ff_hot | NMOS loads with CMFB at ~0.25 V output CM, PMOS-input StrongARM | comparator bench `cmp` (INM from shram_th holding, INP from the ramp core): offset, delay and the pair's and tail's Vsd at the trip at CM 0.1, 0.35, 0.6 V; the bench stops below 0.15 V | shown (schematic, tt, ss_cold, ff_hot): pair Vsd ≥ 0.5 V, tail Vsd ≥ 0.6 V at the trip; offsets 0.14–0.34 mV, delays 0.66–1.6 ns |
| D4 | slope spread missed the MIM edge and poly-CD terms | Cfix in large plates, units only in the trim bits, res_high_po w = 0.35 µm, typical 3.5 % slow at code 128 | rows slope_uncal, slope_uncal_mismatch; crossings outside CI | CI corners shown: −22.97 % (ss_cold) to +13.91 % (ff_hot), mismatch −9.05 to −5.89 % (extracted core, CI run of 2026-12-24; Magic counts the MIM plates' coupling about 4.5 % high, docs/design-notes.md); crossings run (docs/crossings.md): −33 % / +31 % at the passives crossings, pending `crossing_slope` |
| D5 | full-scale error after calibration over 2 LSB; target one count early | target the crossing of VFS at edge 1024, half-count reading, 4 frames averaged at each final code | row fs_error (model) | not yet: model and calibration search not built |
| D6 | 10-bit trip counter wrapped; last strobe raced RST | 11-bit saturating trip counter, RST open 2^N + 2 clocks (opens half a clock before edge 0, closes after the last strobe at edge 2^N + 1) | rtl/shram_ctrl.sv; `make edges` near and beyond 0.6 V; controller bench cases | docs/edges.md: 0.62 V reads 1023/255 with OVR in both ranges; an input 0.4 LSB10 or 0.5 LSB8 below 0.6 V also reads OVR (the converter's +2 LSB10 error at the top at the slope-run code; pending `edge_flags`); controller bench cases not yet |
| D7 | input at or below 0.1 V read full scale | a trip at the first strobe (edge 0, half a clock of ramp) → code 0, UNR; no trip by edge 2^N + 1 → 2^N − 1, OVR | `make edges` (each range at 0.09 V, just above 0.1 V, just below 0.6 V, 0.62 V; docs/edges.md) | 0.09 V reads 0 with UNR in both ranges; 0.1002 V (10-bit) reads 0 without a flag; 0.1005 V (8-bit) reads 0 with UNR (pending `edge_flags`) |
| D8 | calibration failed silently at its limits | CAL_ERR, previous trim kept | controller bench cases | not yet: calibration search not built |
| D9 | one calibration code does not hold over temperature | optional tracking | model record | not yet |
| D10 | 8-bit ×4 ratio never calibrated | same four legs in both ranges; MODE8 switches M0 from 4K to K units | row conv8_codes (`signoff run`, bench conv8) | shown in the CI run of 2026-12-24 (1401 s): errors −0.1/0.5/1.1 LSB8 at tt (trim 97), ss_cold (trim 33) and ff_hot (trim 192); extracted core; met at every corner |
| D11 | calibration on transistors too long for CI | conv benches compute the code from slope runs | CI time printed by .ci/run | shown: 1401 s on 8 cores (clean clone, empty HOME, 2026-12-24); the calibration search itself is not built yet |
| D12 | ENOB budget gave all error to noise | one rss budget; noise from .noise per block | rows inl, enob_stretch (model) | not yet: model not built |
| D13 | PG and cascode gate floated with EN low | EN on shram_vi and shram_ramp pulls both to VDDA | row bias_startup (EN rising, bench startup) | shown: ≤ 15.6 µs at every CI corner (CI run of 2026-12-24); ramp current with EN low 0.4 pA at tt |
| D14 | reset switch carried the ramp current | legs steered to a dump node in reset | ramp_bow and conv benches | the reset switch carries no current (schematic); on the extracted core the ramp starts with a 0.37 mV step that settles within about 0.3 µs (switch charge and driver coupling), listed as `ramp_start_step` |
| D15 | MODE8 change dumps charge on PG | one discarded frame after a range change | conv8: the range switches at the end of the 512-clock wait, then a discarded frame runs before the conversion (pg_drift_mv) | shown: PG moves 0.047 (tt), 0.196 (ss_cold), 0.041 mV (ff_hot) during the first converting frame (conv8, extracted core, CI run of 2026-12-24) |

## Second review of the plan (R1–R4)

Cases found by reading the plan; each concerns the calibration search or tracking, which are not built
yet (the shortest run that would show each is a controller-bench case on the calibration frames). Each
rule is written into the controller's description (rtl/shram_ctrl.sv header) so that the search is
built to it, and each stands in `signoff/pending` under the key named.

| id | case | rule for the calibration search | status |
|---|---|---|---|
| R1 | RST closes at edge 1026 before code c+1 can cross VFS at ss_cold (a trim step is ~3 counts there), so good dies end in CAL_ERR | calibration and tracking frames hold RST open long enough for a code one step past the target to trip (1030 clocks, taken from the end clocks), strobing to the window's end | not built yet (pending `cal_rst_window`) |
| R2 | noise makes the final frames of a near-perfect code fail the bracketing test | accept the nearer of the two final codes when its mean crossing lies within 2 counts of edge 1024; CAL_ERR otherwise | not built yet (pending `cal_accept_rule`) |
| R3 | tracking always steps the trim and leaves the best code every N conversions | dead band: step only when the half-count crossing is more than half a trim step plus a quarter count from edge 1024 | not built yet (pending `track_dead_band`) |
| R4 | the half-count reading averages two latches with different offsets (CMP, CMPF) | one latch, its strobe edge selectable | hardware built: one latch; rtl/shram_sclk.sv passes rising or falling clock edges (en_rise, en_fall) through kit clock gates; conversions use rising edges. The calibration frames that read on falling edges are not built (pending `cal_one_latch`) |

## Review of the first circuit (F1–F12)

| id | finding | fix in the design | shown by | status |
|---|---|---|---|---|
| F1 | leaves were label-joined device grids | each leaf redrawn as a wired xschem schematic; arrays as vector instances; generators retired | netgen of each redrawn leaf against the netlist it replaced (docs/schematics.md); SVG renders looked at (not committed) | shown: six leaves "Circuits match uniquely" (shram_ramp without its wire-load estimates, which the layout replaces) |
| F2 | 8-bit codes read +0.7 to +1.6 counts high | ramp started half a clock before edge 0 (rst_ramp from a falling-edge flip-flop); slope and bow benches load VRAMP with the comparator and its 22 fF wire; the comparator bench takes INM from shram_th holding and INP from the ramp core | row conv8_codes at every corner; cmp bench | shown: conv8 codes 25/128/231 at tt, ss_cold and ff_hot (errors −0.1…1.1 LSB8, extracted core, CI run of 2026-12-24) |
| F3 | a 10-bit whole-converter run cost ≈ 45 CPU-minutes | one latch strobed by SCLK, the controller's clock gated by kit sky130_fd_sc_hd__dlclkp cells (rtl/shram_sclk.sv): strobes from ramp edge 0 until the trip is read or edge 2^N, none while off, waiting, idle, tracking, holding or in a discarded frame; the capture flip-flop on the strobe's falling edge; supply taken also at an input above full scale | CI time printed by `.ci/run`; row supply_current at 0.65 V | shown: CI time 1401 s (clean clone, empty HOME, 2026-12-24; the previous design's run took 2924 s); supply at tt 67.1–69.5 µA, worst 69.5 µA (8-bit, 0.65 V) |
| F4 | Magic clamps MIM plates to 30 µm | Cfix 6 × 28.5 µm, Cc 5 × 26.5 µm, hold cap 3 × 29.9 µm; the layout script checks every MIM's W and L | LVS of the drawn core; slope_uncal on the extracted core | shown: LVS match (474 devices); slope −22.97 / −7.16 / +13.91 % at ss_cold / tt / ff_hot (extracted, CI run of 2026-12-24) |
| F5 | benches reached devices by name | loops opened by a probe across a series resistor between labelled nets; op tables from node voltages; every probed net labelled in the layout's top cell | ramp_bow, rc_loop, slope, vi_loop, startup on the extracted core | shown: they run on the extracted core in the CI run of 2026-12-24 (README figures) |
| F6 | ramp_bow held INM at 0.35 V | bow at INM 0.6 V and 0.35 V, worst printed | row ramp_bow | shown: both printed; 0.049–0.074 % FS (extracted, tt/ss_cold/ff_hot, both ranges, CI run of 2026-12-24) |
| F7 | mismatch code from other netlists | each seed's code from slope runs of the very netlist that converts (the whole converter up to its discarded frame), same seed; one run is not possible: ngspice's `reset` does not reload the d_cosim controller (design notes) | `make mismatch` (docs/mismatch.md) | run: 10 seeds, codes 93–103, errors −3.9…+2.1 LSB8, 10 of 30 outside ±2 (after the RD/RZ change of the V-to-I loop) (the comparator's mismatch offset, F8) |
| F8 | two uncalibrated 8-bit mismatch terms | M0 units as series pairs (2 × 2/20 lvt; wider units gained little); comparator offset recorded | `make mismatch` (docs/mismatch.md) | M0 ratio σ 0.233 % over 40 seeds (extracted core; budget 0.3 %): met. Comparator offset σ 4.41 mV over 40 seeds (budget 1 mV): over, pending `budget_cmp_offset` |
| F9 | CMFB loop stability not shown | CM-loop bench (Tian probe across RCS between VCS and VCSG), project row ≥ 45° | bench cm_loop, row cm_loop_stability | shown: 52.3–70.7° over the CI corners and CM 0.1–0.6 V (schematic) |
| F10 | start-up bench never compared the settled state | ramp current against I_ref × 4/64 (within 3 %), IB_VI within 1.5–2.6 µA, SU below 0.1 V at the end of the record, else the start-up time is reported as at least the record's length (40 µs) | row bias_startup; fault tests/faults/startup_sense_gate.patch | shown at tt: ratio 1.000, IB_VI 2.00 µA; the fault caught in the CI run of 2026-12-24 (core still off 40 µs after EN, reported as a lower bound) |
| F11 | a trim write landed mid-ramp | trim register written at once, applied to the trim lines at the next frame's start | controller bench case | built in rtl/shram_ctrl.sv; the controller bench does not exist yet (pending `ctrl_bench`) |
| F12 | VCCD always equalled VDDA | crossings with VCCD 1.62 V / VDDA 1.98 V and the reverse, and the passives crossings | `make crossings` (docs/crossings.md) | run: every block bench works at every crossing; vi_stability first 59.0° at tt, VDDA 1.62 V (10-bit), mended (RD 140 µm, RZ 110 µm; docs/design-notes.md): 63.7°; slope_uncal −33 % / +31 % at the passives crossings, pending `crossing_slope` |
