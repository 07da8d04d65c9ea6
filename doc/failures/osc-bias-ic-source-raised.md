# Bias start with the core source raised leaves VBN behind

## What was tried
From the conducting start (both core gates at VDD/2) the bias rings for a few hundred
nanoseconds, because the core source starts at 0 V and the first current is far too large.
To shorten the osc bench's bias run below 600 ns we raised the source start to VDD/10 and
compared the unit current with the 1 us run from power-up (schematic, wire_scale = 1).

## What was seen
At tt the average was within 0.04% after 350 ns. At ss it was still 0.19% low after 550 ns,
although the core nodes had settled within 150 ns. VBN crept up from 0.3446 V at 150 ns to
0.3607 V at 550 ns.

## Cause
With the source raised the core starts near its tt operating point, so the start is close to
the answer at tt only. At ss the gate of the output PMOS starts 66 mV above its settled
value, VBN starts low with it, and the 50 kOhm and 1 pF filter (72 ns at ss) then sets the
pace, well over 300 ns to reach 0.1%.

## Fix
The bench keeps the source at 0 V. The core then overshoots, but VBN follows it early, and
after 600 ns the unit current is within 0.03% of the 1 us run at ss, tt and ff.
