# Temperature-flat V2I base puts Kp over its window at ff

## What was tried
The V2I's base, which was mirrored from the bias unit, was replaced by a 26-fin device whose
gate a copy of the unit into a diode and 22 kΩ lifts near the zero-temperature-coefficient point
of nmos_lvt. The VINT device grew from 154 fins on 450 Ω to 260 fins on 250 Ω, so that band 0
reaches 4.2 GHz at the upper inner code at ss without the base's rise at 100 °C.

## What was seen
In a DC sweep of the V2I into the ring's headers (hand decks, schematic), the header current at a
fixed VINT rose +1 to +19% from 0 to 100 °C at tt, −2.5 to +7% at ss and +9 to +43% at ff, against
+18 to +45%, +12 to +34% and +20 to +53% before. The osc bench met `reach_high` at ss with
4.5254 GHz (`signoff sim signoff/tileclk.toml osc --corner ss`) and at ss and 0 °C with 4.6943 GHz
(`--at temp=0`).

The model bench at ff (`signoff sim signoff/tileclk.toml model --corner ff`, schematic) gave
`kp_max` 0.2064 at N = 16, over the 0.183 that the built V2I meets there (0.1804).

| N | band | VPRE code | IPROP share | Kp |
|---|---|---|---|---|
| 8 | 15 | 35 | 5.091 | 0.1371 |
| 10 | 15 | 46 | 4.360 | 0.1490 |
| 12 | 14 | 55 | 4.676 | 0.1623 |
| 14 | 11 | 55 | 3.886 | 0.1429 |
| 16 | 8 | 52 | 6.309 | 0.2064 |

## Cause
A base that holds over temperature loses the rise that the slow corner got from the bias unit at
100 °C, so the whole V2I had to grow to reach at ss. At ff the header current at the upper inner
code rose by 63% (12.7 to 20.6 mA in the DC sweep), and every point moved four to ten bands
down, where the ring is less starved and its share of IPROP is larger. The 2 GHz point landed in
band 15, the slowest.

## Next step
A base with one part that follows the bias unit and one part that holds over temperature, with the
VINT device of 154 fins on 450 Ω, so that ff moves less. That base is the one in `spice/v2i.sp`.
