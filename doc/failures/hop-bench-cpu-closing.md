# Hop bench through the closing over its 8 CPU minutes

## What was seen
The hop bench now keeps the PFD, the THCP and the pump in every hop deck and runs 8 REF
cycles of the closed loop past the divider's release. It also measures the blocks that the
ICP codes and the model's hop need (pump and PFD, the THCP at two DIV2 leads, the ring's share
of IPROP at both new points, the CINT leak). Its `cpu_s` is well over the 480 s a corner that
it may take.

| Run | bias (s) | codes (s) | blocks (s) | hop up (s) | hop down (s) | 2.0 to 2.5 GHz (s) | cpu_s |
|---|---|---|---|---|---|---|---|
| commit cb11d58, deck to the release | 50.1 | 81.4 | | 117.4 | 121.5 | 113.3 | 483.7 |
| commit 718e90f, deck through the closing | 55.1 | 95.5 | 123.9 | 303.9 | 308.8 | 333.4 | 1220.7 |

Both are `signoff sim signoff/tileclk.toml hop --corner tt` runs (schematic) on a machine that
other benches kept busy, the second with a load of 5 to 9 on 8 cores, so both cost more than
alone. The first run took about what the CI run of the same commit took alone (454 to 470 s),
so the load mainly inflates the second. The `pump_levels` part (0.1 s) is left out of the table.

## Cause
A hop deck now holds the whole tile, 601 transistors against 419 without the PFD and THCP, for
69.6 ns against 41.6 ns, at the 2 ps maximum step. Its CPU goes with devices times simulated
time, so each deck costs 2.4 times what it did, about 270 s alone at tt. The three decks alone
are then about 800 s. The blocks cost about 120 s, of which the four THCP decks take about
95 s and the PFD-and-pump deck about 29 s, and the OR band of the mixed change (band 15 at tt)
adds two ring runs to the codes.

## What was tried
To drop the 0.7 µs bias run, the bias cell was solved as an operating point with its
switched-capacitor resistor replaced by its ideal value of 25 kΩ (1/(Cs·fREF) at tt), by hand on
the cells of the hop bench at commit cb11d58. It gave VBN = 0.32323 V and a source node of
61.76 mV, against 0.32275 V and 62.49 mV at the end of the bias run, because the switched
resistor reads about 1.2% above its ideal value. VBN would then start 0.48 mV off and drift
back over the bias loop's recovery of about 400 ns, all through the deck, so the bias run stays.

## Next
No saving outside the decks brings the bench near 480 s. A longer maximum step was not tried
again here, because at 3 ps two of the three decks at ff stopped on a short time step
(doc/failures/hop-bench-cpu-three-hops.md). The choices left are the closing on fewer hops
(the upward hop, where the restart lands latest, and the mixed change), or a budget for this
bench that covers three whole-tile decks.
