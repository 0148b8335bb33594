# Crossings

Made by `make crossings` (records/shram_crossings.toml): each block's shortest bench at the crossings
the specification's ranges allow beyond the CI corners; ramp core extracted from its layout, other
blocks schematic. Summary as signoff wrote it (limits of the locked and project rows):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias_startup | at most 20 | 15.62 | us | ff_hot_rchigh tramp_us=2 | 6.6495 | 15.62 | met on the schematic |
| vi_stability | at least 60 | 64.24 | deg | tt_vccd198_vdda162 mode8=0 | 64.24 | 79.278 | met on the schematic |
| cascode_stability | at least 60 | 68.581 | deg | ss_cold_rclow mode8=0 | 68.581 | 80.08 | met on the schematic |
| slope_uncal | at least -24, at most 24 | -32.542 | % | ff_hot_rchigh | -32.542 | 31.746 | missed on the schematic |
| ramp_bow | at most 0.1 | 0.075937 | % FS | tt_vccd162_vdda198 mode8=0 | 0.053689 | 0.075937 | met on the schematic |
| th_droop | at most 0.25 | 0.11428 | LSB | ff_hot_162 | 0.073523 | 0.11428 | met on the schematic |
| th_pedestal | at most 0.2 | 0.088146 | LSB | tt_vccd198_vdda162 | 0.016179 | 0.088146 | met on the schematic |
| th_settle | at most 1 | 0.19702 | LSB | ff_hot_rchigh | 0.041574 | 0.19702 | met on the schematic |
| cm_loop_stability | at least 45 | 45.681 | deg | tt_vccd162_vdda198 | 45.681 | 103.21 | met on the schematic |
| cmp_offset | at least -1, at most 1 | 0.6242 | mV | ff_hot_rchigh | 0.13627 | 0.6242 | met on the schematic |

signoff sim words every row "on the schematic"; the runs hold the ramp core as Magic extracted it.

Corners: ss_cold_rclow = ss, 1.62 V, -40 C, res/cap low; ff_hot_162 = ff, 1.62 V, 105 C, res/cap low;
ff_hot_rchigh = ff, 1.98 V, 105 C, res/cap high; tt_vccd162_vdda198 and tt_vccd198_vdda162 = tt, 27 C
with the logic supply VCCD and the analog supply VDDA at the two ends (review F12).

## Uncalibrated slope (%) at each crossing

| run | err_pct |
|---|---|
| ff_hot_162 | 14.37 |
| ff_hot_rchigh | -32.54 |
| ss_cold_rclow | 31.75 |
| tt_vccd162_vdda198 | -6.564 |
| tt_vccd198_vdda162 | -6.568 |

## V-to-I phase margin (deg)

| run | pm_deg |
|---|---|
| ff_hot_162_mode8_0 | 69.11 |
| ff_hot_162_mode8_1 | 73.13 |
| ff_hot_rchigh_mode8_0 | 76.82 |
| ff_hot_rchigh_mode8_1 | 78.68 |
| ss_cold_rclow_mode8_0 | 73.35 |
| ss_cold_rclow_mode8_1 | 79.28 |
| tt_vccd162_vdda198_mode8_0 | 76.43 |
| tt_vccd162_vdda198_mode8_1 | 78.91 |
| tt_vccd198_vdda162_mode8_0 | 64.24 |
| tt_vccd198_vdda162_mode8_1 | 78.87 |
