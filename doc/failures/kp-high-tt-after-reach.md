# Kp over its window at tt after the fixed load was cut

## What was tried
The ring with 20 fF of fixed load instead of 31 fF, which gives band 0 its reach at the upper inner preset code, read by the model bench with the ring gain taken as the secant over the lock span.

## What was seen
Model bench, schematic, wire_scale 1:

| N | tt band, code | tt Kp | ss band, code | ss Kp |
|---|---|---|---|---|
| 8 | 10, 52 | 0.1648 | 9, 50 | 0.1286 |
| 10 | 7, 51 | 0.1749 | 6, 42 | 0.1202 |
| 12 | 5, 52 | 0.1786 | 5, 53 | 0.1067 |
| 14 | 3, 49 | 0.1990 | 3, 45 | 0.1215 |
| 16 | 2, 52 | 0.1467 | 2, 50 | 0.1460 |

At tt Kp reaches 0.199 at N = 14, over the 0.183 that it met with the 31 fF load (0.139 to 0.165 in the CI run of commit 66ef50c). At ff it is 0.1314 to 0.1859, again over at N = 14 (band 4, code 54). An earlier ff run of the same circuit, with the ring gain from half the lock span, gave 0.148 to 0.175, so these figures move by about 10% with the way the gain and the IPROP share are read. At ss the 4 GHz point, which sat in band 0 near its switch-limited top, now sits in band 2 with Kp 0.146 instead of 0.108, and the least Kp at ss moves to N = 12 in band 5 (0.1067).

## Cause
The IPROP share at tt is 4.6 to 5.5, against 3.1 to 4.0 at ss, and the ring's gain per unit of current at the lock points rose with the smaller load. Each band now steps by about 21% rather than 17%, so the lock points sit at other places in their bands. We have not separated the two effects.

## Attempt on the ramp mirror
Kp follows IRAMP at every corner, so the V2I's ramp mirror was cut from seven fins to six fins and a stack of four single fins, which lowered IRAMP by 11% (25.3 to 22.5 µA at tt and N = 8). The model bench at tt then gave Kp 0.1289 to 0.1624, 8.56 to 9.63 MHz and 59.2 deg, all inside their rows. Kp moved by more than the ramp at some points (0.199 to 0.161 at N = 14, 0.179 to 0.138 at N = 12), because the IPROP share from the pulled run moves by about 10% between runs (4.47 instead of 5.07 at N = 12). At ss the same mirror gave Kp 0.0942 to 0.1292 and a phase margin of 48.5 deg at N = 12, under the 50 deg that the seven-fin mirror meets there (53.1 deg), so the mirror went back to seven fins.

## Next step
The loop needs Kp within its window at every corner with the ring that reaches 4.2 GHz, which is the spread that the ring-gain notes describe. Kp at tt must fall by about 8% while ss keeps its phase margin, so the cure is not a common scale factor. A smaller spread of the IPROP share (3.1 to 4.0 at ss against 4.5 to 5.5 at tt) is where to look, and the share itself should come from more than one pulled pair, because it moves by about 10% from run to run.
