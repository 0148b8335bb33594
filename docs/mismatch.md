# Mismatch records

Made by `make mismatch` (records/shram_records.toml): `signoff sim` at tt with fixed-seed mismatch,
ramp core extracted from its layout, other blocks schematic. Limits are the budgets of architecture
section 4 and the conv8_codes row; they gate nothing in CI. Summary as signoff wrote it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| M0 K-of-4K ratio error, 1 sigma over 40 seeds (architecture section 4: at most 0.3 %) | at most 0.3 | 0.23324 | % | tt, sigma of 40 samples | 0.23324 | 0.23324 | met on the schematic |
| Comparator input offset at CM 0.35 V, 1 sigma over 40 seeds (offsets are quoted before calibration; the 8-bit budget allows 0.5 LSB8 = 1 mV) | at most 1 | 4.4109 | mV | tt, sigma of 40 samples | 4.4109 | 4.4109 | missed on the schematic |
| 8-bit conversions of 0.15, 0.35, 0.55 V with each die's own trim code, found from slope runs of the same netlist under the same seed (review F7), 10 seeds | at least -2, at most 2 | -3.9 | LSB | tt sample 7 | -3.9 | 2.1 | missed |

signoff sim words the rows "on the schematic"; the runs hold the ramp core as Magic extracted it.

## M0 K-of-4K ratio error (%), each seed

| run | ratio_err_pct |
|---|---|
| tt_sample_1 | 0.1703 |
| tt_sample_2 | -0.6296 |
| tt_sample_3 | -0.3786 |
| tt_sample_4 | -0.4419 |
| tt_sample_5 | -0.2135 |
| tt_sample_6 | -0.3882 |
| tt_sample_7 | -0.1141 |
| tt_sample_8 | -0.01973 |
| tt_sample_9 | -0.4668 |
| tt_sample_10 | -0.09481 |
| tt_sample_11 | -0.1813 |
| tt_sample_12 | -0.6873 |
| tt_sample_13 | 0.08596 |
| tt_sample_14 | -0.1022 |
| tt_sample_15 | -0.3091 |
| tt_sample_16 | -0.1594 |
| tt_sample_17 | 0.09285 |
| tt_sample_18 | -0.0498 |
| tt_sample_19 | 0.1051 |
| tt_sample_20 | -0.1555 |
| tt_sample_21 | -0.07786 |
| tt_sample_22 | -0.003603 |
| tt_sample_23 | -0.1197 |
| tt_sample_24 | -0.0951 |
| tt_sample_25 | -0.3126 |
| tt_sample_26 | -0.4116 |
| tt_sample_27 | -0.1938 |
| tt_sample_28 | -0.4467 |
| tt_sample_29 | -0.04368 |
| tt_sample_30 | -0.1317 |
| tt_sample_31 | -0.1383 |
| tt_sample_32 | -0.3823 |
| tt_sample_33 | -0.4753 |
| tt_sample_34 | -0.4025 |
| tt_sample_35 | -0.1806 |
| tt_sample_36 | -0.2625 |
| tt_sample_37 | 0.02803 |
| tt_sample_38 | -0.4134 |
| tt_sample_39 | 0.3286 |
| tt_sample_40 | -0.7059 |

## Comparator offset at CM 0.35 V (mV), each seed

| run | offset_mv |
|---|---|
| tt_sample_1 | 9.898 |
| tt_sample_2 | 7.945 |
| tt_sample_3 | 0.1364 |
| tt_sample_4 | 2.577 |
| tt_sample_5 | -9.137 |
| tt_sample_6 | 3.553 |
| tt_sample_7 | -5.72 |
| tt_sample_8 | -2.304 |
| tt_sample_9 | 5.017 |
| tt_sample_10 | 0.1364 |
| tt_sample_11 | 0.6245 |
| tt_sample_12 | 6.969 |
| tt_sample_13 | -9.625 |
| tt_sample_14 | -2.792 |
| tt_sample_15 | -3.28 |
| tt_sample_16 | -1.328 |
| tt_sample_17 | 0.6245 |
| tt_sample_18 | -4.256 |
| tt_sample_19 | -4.744 |
| tt_sample_20 | -4.744 |
| tt_sample_21 | 1.601 |
| tt_sample_22 | 1.113 |
| tt_sample_23 | 2.577 |
| tt_sample_24 | 3.065 |
| tt_sample_25 | -3.28 |
| tt_sample_26 | 4.041 |
| tt_sample_27 | 1.113 |
| tt_sample_28 | -2.792 |
| tt_sample_29 | 4.041 |
| tt_sample_30 | 2.089 |
| tt_sample_31 | -2.792 |
| tt_sample_32 | 4.529 |
| tt_sample_33 | -0.3517 |
| tt_sample_34 | 2.577 |
| tt_sample_35 | -3.768 |
| tt_sample_36 | -5.232 |
| tt_sample_37 | 2.577 |
| tt_sample_38 | 1.113 |
| tt_sample_39 | 2.577 |
| tt_sample_40 | -6.208 |

## conv8 with each die's own trim code: code and error (LSB8) at 0.15, 0.35, 0.55 V

| run | trim_code | vin_150mv_code | vin_350mv_code | vin_550mv_code |
|---|---|---|---|---|
| tt_sample_1 | 95 | 25 | 127 | 229 |
| tt_sample_2 | 94 | 27 | 129 | 231 |
| tt_sample_3 | 94 | 23 | 125 | 227 |
| tt_sample_4 | 94 | 25 | 128 | 230 |
| tt_sample_5 | 98 | 26 | 129 | 232 |
| tt_sample_6 | 102 | 22 | 125 | 229 |
| tt_sample_7 | 94 | 22 | 124 | 226 |
| tt_sample_8 | 103 | 26 | 129 | 232 |
| tt_sample_9 | 93 | 25 | 128 | 231 |
| tt_sample_10 | 95 | 25 | 127 | 230 |
