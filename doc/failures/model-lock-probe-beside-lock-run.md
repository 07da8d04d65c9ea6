# Model bench stopped on a probe point beside a lock run

## Cause
With the 20 fF fixed load, the 3.0 GHz point at ss locks in band 5 at VINT 0.3862 V, 6.6 mV below the upper inner code's probe at 0.3928 V. The characterisation kept table rows more than half a lock span (6 mV) from the lock VINT, so the probe stayed in the table 0.6 mV above the upper lock run at 0.3922 V. The probe comes from a longer run and read 2.8066 mA of ring current against the lock run's 2.8083 mA, and the model refused the band because its current no longer rose with VINT (model bench, ss, schematic).

## Fix
Rows are now kept only a whole lock span or more from the lock VINT, which leaves at least half a span between any probe and the nearest lock run.

## Where it stands
The 20 fF ring was not kept (`reach-band0-inner-code.md`), and this change to the characterisation
was taken out with it, so the rows that the 31 fF ring meets are read as before. The change was
not run with the 31 fF ring. With that ring and the table as before, and before the pump was built from units, the model
bench at ss gave the same gains as the
CI run of commit 66ef50c (Kp 0.1077 to 0.1334, Ki 0.00854 to 0.0109).
