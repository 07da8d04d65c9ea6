# Transistor run started in lock drifts out of the lock tolerance

## What was tried
The loop bench trims VINT on the whole transistor deck until the open-loop ring frequency,
read over the 4.5 ns before the loop would close, is within 100 ppm of 4 GHz. It then closes
the loop with DIV about 12 ps late and runs for 12 REF cycles, and reads spur, DJ and power
from the part where every REF edge is within 10 ps of its DIV edge.

## What was seen
At tt (loop bench, schematic, wire_scale = 1) the trim needed two runs and ended 18 ppm low.
The loop closed with e[0] = 10.9 ps. The error fell to 7.9 ps by the fourth cycle and then
grew by about 1 ps a cycle to 15.4 ps at the end, so the run has no locked part and prints
no spur, DJ or power. The ring ran at 3.99997 GHz just before the loop closed, and at
3.99907 GHz 40 ns later, although VINT had risen by 0.3 mV (about +470 ppm at the measured
6.19 GHz/V). With VINT held the ring slows by roughly 700 ppm over the run.

The count and both signs are right in this run: 16 ring cycles in every one of the 12 DIV
periods, VINT rises by 1.76 uV for each picosecond of late DIV (ICP code 8 on CINT gives
about 1.6 uV/ps), and the ring period is 25 fs shorter while the proportional pulse is on
for each picosecond of late DIV.

The ss and ff runs of the same bench show the same shape. At ss e[k] went from 13.1 ps to
21.4 ps over 11 cycles, and at ff from -0.9 ps to 28.5 ps. Every run counted 16 ring cycles
in each DIV period and moved both paths the right way.

## Cause
The ring is still slowing from its enable, as in design review item DR-25. The trim reads
the frequency a few nanoseconds after enable, and the integral path cannot follow a drift of
this size within 48 ns.

## Next step
The ring enable drift is being removed in the ring and V2I. The bench keeps the strict lock
tolerance for the locked part and prints no spur, DJ or power until the run holds it.
