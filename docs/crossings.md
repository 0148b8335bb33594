# Crossings

Made by `make crossings` (records/shram_crossings.toml): each block's shortest bench at the crossings
the specification's ranges allow beyond the CI corners; ramp core extracted from its layout, other
blocks schematic. Summary as signoff wrote it (limits of the locked and project rows):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias_startup | at most 20 | 15.577 | us | tt_vccd198_vdda162 tramp_us=2 | 5.9675 | 15.577 | met on the schematic |
| vi_stability | at least 60 | 63.687 | deg | tt_vccd198_vdda162 mode8=0 | 63.687 | 80.391 | met on the schematic |
| cascode_stability | at least 60 | 65.343 | deg | ss_cold_rclow mode8=0 | 65.343 | 79.137 | met on the schematic |
| slope_uncal | at least -24, at most 24 | -33.144 | % | ff_hot_rchigh | -33.144 | 31.229 | missed on the schematic |
| ramp_bow | at most 0.1 | 0.07696 | % FS | tt_vccd162_vdda198 mode8=0 | 0.05298 | 0.07696 | met on the schematic |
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
| ff_hot_162 | 13.9 |
| ff_hot_rchigh | -33.14 |
| ss_cold_rclow | 31.23 |
| tt_vccd162_vdda198 | -7.154 |
| tt_vccd198_vdda162 | -7.161 |

## V-to-I phase margin (deg)

| run | pm_deg |
|---|---|
| ff_hot_162_mode8_0 | 68.14 |
| ff_hot_162_mode8_1 | 73.76 |
| ff_hot_rchigh_mode8_0 | 76.85 |
| ff_hot_rchigh_mode8_1 | 79.75 |
| ss_cold_rclow_mode8_0 | 74.07 |
| ss_cold_rclow_mode8_1 | 80.39 |
| tt_vccd162_vdda198_mode8_0 | 75.87 |
| tt_vccd162_vdda198_mode8_1 | 80.04 |
| tt_vccd198_vdda162_mode8_0 | 63.69 |
| tt_vccd198_vdda162_mode8_1 | 79.89 |
