# Hop bench over its 5 CPU minutes a corner

## What was seen
The hop bench runs the bias settling run, the DAC and ring runs for the points' codes, and the
two hop decks, one ngspice each. Its `cpu_s` is over the 300 s that each new bench may take.

| Corner | bias (s) | codes (s) | hop up (s) | hop down (s) | cpu_s |
|---|---|---|---|---|---|
| tt | 76.3 | 80.2 | 159.7 | 169.3 | 485.6 |
| ss | 83.6 | 81.7 | 203.7 | 195.5 | 564.4 |
| ff | 97.7 | 123.7 | 201.7 | 221.8 | 644.8 |

These are `signoff sim signoff/tileclk.toml hop` runs (schematic) of commit ecb77cc's bench on a
machine shared with other benches, where a run costs 30 to 45% more CPU than alone. An earlier
run of the same tt deck on a busier machine took 633.8 s. A first cut that stopped 1 ns after
the release, 4.4 ns a hop shorter, took 465.2 s at tt.

## Cause
Each hop deck holds 345 transistors and runs 45.5 ns, from the running old point through the
eight preset cycles and the hold to the first DIV edge after the release. The ring runs at the
2 ps maximum step for the whole run (about 22,800 time points), so a hop costs 3.5 to 5 s of
CPU a nanosecond. The 0.7 µs bias run that gives the decks their settled bias nodes takes
76 to 98 s, and the codes take 20 to 25 ring runs of 4 to 5 s each.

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
