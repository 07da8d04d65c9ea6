# Model hop: a restart a whole DIV2 period late breaks the 95% period

## What was tried
The model bench's hop from 2.5 to 3.5 GHz was swept over the divider's restart phase and the
preset error. The restart phase moves the first DIV edge after the release by a share of a DIV2
period, and the first sweep ran from one DIV2 period early to one late in quarter steps, with
the new point's preset at −½, 0 and +½ code.

## What was seen
At tt (`signoff sim signoff/tileclk.toml model --corner tt`, model on blocks measured at the
corner) the worst hop kept its shortest period at 94.962% of the 3.5 GHz period, with the
first DIV edge a whole DIV2 period late and the preset ½ code high. The longest settling was
0.368 µs, well inside 2 µs. With the restart on time the same hop gives 99.7%.

## Cause
The THCP's first sample after the release is void, so the second DIV edge comes about as late
as the first one did. Its error of 571 ps saturates the OTA, and the full output limit
(16.3 µA at tt) through the V2I's share of 4.2 speeds the ring by about 5% for the REF high
time.

The divider cannot land that late, though. Its counter starts on the first CK rise after
DIV_RST falls, so the first DIV edge lands within one DIV2 period that ends at the delay from
the REF edge through DIV_RST, div2 and divm to DIV. The hop bench reads that delay on
transistors from each run's own edges, counting back from the CK edge that clocked the first
DIV to the one that started the counter: 0.222 of a DIV2 period at tt, 0.196 at ss and 0.179
at ff, within 0.001 on both hops.

## Fix
The sweep now runs from one DIV2 period early to half a period late, which covers that window
with room at every corner. The model bench then gives these worst cases, all with the restart
half a DIV2 period late and the preset ½ code high for the period, and a whole period early for
the settling.

| Corner | hop_settle (µs) | hop_period (%) |
|---|---|---|
| tt | 0.368 | 97.191 |
| ss | 0.388 | 97.859 |
| ff | 0.284 | 97.179 |

These are `signoff sim signoff/tileclk.toml model` runs at each corner (model on blocks measured
at the corner). The hop bench's `hop_restart_window` row holds the latest landing at half a
DIV2 period, so the model's sweep stays tied to the divider it stands for. A
restart that waited for a quiet CK edge would remove the late side altogether.
