# V2I base current too large at ss with the real bias

## What was tried
The V2I had a 208-fin base device at 52 times the bias unit and a 77-fin VINT device on 509 Ω. We ran the osc bench decks with VBN made from the unit current that the bias cell settles to at each corner (9.95 µA at tt, 14.9 µA at ss, 6.74 µA at ff) instead of an ideal 10 µA.

## What was seen
At ss (schematic, wire_scale = 1) the base alone carried 0.78 mA, more than the master needs at 4 GHz. The setting for 2 GHz moved to band 12 at VINT 0.398 V with a gain on VINT of only 0.52 GHz/V, and at 4 GHz to band 3 with 1.91 GHz/V. The ring and V2I part of Kp, IRAMP·(df/dIPROP)/f, was 0.029 at 2 GHz and 0.032 at 4 GHz, against 0.050 and 0.049 at tt. With the thcp bench at ss this gives Kp of about 0.085 at N = 8 and 0.092 at N = 16, and Ki a code step of 0.00026 at 2 GHz.

## Cause
Three things add up at ss. The VINT device carries almost nothing, so it sits near threshold with a gm of 0.3 to 0.5 mS. The ring runs at a high current in a slow band, where its frequency grows only as the 0.7th power of the master current. The unloaded base device at a 0.24 V drain takes 17% of IPROP (a 10 µA pull moved IRAMP by 0.417 µA at ss and by 0.493 µA at tt).

## Fix
The base is now 104 fins with a 150 Ω source resistor (the local diode has 3.9 kΩ to match), and the VINT device is 154 fins on 450 Ω. At ss the 2 GHz setting moved to band 7 at VINT 0.34 V with 3.79 GHz/V, and the Kp part rose to 0.046. A 156-fin degenerated base was also tried and put ss at 2 GHz back into band 9 with a Kp part of 0.040, so the smaller base was kept.
