# SHRAM review table

Findings of the plan review (D1–D15, found by reading the plan and the kit's model cards) and of a
second review of the plan (R1–R4), each with the run or test that shows it handled, and whether that
run has been made. "shown" means the named run was made and gave the figure quoted; "not yet" means
the part or the run does not exist yet, and the case stands in `signoff/pending`.

## First review (D1–D15)

| id | finding | fix in the design | shown by | status |
|---|---|---|---|---|
| D1 | V-to-I loop of three gain stages needed ~100 pF of Cc | M0 is the op-amp's second stage, res_high_po its load; one Cc + Rz from VR to PG | row vi_stability, both ranges, every CI corner (`signoff run`, bench vi_loop) | shown: 75.2–108.8° (schematic) |
| D2 | 1.2 V stages had no headroom at ss_cold 1.62 V | lvt loads, lvt M0/legs/cascode, NMOS-input folded-cascode aux amp | operating-point tables echoed in the logs of the block benches (ramp_bow, th, cmp, startup) at ss_cold 1.62 V and ff_hot; rows ramp_bow and slope_uncal at ss_cold | shown: tables in the bench logs; legs Vsd 0.419 V against Vdsat 0.10/0.18 V, cascode gate 0.59/0.51 V at ss_cold 1.62 V; rows met |
| D3 | preamp pair left saturation below 0.24 V CM at ff_hot | NMOS loads with CMFB at ~0.25 V output CM, PMOS-input StrongARM | comparator bench `cmp`: offset, delay and the pair's Vsd − Vdsat at CM 0.1, 0.35, 0.6 V; the bench stops if the pair or tail comes within 50 mV of Vdsat | shown: runs at every CI corner; M1 Vsd 0.22 V against Vdsat 0.11 V at CM 0.1 V ff_hot |
| D4 | slope spread missed the MIM edge and poly-CD terms | Cfix in large plates, units only in the trim bits, res_high_po w = 0.35 µm, typical 3.5 % slow at code 128 | rows slope_uncal, slope_uncal_mismatch; crossings outside CI | CI corners shown: −20.5 % (ss_cold) to +19.5 % (ff_hot), mismatch −6.1 to −1.6 %; crossings not yet run |
| D5 | full-scale error after calibration over 2 LSB; target one count early | target the crossing of VFS at edge 1024, half-count reading, 4 frames averaged at each final code | row fs_error (model) | not yet: model and calibration search not built |
| D6 | 10-bit trip counter wrapped; last strobe raced RST | 11-bit saturating trip counter, RST open 2^N + 2 clocks | rtl/shram_ctrl.sv (trip read at edge 2^N + 2, the edge RST closes); `make edges` at 0.60 and 0.62 V; controller bench cases | shown on transistors in docs/edges.md (0.62 V reads 1023/255 with OVR in both ranges); controller bench cases not yet |
| D7 | input at or below 0.1 V read full scale | CMP high at the last hold strobe → code 0, UNR; overrange → 2^N − 1, OVR | `make edges` (10-bit at 0.09 and 0.62 V; 8-bit at 0.09, 0.10, 0.60, 0.62 V; recorded in docs/edges.md) | shown: 0.09 V reads code 0 with UNR in both ranges (docs/edges.md, schematic, tt) |
| D8 | calibration failed silently at its limits | CAL_ERR, previous trim kept | controller bench cases | not yet: calibration search not built |
| D9 | one calibration code does not hold over temperature | optional tracking | model record | not yet |
| D10 | 8-bit ×4 ratio never calibrated | same four legs in both ranges; MODE8 switches M0 from 4K to K units | row conv8_codes (`signoff run`, bench conv8) | bench runs at every corner; row missed by 0.1 LSB, mostly a constant offset (code spans 0.15→0.55 V of 205–207 against 204.8 ideal), pending |
| D11 | calibration on transistors too long for CI | conv benches compute the code from slope runs | CI time printed by .ci/run | shown: 2924 s on 8 cores, over the 30-minute aim; a 10-bit conversion run costs about 45 CPU-minutes |
| D12 | ENOB budget gave all error to noise | one rss budget; noise from .noise per block | rows inl, enob_stretch (model) | not yet: model not built |
| D13 | PG and cascode gate floated with EN low | EN on shram_vi and shram_ramp pulls both to VDDA | row bias_startup (EN rising, bench startup) | shown: ≤ 10.5 µs at every CI corner; ramp current with EN low 0.3 pA at tt |
| D14 | reset switch carried the ramp current | legs steered to a dump node in reset | ramp_bow and conv benches | shown in the ramp_bow runs (reset pedestal 0.05 LSB10, scratch run) |
| D15 | MODE8 change dumps charge on PG | one discarded frame after a range change | conv8: the range switches at the end of the 512-clock wait, then a discarded frame runs before the conversion | shown: PG moves 0.005 mV during the converting frame, every corner |

## Second review of the plan (R1–R4)

Cases found by reading the plan; nothing was simulated for them here, because each concerns the
calibration search or tracking, which are not built yet (the shortest run that would show each is a
controller-bench case on the calibration frames). Each case holds for the plan as written: its rule
is written into the controller's description (rtl/shram_ctrl.sv header) so that the search is built
to it, and each stands in `signoff/pending` under the key named.

| id | case | rule for the calibration search | status |
|---|---|---|---|
| R1 | RST closes at edge 1026 before code c+1 can cross VFS at ss_cold (a trim step is ~3 counts there), so good dies end in CAL_ERR | calibration and tracking frames hold RST open long enough for a code one step past the target to trip (1030 clocks, taken from the end clocks) | not built yet (pending `cal_rst_window`) |
| R2 | noise makes the final frames of a near-perfect code fail the bracketing test | accept the nearer of the two final codes when its mean crossing lies within 2 counts of edge 1024; CAL_ERR otherwise | not built yet (pending `cal_accept_rule`) |
| R3 | tracking always steps the trim and leaves the best code every N conversions | dead band: step only when the half-count crossing is more than half a trim step plus a quarter count from edge 1024 | not built yet (pending `track_dead_band`) |
| R4 | the half-count reading averages two latches with different offsets (CMP, CMPF) | the half-count reading must not mix two latches' offsets (one latch with a selectable strobe edge, or the CMPF offset measured against CMP and removed) | the two latches are built; the rule is open (pending `cal_one_latch`) |
