# Calibration on transistors

Partial record, written by hand from the run logs of `make calibrate` of 2026-12-25 (commit e93aecf,
records/shram_calibrate.toml, benches/calibrate.py and benches/calibrate.sp: the controller's
calibration search on the whole converter on transistors, ramp core extracted from its layout, other
blocks schematic, beside the model's calibration code from its block decks at the same corner). The
target writes this file itself when all three corners end; at ss_cold the run had not ended after
2 h 31 min, so its row is missing and the target's own table was not written.

| corner | model's code | model CAL_ERR | transistors' code | CAL_ERR | cal_done (µs after start) | code_diff |
|---|---|---|---|---|---|---|
| tt | 96 | 0 | 97 | 0 | 804.28 | +1 |
| ss_cold | 32 | 0 | not ended | — | — | — |
| ff_hot | 191 | 0 | 191 | 0 | 804.28 | 0 |

At tt the transistors keep the code one above the model's. One trim step there is about 0.25 % of
the slope (about 2.5 LSB10 at full scale; from the model bench's slopes at codes 0 and 255 in the CI
run), so the two lie one step apart; which of the final frames' readings made the difference was not
read from the run.
