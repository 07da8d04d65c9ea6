# No band for 4 GHz at ss with doubled wire loads

## What was seen
In `make margins` on commit 73783b7 (schematic, ss, wire_scale 2) the model, mismatch, loop, hop
and logic benches stopped in the calibration with the message

```
no band reaches 4 GHz at the upper inner preset
```

so no row of those benches has a value at ss. The osc bench of the same run gives the reason.
Band 0 at the upper inner preset code (55, VINT 0.3929 V through the DAC) runs 3.9625 GHz, and
the model bench's ring table reads 3.966 GHz at the same VINT. In the CI run of commit e13e0e3
(wire_scale 1) `reach_high` read 3.9983 GHz at ss, and the model's table, read 0.8 ns after EN,
placed band 0 just above 4 GHz, so the calibration still found it.

| osc bench at ss | wire_scale 1 (CI, e13e0e3) | wire_scale 2 (73783b7) |
|---|---|---|
| reach_high, band 0 at code 55 (GHz) | 3.9983 | 3.9625 |
| range_high, band 0 at 0.45 V (GHz) | 4.2147 | 4.1768 |
| band_overlap (%) | 78.07 | 78.21 |

## Cause
This is the `reach_high` miss at ss (note "Band 0 short of 4.2 GHz at the upper inner preset
code"). At 0.665 V code 55 gives only 0.393 V, and the top of band 0 at ss is partly limited by
the band switches. The doubled wire capacitors (0.3 fF in place of 0.15 fF on every net) slow
band 0 there by 0.9%, and the 4 GHz point then sits above the top of the window. The logic
would raise cal_fail at this corner, so the benches have nothing to lock.

## Fix
The fix is the cure for `reach_high` at ss that the architecture names (section "Revision after
the fifth reading"): a calibrated proportional gain, so that the ring and V2I can take the load
or the base that gives the reach. That row has three recorded attempts, so no new attempt was
made here. Until then the rows of the loop, model, mismatch and hop benches have no figure at ss
with doubled wire loads.
