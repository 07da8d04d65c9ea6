# Hop bench through the closing over its 8 CPU minutes

## What was seen
The hop bench now keeps the PFD, the THCP and the pump in every hop deck and runs 8 REF
cycles of the closed loop past the divider's release. It also measures the blocks that the
ICP codes and the model's hop need (pump and PFD, the THCP at two DIV2 leads, the ring's share
of IPROP at both new points, the CINT leak). Its `cpu_s` is well over the 480 s a corner that
it may take.

| Run | bias (s) | codes (s) | blocks (s) | hop up (s) | hop down (s) | 2.0 to 2.5 GHz (s) | cpu_s |
|---|---|---|---|---|---|---|---|
| tt, commit cb11d58, deck to the release | 50.2 | 81.4 | | 117.4 | 121.5 | 113.3 | 483.7 |
| tt, commit 718e90f, deck through the closing | 55.2 | 95.5 | 123.9 | 303.9 | 308.8 | 333.4 | 1220.7 |
| tt, commit acf6f70 | 64.7 | 141.3 | 137.8 | 313.0 | 326.3 | 320.8 | 1303.9 |
| ss, commit 5e889c8 | 52.6 | 102.6 | 162.4 | 354.1 | 355.8 | 342.4 | 1369.9 |
| ff, commit 5e889c8 | 53.7 | 118.5 | 153.1 | 362.7 | 357.4 | 351.0 | 1396.4 |

All are `signoff sim signoff/tileclk.toml hop --corner X` runs (schematic) on a machine that
other benches kept busy, with ss and ff side by side, so all cost more than alone. The bias
column holds the pump-levels run too (0.1 to 0.3 s), so each row adds up to its `cpu_s`. The
first run took about what the CI run of the same commit took alone (454 to 470 s), and the
others ran under a load of 5 to 17 on 8 cores. Commits 718e90f, 5e889c8 and acf6f70 run the
same decks and blocks.

## Cause
A hop deck now holds the whole tile, 601 transistors against 419 without the PFD and THCP, for
69.6 ns against 41.6 ns, at the 2 ps maximum step. Its CPU goes with devices times simulated
time, so each deck costs about 2.4 times what it did. The first run above cost about what CI
did alone, so a deck through the closing takes about 280 s alone at tt, and the three decks
alone about 850 s. The blocks cost 124 to 162 s in these runs. By the wall times of the tt run
of commit 718e90f, the four THCP decks take about 95 s of that and the PFD-and-pump deck about
29 s. The OR band of the mixed change (band 15 at tt) adds two ring runs to the codes.

## What was tried
To drop the 0.7 µs bias run, the bias cell was solved as an operating point with its
switched-capacitor resistor replaced by its ideal value of 25 kΩ (1/(Cs·fREF) at tt), by hand on
the cells of the hop bench at commit cb11d58. It gave VBN = 0.32323 V and a source node of
61.76 mV, against 0.32275 V and 62.49 mV at the end of the bias run, because the switched
resistor reads about 1.2% above its ideal value. VBN would then start 0.48 mV off and drift
back over the bias loop's recovery of about 400 ns, all through the deck, so the bias run stays.

The ff upward and downward decks of commit 5e889c8 were run again by hand at a 2.5 ps maximum
step, side by side beside other benches. Both ran to the end (at 3 ps two of three ff decks
had stopped on a short time step, doc/failures/hop-bench-cpu-three-hops.md). Every CLK period
stayed within 0.25 ps of the 2 ps run (0.08 ps rms), but the phase drifted over the 37 ns
before the release, so e[0] moved by 2.6 and 8.0 ps. The decks took 296.6 and 324.3 s against
362.7 and 357.4 s at 2 ps in the bench run, which ran under a heavier load, so the step saves
at most 9 to 18%. The decks stay at 2 ps.

## Next
No saving outside the decks brings the bench near 480 s, and the step saves little. The choices
left are the closing on fewer hops (the upward hop of DR-31 and the mixed change), or a budget
for this bench that covers three whole-tile decks.
