# Conversions at the range ends (review D6, D7)

Made by `make edges`: the whole converter on transistors at tt (ramp core extracted from its layout,
the other blocks schematic), trim code from the model's calibration at tt (conv.py, as the rows'
conversions), the inputs each in its own frame of one run a range (`signoff sim ... conv10|conv8 --corner tt` with SHRAM_VINS). In range, the
code may differ from the ideal by the converter's offset and gain error; the flags and the saturated
codes must match what is asked: UNR only below 0.1 V, OVR only above 0.6 V. The last two lines are a
third run, 8-bit, with 0.1005 V in the frame after one at 0.599 V. A MISSED line is recorded as run.

| bits | Vin (V) | code | OVR | UNR | ideal code | ideal OVR | ideal UNR | |
|---|---|---|---|---|---|---|---|---|
| 10 | 0.09 | 0 | 0 | 1 | 0 | 0 | 1 | as asked |
| 10 | 0.1002 | 0 | 0 | 0 | 0 | 0 | 0 | as asked |
| 10 | 0.5998 | 1022 | 0 | 0 | 1023 | 0 | 0 | as asked |
| 10 | 0.62 | 1023 | 1 | 0 | 1023 | 1 | 0 | as asked |
| 8 | 0.09 | 0 | 0 | 1 | 0 | 0 | 1 | as asked |
| 8 | 0.1005 | 0 | 0 | 0 | 0 | 0 | 0 | as asked |
| 8 | 0.599 | 255 | 0 | 0 | 255 | 0 | 0 | as asked |
| 8 | 0.62 | 255 | 1 | 0 | 255 | 1 | 0 | as asked |
| 8, third run | 0.599 | 255 | 0 | 0 | 255 | 0 | 0 | as asked |
| 8, third run | 0.1005 | 0 | 0 | 0 | 0 | 0 | 0 | as asked |
