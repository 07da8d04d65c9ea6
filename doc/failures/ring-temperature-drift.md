# Ring drift over temperature beyond any inner preset margin

## What was tried
The logic keeps 8 preset codes above and below the codes its search may use, sized at tt for a 3% drift after calibration. The drift script (`tools/drift.py`, `signoff sim signoff/tileclk.toml drift --corner tt`, schematic, on the ring with the 20 fF fixed load that was tried for reach and not kept) found every DVFS point by the logic's search on band tables measured at 0 °C and at 100 °C, and ran each band and code it found on transistors at both temperatures with VINT from the preset DAC.

## What was seen
At tt a point found at 100 °C runs 19.0 to 22.1% slow at 0 °C, and a point found at 0 °C runs 23.4 to 27.6% fast at 100 °C. At ss, decks of the osc bench with the bias cell's unit at each temperature give +9.5% for band 0 at code 55 and +21% for band 8 at code 40 from 0 to 100 °C. Eight codes hold about 4% at tt, and a 22% drift would need 40 to 50 codes. The logic bench's drift case, which now calibrates 12.5% fast and runs 12.5% slow, is listed as a miss.

## Cause
The V2I's current at a fixed VINT rises by 15 to 25% from 0 to 100 °C. The base follows the bias unit, which rises with absolute temperature (11.7 to 14.9 µA at ss, 9.1 to 12.5 µA at tt). The VINT device runs below its zero-temperature-coefficient point, which lies at a gate voltage of about 0.45 V at ss, 0.44 V at tt and 0.43 V at ff for nmos_lvt, so its current rises too, by 15% at code 55 and 24% at code 40 at ss. The ring runs 2 to 5% slower hot at a fixed current, which takes back only a little.

## Next step
The V2I's current at a fixed VINT must hold within a few percent from 0 to 100 °C. A base whose gate sits near the zero-temperature-coefficient point from a diode and a resistor on the bias unit was tried in a DC sweep: it holds the base within 1.4% at ss but still rises 20% at tt and 29% at ff, because the diode's voltage moves with process. A V2I that takes VINT against a reference that follows the VINT device's threshold is the likely cure. The inner margin is then sized again from the drift of that V2I.

## Measured on the ring as built
The drift bench on the ring with 31 fF of fixed load (`signoff sim signoff/tileclk.toml drift
--corner tt`, schematic) gives points found at 0 °C running +19.0 to +25.3% fast at 100 °C, and
points found at 100 °C running −18.5 to −21.7% slow at 0 °C, close to the figures on the 20 fF ring.
Found at 0 °C, the 4 GHz point sits in band 0 at code 54.

| N | found at 100 °C (band, code) | at 0 °C | found at 0 °C (band, code) | at 100 °C |
|---|---|---|---|---|
| 8 | 11, 49 | −21.28% | 8, 52 | +25.13% |
| 10 | 8, 52 | −20.08% | 5, 51 | +25.25% |
| 12 | 5, 47 | −21.75% | 3, 52 | +23.53% |
| 14 | 3, 46 | −21.42% | 1, 50 | +22.67% |
| 16 | 2, 52 | −18.45% | 0, 54 | +19.04% |

A V2I base in two parts, one following the bias unit and one with its gate near the
zero-temperature-coefficient point, took the same bench to +4.56 to +5.51% and −3.32 to −6.44%, but
it left Ki and the phase margin at ss out of their windows (`v2i-two-part-base-ss-ki.md`). With
that drift the logic's inner margin would need about 13 codes rather than 8, at 0.5% a code.
