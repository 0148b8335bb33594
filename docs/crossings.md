# Crossings

Made by `make crossings` (records/shram_crossings.toml): each block's shortest bench at the crossings
the specification's ranges allow beyond the CI corners; ramp core extracted from its layout, other
blocks schematic. Summary as signoff wrote it (limits of the locked and project rows):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias_startup | at most 20 | 16.169 | us | tt_vccd198_vdda162 tramp_us=2 | 6.5285 | 16.169 | met on the schematic |
| vi_stability | at least 60 | 61.737 | deg | tt_vccd198_vdda162 mode8=0 | 61.737 | 78.545 | met on the schematic |
| cascode_stability | at least 60 | 68.626 | deg | ss_cold_rclow mode8=0 | 68.626 | 80.224 | met on the schematic |
| slope_uncal | at least -24, at most 24 | 31.188 | % | ss_cold_rclow | -28.428 | 31.188 | missed on the schematic |
| ramp_bow | at most 0.1 | 0.075895 | % FS | tt_vccd162_vdda198 mode8=0 | 0.053011 | 0.075895 | met on the schematic |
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
| ff_hot_162 | 22.24 |
| ff_hot_rchigh | -28.43 |
| ss_cold_rclow | 31.19 |
| tt_vccd162_vdda198 | -4.215 |
| tt_vccd198_vdda162 | -4.38 |

## V-to-I phase margin (deg)

| run | pm_deg |
|---|---|
| ff_hot_162_mode8_0 | 67.44 |
| ff_hot_162_mode8_1 | 72.7 |
| ff_hot_rchigh_mode8_0 | 76.22 |
| ff_hot_rchigh_mode8_1 | 78.55 |
| ss_cold_rclow_mode8_0 | 71.57 |
| ss_cold_rclow_mode8_1 | 78.11 |
| tt_vccd162_vdda198_mode8_0 | 75.36 |
| tt_vccd162_vdda198_mode8_1 | 78.21 |
| tt_vccd198_vdda162_mode8_0 | 61.74 |
| tt_vccd198_vdda162_mode8_1 | 78.13 |
