# Mismatch records

Made by `make mismatch` (records/shram_records.toml): `signoff sim` at tt with fixed-seed mismatch,
ramp core extracted from its layout, other blocks schematic. Limits are the budgets of architecture
section 4 and the conv8_codes row; they gate nothing in CI. Summary as signoff wrote it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| M0 K-of-4K ratio error, 1 sigma over 40 seeds (architecture section 4: at most 0.3 %) | at most 0.3 | 0.17242 | % | tt, sigma of 40 samples | 0.17242 | 0.17242 | met on the schematic |
| Comparator input offset at CM 0.35 V, 1 sigma over 40 seeds (offsets are quoted before calibration; the 8-bit budget allows 0.5 LSB8 = 1 mV) | at most 1 | 4.4109 | mV | tt, sigma of 40 samples | 4.4109 | 4.4109 | missed on the schematic |
| 8-bit conversions of 0.15, 0.35, 0.55 V with each die's own trim code, found from slope runs of the same netlist under the same seed (review F7), 10 seeds | at least -2, at most 2 | 4.1 | LSB | tt sample 5 | -3.1 | 4.1 | missed |

signoff sim words the rows "on the schematic"; the runs hold the ramp core as Magic extracted it.

## M0 K-of-4K ratio error (%), each seed

| run | ratio_err_pct |
|---|---|
| tt_sample_1 | -0.3047 |
| tt_sample_2 | -0.1243 |
| tt_sample_3 | 0.06586 |
| tt_sample_4 | -0.3006 |
| tt_sample_5 | -0.2627 |
| tt_sample_6 | 0.1543 |
| tt_sample_7 | -0.04443 |
| tt_sample_8 | -0.1522 |
| tt_sample_9 | -0.2449 |
| tt_sample_10 | -0.1457 |
| tt_sample_11 | -0.235 |
| tt_sample_12 | -0.4433 |
| tt_sample_13 | 0.01709 |
| tt_sample_14 | -0.1718 |
| tt_sample_15 | -0.3794 |
| tt_sample_16 | -0.3561 |
| tt_sample_17 | 0.1754 |
| tt_sample_18 | -0.255 |
| tt_sample_19 | 0.002041 |
| tt_sample_20 | -0.1958 |
| tt_sample_21 | -0.05992 |
| tt_sample_22 | 0.06685 |
| tt_sample_23 | 0.2351 |
| tt_sample_24 | -0.03054 |
| tt_sample_25 | -0.01618 |
| tt_sample_26 | 0.05928 |
| tt_sample_27 | -0.4171 |
| tt_sample_28 | -0.08266 |
| tt_sample_29 | -0.3767 |
| tt_sample_30 | -0.1197 |
| tt_sample_31 | -0.1873 |
| tt_sample_32 | 0.03623 |
| tt_sample_33 | -0.1188 |
| tt_sample_34 | -0.2271 |
| tt_sample_35 | -0.4468 |
| tt_sample_36 | -0.009542 |
| tt_sample_37 | -0.2866 |
| tt_sample_38 | -0.1131 |
| tt_sample_39 | -0.2235 |
| tt_sample_40 | -0.133 |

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
| tt_sample_1 | 97 | 24 | 127 | 229 |
| tt_sample_2 | 98 | 27 | 130 | 232 |
| tt_sample_3 | 98 | 28 | 131 | 233 |
| tt_sample_4 | 97 | 28 | 131 | 233 |
| tt_sample_5 | 101 | 28 | 131 | 234 |
| tt_sample_6 | 103 | 25 | 128 | 231 |
| tt_sample_7 | 99 | 25 | 127 | 230 |
| tt_sample_8 | 101 | 25 | 128 | 231 |
| tt_sample_9 | 99 | 22 | 125 | 228 |
| tt_sample_10 | 97 | 24 | 126 | 229 |
