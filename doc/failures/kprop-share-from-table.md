# IPROP share read against the band table

The model's proportional gain uses the share of IPROP that reaches the ring (k_prop). The
characterisation took it as the ring current of a run with 10 µA pulled from IPROP, less the
ring current that the band table gives at the same VINT. The table there came from other runs:
the two lock-span points, and at some points a band-search probe less than 1 mV away, each
run for a different length.

## What was seen
The loop bench at ss (schematic, wire_scale 1, N = 16) gave a model Kp of 0.1745 where the
CI run of the same circuits had given 0.1039. The only difference in its block runs was VBN,
0.26 mV higher because the characterisation now takes its bias levels from the loop bench's
1 µs bias run instead of its own 0.7 µs run. k_prop moved from 2.675 to 3.098, and the table
held a probe point at 0.39278 V, 0.9 mV above the lock VINT, with a ring current a few
microamps off the lock runs. A difference of 30 µA on 2.4 mA is lost in such an offset, and
the ring gain between two points that close (ΔI of a fraction of a microamp) is lost too. The
model bench's k_prop at tt in the CI run, 4.46, 5.02, 3.80, 3.97 and 4.49 for N = 8 to 16,
shows the same scatter.

## Fix
The share now comes from a pair of runs of the same length at the lock VINT, one with the
pull and one without, and the characterisation fails if the two differ in length. Inside the
lock span the band table holds only the lock runs (both ends and the middle), which share one
run length, so the ring gain near lock comes from runs made alike.

## Later change
The ring current of the pulled run still read the ring's gain on IPROP 11% high at ss at band 0's
top, against a THCP kick into the transistor ring. The share is now the pulled run's frequency
gain over the table's slope at the lock point, as the note "Model misses the whole loop at ss by
30% of its step" describes.
