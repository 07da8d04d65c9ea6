# Band 0 short of 4 GHz with fast transistors and slow passives

## What was seen
The osc bench at ff models, 0 °C, 0.735 V and R and C +20% (`make crossings` on commit 084a94a,
schematic) runs band 0 at the top of the ideal window (0.45 V) at 3.9863 GHz, under the
4.0 GHz of the locked `range_high` row, and at the upper inner preset code (55, VINT 0.4465 V
through the DAC) at 3.9532 GHz, under the 4.2 GHz of `reach_high`. At the ff corner (R and C
−20%) the CI run of commit e13e0e3 gave 4.5672 and 4.4178 GHz. Every other row of the osc bench
is met there (`range_low` 0.6598 GHz, `band_overlap` 87.98%, `latch_recovery` 1.787 ns,
`reach_low` 0.7292 GHz, `div2_tracking` 0.037%).

## Cause
The V2I sets the ring current at a given VINT through its resistors (`rdeg` under the VINT
device, and `rbase` and `rloc` in the base), so the top of band 0 follows the resistor spread
more than the transistors. The osc bench at ff and 0 °C with each passive moved alone (commit
59193d6, circuit as in 084a94a, schematic) splits it:

| Passives | Bias unit | Band 0 at 0.45 V | Band 0 at code 55 |
|---|---|---|---|
| R and C −20% (ff corner, CI run of e13e0e3) | 6.7 µA | 4.5672 GHz | 4.4178 GHz |
| R +20%, C −20% | 6.74 µA | 3.7406 GHz | 3.7013 GHz |
| R −20%, C +20% | 11.22 µA | 4.6692 GHz | 4.548 GHz |
| R and C +20% (crossing) | 11.23 µA | 3.9863 GHz | 3.9532 GHz |

Slow resistors alone take band 0 down by 18%. Slow capacitors add 50% to the ring's fixed load
against the ff corner, but they also raise the bias unit (its switched capacitor sets it) and
with it the V2I's base, so on their own they leave band 0 2% faster. With both slow the band
sits 13% below the ff corner. The
ff corner and the ss corner move R and C with the transistors, so this case only shows at the
crossing. It is the cold end as well, where the V2I's current is lowest.

## Not mended
Band 0's top is the `reach_high` problem in another place. A V2I with smaller resistors or a
ring with a smaller fixed load gives the reach, but the five recorded attempts on `reach_high`
("Band 0 short of 4.2 GHz at the upper inner preset code") show that each such change puts Kp
or Ki out of its window at a corner. No attempt is made here. A calibrated proportional gain,
the cure that the architecture names for the reach, would also let the V2I's resistors be cut
for this crossing.
