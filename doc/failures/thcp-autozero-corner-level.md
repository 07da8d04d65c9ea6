# THCP autozero level does not follow IPROP over the corners

## What was tried
The THCP of the note on the autozero on the output load, with its three fixes: the pair's
drain-gate capacitance neutralised by 1 fF from the output to the other input (and from the
mirror to the output's input), the tail built from nine one-fin instances, each side of the
pair from eight ten-fin instances and each load from three one-fin instances, and the
common-mode diode at eight fins so that the pair stays out of triode at ss. The autozero runs
from the end of each cycle to the first of REF and DIV.

## What was seen
thcp bench (schematic, wire_scale = 1), seeds 1 to 5 at 15 mV sigma on every transistor of
the cell, with IPROP on a stand-in of the V2I master at 0.45 mA:

| Corner | Offset N = 16, no mismatch | Offset N = 8, no mismatch | Worst seed N = 16 | Worst seed N = 8 | Autozero level | IPROP |
|---|---|---|---|---|---|---|
| tt | 1.75 ps | 1.42 ps | 6.33 ps | 5.60 ps | 0.333 V | 0.329 V |
| ss | −16.04 ps | −17.85 ps | −26.65 ps | −25.40 ps | 0.250 V | 0.289 V |
| ff | 8.14 ps | 7.88 ps | 13.12 ps | 12.50 ps | 0.401 V | 0.376 V |

tt meets the 5 ps budget without mismatch and misses it by 1.3 ps on the worst of five seeds.
ss and ff miss it without mismatch already.

## Cause
The output settles in autozero at the level of its diode-connected PMOS load, which carries
half the tail current, and the tail follows the bias unit (6.7 µA at ff, 9.9 µA at tt and 14.9
µA at ss). IPROP is the V2I master's diode at about 0.45 mA at every corner. A DC sweep of the
load alone against the master (tt, ss and ff models) puts the three-fin load 67 mV below the
master at ss and 16 mV above it at ff, so the load runs at 1.75 times the master's current
density at ss and 0.8 times at ff. A twelve-fin load in weak inversion tracks the master within
6 mV over the corners but sits 80 mV above it. In the pulse the output conductance (7 nA/mV at
tt, 12 nA/mV at ss) turns the level difference into a steady current, about 0.4 ps a millivolt
at ss and ff.

## Next step
Take the autozero level from IPROP itself instead of from a diode. During autozero a small
PMOS pair with one gate on the output and the other on IPROP, which draws no current from it,
would drive the stored load gate until the output sits at IPROP's level, and the load could
then be a twelve-fin device in weak inversion. The pair's own offset then sets the level
error, so it must be built from repeated instances like the OTA's pair, and the loop through
the output node and the stored gate needs a damped second pole. A cascode on the pair's
output side would cut the conductance instead, but only about 0.14 V is left between the tail
and IPROP at ss.

The same decks without the autozero gave −7.6 ps at ss and 6.3 ps at ff, so until this is done
the autozero costs offset at ss and ff without mismatch and saves it with mismatch. With the
real V2I (model bench, schematic blocks) the ff offset is 8.62 ps against 13.34 ps before.
