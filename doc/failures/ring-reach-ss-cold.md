# Band 0 reach at the slow-and-cold crossing

## What was seen
The osc bench at ss models, 0 °C, 0.665 V and R and C +20% (`make crossings` on commit 084a94a,
schematic) runs band 0 at the upper inner preset code (55, VINT 0.3966 V through the DAC) at
3.6371 GHz, under the 4.2 GHz of `reach_high`, and band 0 at the top of the ideal window at
4.0126 GHz, 0.3% over the 4.0 GHz of `range_high`. At the ss corner (100 °C) the CI run of
commit e13e0e3 gave 3.9984 and 4.2147 GHz. Every other row of the osc bench is met there
(`range_low` 0.7226 GHz, `band_overlap` 83.7%, `latch_recovery` 1.678 ns, `reach_low`
0.7325 GHz, `div2_tracking` 0.032%).

## Cause
The V2I's current at a fixed VINT rises by 15 to 25% from 0 °C to 100 °C, because its base
follows the bias unit and the VINT device sits below its zero-temperature-coefficient point
("Ring drift over temperature beyond any inner preset margin"). Against the ss corner band 0
loses 9% at code 55 and 5% at 0.45 V. The figure is the one already recorded in "Band 0 short of
4.2 GHz at the upper inner preset code".

## Not mended
`reach_high` has five recorded attempts (a smaller fixed load, a smaller ramp mirror, two V2I
bases held over temperature and a VINT device behind a follower), and each cost Kp, Ki or the
phase margin at another corner. No new attempt is made. The cure that the architecture names is
a calibrated proportional gain, which frees the ring and V2I to take the load and base that hold
the reach.
