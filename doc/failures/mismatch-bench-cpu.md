# Mismatch bench CPU

## What was seen
The mismatch bench takes about 510 to 570 CPU seconds a corner against its 5 CPU minutes. Each
corner measures the blocks for the 4 GHz point alone and then reads two zeros on transistors
for every one of the ten seeds, so most of its time goes into twenty short decks.

| Run | bias (s) | blocks (s) | seeds (s) | cpu_s |
|---|---|---|---|---|
| tt, commit b5c217e before the two-point THCP zero | not split | not split | not split | 637.1 |
| tt, commit b5c217e | 54.4 | 139.3 | 377.4 | 571.1 |
| ss, commit b5c217e | 55.7 | 133.1 | 324.5 | 513.4 |
| ff, commit b5c217e | 53.4 | 134.0 | 329.9 | 517.3 |

All are `signoff sim signoff/tileclk.toml mismatch --corner X` runs (schematic) on a machine that
other benches kept at a load of 5 to 8 on 8 cores, so they cost more than they will alone.

## Cause
A seed needs a pump-zero deck (PFD and pump into a held VINT, four REF cycles, about 16 s) and a
THCP deck (THCP into the V2I loaded as the ring loads it, four REF cycles, about 12 s alone), so
ten seeds cost close to 300 s before the bias (about 54 s) and the blocks at one point (about
135 s), which the model needs for the spur and DJ. Benches share no results, so neither of the
last two can come from the model bench.

## Attempts
1. The THCP zero from two errors (-50 and +50 ps, each held for two cycles) in place of four
   (-60, -20, 20 and 60 ps). The charge is straight over 100 ps either side of zero, and the ten
   zeros at tt moved by 0.27 ps at most (seed 5, -1.25 to -0.98 ps). Kept: cpu_s went from 637.1
   to 571.1 s at tt.
2. A 4 ps maximum step in the seed decks, on seed 6 at tt. The THCP deck fell from 20.5 to 14.6 s
   and its zero moved by 0.10 ps, but the pump-zero deck's zero moved from 6.29 to 7.71 ps, so
   the pump deck must keep its 2 ps step. Not kept, because a THCP zero read at another step
   than the nominal one is not worth 60 s a corner.

## State
Attempts 1 and 2 are recorded here; the bench stays over its budget, and `mismatch_cpu` in
`signoff/pending` holds the figure. The next step is one deck a seed that holds the PFD, the
pump and the THCP on the same REF and DIV, so that the reset, the edges and the operating point
are shared.
