# Calibration on transistors

Record of `make calibrate` (records/shram_calibrate.toml, benches/calibrate.py and benches/calibrate.sp:
the controller's calibration search on the whole converter on transistors, ramp core extracted from
its layout, other blocks schematic, beside the model's calibration code from its block decks at the
same corner), written by hand from the runs' logs: the three corners ran in two runs on 2026-12-25,
tt and ff_hot at commit e93aecf, ss_cold alone (`signoff sim records/shram_calibrate.toml calibrate
--corner ss_cold`) at commit 6091f00. Both commits hold the ramp core's earlier reset switch (W 0.42)
and the controller before its hold strobe and early reset; those later changes touch conversion
frames and the reset's settling, not the 16 full-scale frames of the search, and the search was not
run again after them. The target's own table (it writes this file when one run ends all three
corners) was not made.

| corner | model's code | model CAL_ERR | transistors' code | CAL_ERR | cal_done (µs after start) | code_diff | run time |
|---|---|---|---|---|---|---|---|
| tt | 96 | 0 | 97 | 0 | 804.28 | +1 | 2 h 27 min |
| ss_cold | 32 | 0 | 32 | 0 | 804.28 | 0 | 2 h 15 min |
| ff_hot | 191 | 0 | 191 | 0 | 804.28 | 0 | 2 h 24 min |

Row calibrate_agreement (|code_diff| ≤ 1) met at all three corners, no CAL_ERR. At tt the transistors
keep the code one above the model's. One trim step there is about 0.25 % of the slope (about 2.5
LSB10 at full scale; from the model bench's slopes at codes 0 and 255 in the CI run), so the two lie
one step apart; which of the final frames' readings made the difference was not read from the run.
