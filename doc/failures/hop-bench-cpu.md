# Hop bench over its 5 CPU minutes a corner

## What was seen
The hop bench runs the bias settling run, the DAC and ring runs for the points' codes, and the
two hop decks, one ngspice each. Its `cpu_s` is over the 300 s that each new bench may take.

| Corner | bias (s) | codes (s) | hop up (s) | hop down (s) | cpu_s |
|---|---|---|---|---|---|
| tt, first cut | 86.9 | 87.3 | 144.2 | 146.9 | 465.2 |
| ss | 89.0 | 106.3 | 246.7 | 258.5 | 700.5 |
| ff | 118.0 | 143.9 | 282.0 | 279.5 | 823.4 |

These are `signoff sim signoff/tileclk.toml hop` runs (schematic) on a machine shared with other
benches, where a run costs 30 to 45% more CPU than alone. The first tt cut stopped 1 ns after
the release. The ss and ff runs go on to the first DIV edge after it, 4.4 ns more a hop.

## Cause
Each hop deck holds 345 transistors and runs 45.5 ns, from the running old point through the
eight preset cycles and the hold to the first DIV edge after the release. The ring runs at the
2 ps maximum step for the whole run (about 22,800 time points), so a hop costs 3.5 to 6 s of
CPU a nanosecond. The 0.7 µs bias run that gives the decks their settled bias nodes takes
about 90 s, and the codes take 20 to 25 ring runs of about 5 s each.

## What was tried
The PFD and THCP (182 transistors) are left out of the hop decks, because they sit idle while
the loop is open and the bench ends at the first DIV edge after the release. The two hops run
side by side, as do the DAC runs and the bias run, and the code search measures only the bands
that the logic's rule probes, at the two inner preset codes, with at most three runs near each
point's lock VINT. None of that brings the bench under 300 s.

## Next
The preset wait is the logic's own eight REF cycles and the step is fixed at 2 ps, so the hop
decks cannot get shorter. The bias run is the one part that every tile bench repeats, and the
codes could come from fewer, longer ring runs that step VINT in one deck.
