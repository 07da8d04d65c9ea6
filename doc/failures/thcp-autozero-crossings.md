# THCP zero offset at the fast-and-hot and slow-with-fast-passives crossings

## What was seen
The thcp bench (schematic, IPROP on a stand-in of the V2I master at 0.45 mA, seeds 1 to 5 of
15 mV on every transistor of the cell) at the four crossings, from `make crossings` on commit
084a94a. The autozero level and IPROP are read at N = 16 and zero error.

| Crossing | Bias unit | Autozero level less IPROP | Offset N = 16, no mismatch | Offset N = 8, no mismatch | Worst seed N = 16 | Worst seed N = 8 |
|---|---|---|---|---|---|---|
| ss, 0 °C, R and C +20% | 11.74 µA | −7.1 mV | −0.13 ps | −0.71 ps | −4.33 ps | −4.81 ps |
| ff, 100 °C, 0.665 V, R and C −20% | 8.97 µA | +9.0 mV | 4.87 ps | 4.60 ps | 12.64 ps | 11.78 ps |
| ss, 100 °C, R and C −20% | 9.49 µA | +8.1 mV | 3.63 ps | 3.03 ps | 11.72 ps | 10.44 ps |
| ff, 0 °C, 0.735 V, R and C +20% | 11.23 µA | −4.4 mV | 1.16 ps | 0.93 ps | 4.11 ps | 3.44 ps |

Without mismatch every crossing meets the 5 ps budget of the block table. With mismatch the
fast-and-hot crossing and ss with fast passives miss it, both on seed 3 (12.64 and 11.72 ps at
N = 16), while the other two crossings meet it. The corners miss it too: 6.33 ps at tt, −26.65
ps at ss and 13.12 ps at ff on the worst seed (`thcp_autozero` in the pending list).

## Cause
The one described in "THCP autozero level does not follow IPROP over the corners". The output
settles in autozero at the level of its diode-connected load, which follows the bias unit, while
IPROP does not. The crossings put the bias unit between the corners' 6.7 and 14.9 µA, so the
level sits within 9 mV of IPROP and the offset without mismatch within 5 ps. Where the level
is above IPROP the offset is positive, and seed 3, which adds about 7 to 8 ps at both crossings,
takes it over the budget.

## Not mended
The autozero budget has three recorded attempts, so no new attempt is made. The next step stays
a sensing pair on IPROP that sets the stored level.
