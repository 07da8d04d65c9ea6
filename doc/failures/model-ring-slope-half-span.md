# Ring gain from half the lock span

## What was tried
The model bench with the 20 fF fixed load, its ring table holding the three lock runs (the lock VINT and 6 mV either side), so the model read df/dIRING from the half span on one side of the lock run.

## What was seen
At ss (schematic) Kp came out 0.1029 to 0.2402, the bandwidth 8.04 to 12.49 MHz and the phase margin 49.6 deg, so `bw_high`, `phase_margin` and `kp_high` missed there. At N = 16 in band 2 the three lock runs read 3.964, 4.004 and 4.043 GHz at 2.6038, 2.6139 and 2.6367 mA, so the half spans gave 3.95 and 1.71 GHz/mA while the frequency rose evenly.

## Cause
Runs at different VINT differ by a few microamps of ring current beside the V2I's own change, which is only 10 to 20 µA over half the span. The frequency carries no such error.

## Fix
The table now holds only the two runs at the ends of the lock span, so the gain is their secant (2.40 GHz/mA for that point). The run at the lock VINT still serves the IPROP share against its pulled twin of the same length. The same bench then gives Kp 0.1067 to 0.1460, 7.83 to 9.25 MHz and 53.1 deg at ss.

## Where it stands
The 20 fF ring was not kept (`reach-band0-inner-code.md`), and this change to the characterisation
was taken out with it, so the rows that the 31 fF ring meets are read as before. The change was
not run with the 31 fF ring. With that ring and the table as before, and before the pump was built from units, the model
bench at ss gave the same gains as the
CI run of commit 66ef50c (Kp 0.1077 to 0.1334, Ki 0.00854 to 0.0109).
