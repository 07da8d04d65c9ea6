# THCP autozero on the output load leaves the zero offset on the output level

## What was tried
The OTA was turned over to an NMOS pair on a 22.5 µA tail with PMOS loads, so that the
output load could be autozeroed at a level near IPROP. While the common-mode switches hold
both inputs at vcm (from the end of the cycle to the first of REF and DIV), the output load
`nload_r` is diode-connected through a complementary switch, and the difference between its
gate and the mirror node is stored on a 30 fF capacitor (`caz`). Afterwards the load mirrors
the signal through `caz` with the offset of the pair and both loads taken out. The output is
on that diode in autozero, on the dump node from the end of autozero to the pulse and after
it, and on IPROP in the pulse. The loads were sized at about the V2I master's current density,
so that the autozero level tracks IPROP over the corners.

## What was seen
thcp bench (schematic, wire_scale = 1), mismatch by `delvtrand` at 15 mV sigma on every
transistor of the cell, seeds 1 to 5, zero offset from a line through the charge at
±100 ps and ±30 ps, N = 16:

| Circuit | Corner | No mismatch | Seeds 1 to 5 |
|---|---|---|---|
| before the change (PMOS pair, no autozero) | tt | 2.10 ps | 133, 406, −66, 143, −105 ps |
| autozero, loads 4 fins | tt | 16.03 ps | −0.5, −0.6, 38.8, 23.9, 24.4 ps |
| autozero, loads 3 fins | tt | 1.00 ps | seed 3: 29.1 ps, seed 4: 12.1 ps |
| autozero, loads 4 fins | ff | 27.25 ps | seed 3: 46.7 ps, seed 4: 35.5 ps |
| autozero, loads 3 fins | ff | 18.36 ps | seed 3: 40.4 ps, seed 4: 25.7 ps |
| autozero, loads 3 fins | ss | −101.9 ps | −125, −137, −0.7, −40, −35 ps |

The 406 ps of seed 2 before the change lies outside the ±100 ps sweep and is extrapolated,
so it only says that the OTA is far off. The autozero takes the spread across seeds down by
about ten times, but the residual follows the difference between the level at which the
output settles in autozero and the IPROP level in the pulse, at about 0.55 ps a millivolt at
tt. In the tt runs with 4-fin loads, seeds 1 and 2 settle within 6 mV of IPROP and give
−0.5 ps, while seed 3 settles 63 mV above it and gives 38.8 ps. At ss the autozero level sits
50 mV below IPROP (0.238 V against 0.288 V). The charge gain also drops with mismatch, from
0.073 fC/ps to 0.052 fC/ps for seed 3 at tt and from 0.071 to 0.043 fC/ps at ff.

## Cause
A diode-connected load settles where its own gate voltage carries the pair's current, so the
autozero level moves with the load's threshold, with the pair's imbalance and with the tail
current. The tail follows the bias unit (6.7 µA at ff, 14.9 µA at ss), while the master
carries about 0.45 mA at every corner, so the level cannot track IPROP across the corners
either. In the pulse the output is pulled to IPROP, and the pair's output conductance,
doubled through the mirror, turns the level step into a steady current. The gain drops
because an output-stored offset leaves the weak-inversion pair unbalanced.

## Next step
Autozero at the IPROP level instead of at a diode level: the output held at the dump level
during autozero, with a loop that nulls its current, or a cascode on the pair side that makes
the output current independent of its level (only about 0.14 V is left under IPROP at ss).
The pair and loads built from repeated instances would cut the level spread and the gain
loss by the square root of the count. The branch keeps this circuit and the extended thcp
bench so that the next attempt starts from the same figures.
