# Flow bench over its 5 CPU minutes

## What was seen
The flow bench took 628.3 s of CPU and 381.6 s of wall time on NUM_CORES = 2
(`signoff sim signoff/tileclk.toml flow --corner tt`, commit 59d2c21, beside other jobs), and
705.1 s and 432.3 s on commit c4960aa, against the 5 CPU minutes that the verification plan
gives it.

## Cause
Detailed routing takes 5.5 of the 10.5 CPU minutes. Its first two iterations start from 616 and
41 violations on the 3330 cells and take 2 min 15 s and 2 min 32 s of CPU, mostly on pin access
in the lower metals.

## Attempt
A sparser floorplan (CORE_UTILIZATION 30% and PLACE_DENSITY 0.45 in place of 40% and 0.60) routed
more slowly, 263 s of wall time against 203 s (`flow/run.sh` on a copy of commit 59d2c21). The
settings were kept, and `flow_cpu` stands in the pending list.
