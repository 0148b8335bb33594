# Conversions at the range ends (review D6, D7)

Made by `make edges`: the whole converter on transistors (schematic netlists) at tt, trim code from
the conv benches' slope runs, one conversion a run (`signoff sim ... conv10|conv8 --corner tt` with
SHRAM_VINS). In range, the code may differ from the ideal by the converter's offset and gain error;
the flags and the saturated codes must be exact.

| bits | Vin (V) | code | OVR | UNR | ideal code | ideal OVR | ideal UNR | |
|---|---|---|---|---|---|---|---|---|
| 10 | 0.09 | 0 | 0 | 1 | 0 | 0 | 1 | as asked |
| 10 | 0.10 | 0 | 0 | 0 | 0 | 0 | 0 | as asked |
| 10 | 0.60 | 1023 | 1 | 0 | 1023 | 0 | 0 | MISSED |
| 10 | 0.62 | 1023 | 1 | 0 | 1023 | 1 | 0 | as asked |
| 8 | 0.09 | 0 | 0 | 1 | 0 | 0 | 1 | as asked |
| 8 | 0.10 | 0 | 0 | 1 | 0 | 0 | 0 | MISSED |
| 8 | 0.60 | 255 | 1 | 0 | 255 | 0 | 0 | MISSED |
| 8 | 0.62 | 255 | 1 | 0 | 255 | 1 | 0 | as asked |
