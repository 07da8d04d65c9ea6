# THCP autozero on the output load leaves the zero offset on the output level

## What was tried
The OTA was turned over to an NMOS pair on a 22.5 µA tail with PMOS loads, so that the
output load could be autozeroed at a level near IPROP. While the common-mode switches hold
both inputs at vcm (from the end of the cycle to the first of REF and DIV), the output load
is diode-connected through a complementary switch, and the difference between its gate and
the mirror node is stored on a 30 fF capacitor (`caz`). Afterwards the load mirrors the
signal through `caz` with the offset of the pair and both loads taken out. The output is on
that diode in autozero, on the dump node from the first edge to the pulse and after it, and
on IPROP in the pulse. The tail, the pair and each load were single instances.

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
output settles in autozero and the IPROP level in the pulse. In the tt runs with 4-fin
loads, seeds 1 and 2 settle within 6 mV of IPROP and give −0.5 ps, while seed 3 settles
63 mV above it and gives 38.8 ps. At ss the autozero level sits 50 mV below IPROP. The charge
gain also drops with mismatch, from 0.073 fC/ps to 0.052 fC/ps for seed 3 at tt and from
0.071 to 0.043 fC/ps at ff.

## Cause
Three things, found by taking them out one at a time at tt.

The output steps from the autozero level to the dump level at the first edge, when the
common-mode switches have just let the inputs float. The pair's drain-gate capacitance on
the output side, about 1 fF against about 13 fF on the input node, couples some 8% of that
step into the input. The same kick reaches the replica hold through `ccr`, which is where
the 0.73 mV of held difference at zero error came from (the circuit before the change shows
it too, and its OTA offset happened to cancel most of it). A 1 fF capacitor from the output
to the other input turns the kick into common mode. With it, the tt offset without mismatch
fell from 13.6 ps to −0.19 ps and the held difference to −0.09 mV.

The pair's output conductance, about 7 nA/mV at tt and 12 nA/mV at ss, turns the level step
into a steady current in the pulse. This part stays (note on the corner level).

With the offset stored at the load, G goes with the tail current and with the pair's current
split, and a single tail and a single 80-fin pair each carry 15 mV of threshold mismatch.
Building the tail from nine one-fin instances, each side of the pair from eight ten-fin
instances and each load from three one-fin instances brought the charge gain of the five
seeds at tt to 0.063 to 0.080 fC/ps against 0.075 fC/ps without mismatch.

## Next step
These three fixes are in the THCP now, with the autozero kept until the first edge (ending it
at DIVE instead doubled the seed spread at N = 8, where that leaves less than 1 ns to settle).
What they leave is in the note on the corner level.
