# Crossings

Made by `make crossings` (records/shram_crossings.toml): each block's shortest bench at the crossings
the specification's ranges allow beyond the CI corners; ramp core extracted from its layout, other
blocks schematic. Summary as signoff wrote it (limits of the locked and project rows):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias_startup | at most 20 | 14.903 | us | tt_vccd198_vdda162 tramp_us=2 | 5.2855 | 14.903 | met on the schematic |
| vi_stability | at least 60 | 59.045 | deg | tt_vccd198_vdda162 mode8=0 | 59.045 | 85.41 | missed on the schematic |
| cascode_stability | at least 60 | 65.162 | deg | ss_cold_rclow mode8=0 | 65.162 | 78.918 | met on the schematic |
| slope_uncal | at least -24, at most 24 | -33.153 | % | ff_hot_rchigh | -33.153 | 31.231 | missed on the schematic |
| ramp_bow | at most 0.1 | 0.077012 | % FS | tt_vccd162_vdda198 mode8=0 | 0.053027 | 0.077012 | met on the schematic |
| th_droop | at most 0.25 | 0.15176 | LSB | ff_hot_162 | 0.097608 | 0.15176 | met on the schematic |
| th_pedestal | at most 0.2 | 0.11688 | LSB | tt_vccd198_vdda162 | 0.021299 | 0.11688 | met on the schematic |
| th_settle | at most 1 | 0.013312 | LSB | ff_hot_rchigh | 0.0028672 | 0.013312 | met on the schematic |
| cm_loop_stability | at least 45 | 45.681 | deg | tt_vccd162_vdda198 | 45.681 | 103.21 | met on the schematic |
| cmp_offset | at least -1, at most 1 | 0.6242 | mV | ff_hot_rchigh | 0.13627 | 0.6242 | met on the schematic |

signoff sim words every row "on the schematic"; the runs hold the ramp core as Magic extracted it.

Corners: ss_cold_rclow = ss, 1.62 V, -40 C, res/cap low; ff_hot_162 = ff, 1.62 V, 105 C, res/cap low;
ff_hot_rchigh = ff, 1.98 V, 105 C, res/cap high; tt_vccd162_vdda198 and tt_vccd198_vdda162 = tt, 27 C
with the logic supply VCCD and the analog supply VDDA at the two ends (review F12).

## Uncalibrated slope (%) at each crossing

| run | err_pct |
|---|---|
| ff_hot_162 | 13.89 |
| ff_hot_rchigh | -33.15 |
| ss_cold_rclow | 31.23 |
| tt_vccd162_vdda198 | -7.157 |
| tt_vccd198_vdda162 | -7.163 |

## V-to-I phase margin (deg)

| run | pm_deg |
|---|---|
| ff_hot_162_mode8_0 | 66.86 |
| ff_hot_162_mode8_1 | 74.75 |
| ff_hot_rchigh_mode8_0 | 79.21 |
| ff_hot_rchigh_mode8_1 | 85.01 |
| ss_cold_rclow_mode8_0 | 73.27 |
| ss_cold_rclow_mode8_1 | 85.41 |
| tt_vccd162_vdda198_mode8_0 | 77.34 |
| tt_vccd162_vdda198_mode8_1 | 85.35 |
| tt_vccd198_vdda162_mode8_0 | 59.05 |
| tt_vccd198_vdda162_mode8_1 | 84.61 |
