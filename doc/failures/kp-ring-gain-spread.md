# Kp spread wider than its window over corners and N

The proportional gain is estimated from block benches as Kp = Q·(IRAMP/IRAMP_thcp)·(df/dIPROP)/f, where Q is the thcp bench's charge gain in C a second of error at its own ramp current IRAMP_thcp, and IRAMP, df/dIPROP and f come from the osc bench at the setting for each target. Both benches make VBN from the bias cell's unit current at their corner. The window is 0.127 to 0.183.

## What was tried
1. The first V2I (208-fin base, 77-fin VINT device on 509 Ω) with the 20-fin OTA pair. Kp was 0.085 to 0.092 at ss and 0.18 at tt (see the note on the V2I base).
2. V2I bases of 104 fins, 104 fins degenerated and 156 fins degenerated, with 300 to 509 Ω under the VINT device. The 104-fin base gave the least spread of the ring part IRAMP·(df/dIPROP)/f.
3. OTA pairs of 20, 40, 80 and 120 fins, a 5-fin common-mode diode and tails of 24, 20, 19 and 18 fins, so that G follows the tail in weak inversion at every corner. The 80-fin pair and the 18-fin tail were kept, the tail to centre the estimate.

## What was seen
Best figures, schematic, wire_scale = 1. N = 8 and 16 come from the osc bench, N = 10 to 14 from the same bench's setting search run on its own at each target, and the charge gain at N = 10 to 14 is interpolated between the thcp bench's N = 8 and 16.

| N | tt | ss | ff |
|---|---|---|---|
| 8 | 0.211 | 0.156 | 0.198 |
| 10 | 0.205 | 0.159 | 0.196 |
| 12 | 0.196 | 0.151 | 0.189 |
| 14 | 0.186 | 0.136 | 0.186 |
| 16 | 0.178 | 0.117 | 0.182 |

## Cause
The ring part IRAMP·(df/dIPROP)/f spreads 1.64 to 1 by itself, from 0.036 at ss and 4 GHz to 0.059 at ff and 2 GHz. At ss the 4 GHz setting falls in band 0 at 95% of that band's top (4.22 GHz at VINT 0.45 V), where the ring is limited by its switches and its frequency grows only as the 0.76th power of the master current. At ff and tt the slow settings run at a low current in a low band, where the ring's offset current I0 makes the frequency grow faster than the current (power 1.15 to 1.2). The THCP cannot undo this, because its own gain over CRAMP follows the bias cell. In weak inversion G goes as the unit current over the temperature, which is at best 1.08 times higher at ss than at ff once CRAMP is divided out, and the thcp bench gives 0.97 (charge gain per ramp current 3.27 at ss, 3.63 at tt and 3.36 at ff, in aC/ps per µA).

## Next step
The ring needs a fast band at ss that still runs starved at 4 GHz, which means a top well above 4 GHz there, and a smaller offset current at ff. The THCP adds about 1.1 to 1 between its corners, so the ring part must come within about 1.25 to 1 before the 18-fin tail can centre Kp in the window. The pair can then be moved to the bias core's inversion level so that G follows the switched capacitor and cancels CRAMP, as the plan proposes.
