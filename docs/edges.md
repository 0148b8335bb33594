# Conversions at the range ends (review D6, D7)

Made by `make edges`: the whole converter on transistors at tt (ramp core extracted from its layout,
the other blocks schematic), trim code from the conv benches' slope runs, the inputs each in its own
frame of one run a range (`signoff sim ... conv10|conv8 --corner tt` with SHRAM_VINS). In range, the
code may differ from the ideal by the converter's offset and gain error; the flags and the saturated
codes must match what is asked: UNR only below 0.1 V, OVR only above 0.6 V. A MISSED line is recorded as run.

| bits | Vin (V) | code | OVR | UNR | ideal code | ideal OVR | ideal UNR | |
|---|---|---|---|---|---|---|---|---|
| 10 | 0.09 | 0 | 0 | 1 | 0 | 0 | 1 | as asked |
| 10 | 0.1002 | 0 | 0 | 0 | 0 | 0 | 0 | as asked |
| 10 | 0.5998 | 1023 | 1 | 0 | 1023 | 0 | 0 | MISSED |
| 10 | 0.62 | 1023 | 1 | 0 | 1023 | 1 | 0 | as asked |
| 8 | 0.09 | 0 | 0 | 1 | 0 | 0 | 1 | as asked |
| 8 | 0.1005 | 0 | 0 | 1 | 0 | 0 | 0 | MISSED |
| 8 | 0.599 | 255 | 1 | 0 | 255 | 0 | 0 | MISSED |
| 8 | 0.62 | 255 | 1 | 0 | 255 | 1 | 0 | as asked |

Why the three MISSED lines (docs/design-notes.md, "Flags at the range ends"): at tt, with the trim code
from slope runs (97), the converter reads about 2 LSB10 high near the top of the 10-bit range (conv10:
+1.9 LSB at 0.55 V) and about 1 LSB8 high near the top of the 8-bit range, so inputs 0.4 LSB10 and
0.5 LSB8 below 0.6 V do not trip by edge 2^N + 1, the last strobe of the ramp window, and read full
scale with OVR; at the bottom, 0.1005 V (0.26 LSB8 above 0.1 V) trips at the first strobe, whose
ramp lies about half an LSB8 above that input's threshold. The flags follow the converter's offset and
gain error; a calibration that puts the 0.6 V crossing on edge 1024 (not built yet) removes the top
ones. Listed in signoff/pending (edge_flags).
