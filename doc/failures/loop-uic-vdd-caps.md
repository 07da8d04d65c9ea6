# Loop start: capacitors to VDD charged the wrong way

The first loop decks started with `uic` and an `.ic` on the bias nodes, and the ring frequency
then fell by about 20% over the first 16 ns. VBN drifted down because the bias core had been
knocked off at time zero.

## Cause

With `uic`, ngspice takes every node without an `.ic` as 0 V, VDD included, and sets each
capacitor's initial charge from those values. The 1 pF capacitors from the bias's PMOS gate
line and from VBP to VDD therefore started with +0.35 V across them instead of -0.35 V, and
the gate line jumped to 1.05 V when VDD came up. A supply ramp did the same.

## Fix

The tile decks now give VDD its own `.ic` at the supply value, keep the supply at full value
from time zero, and set every reference buffer and bias node, clock phases included, from the
end of the bias settling run. The bias run ends 1 ns after a REF fall, and the tile decks
start with REF low, so the phases agree.
