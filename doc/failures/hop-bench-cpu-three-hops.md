# Hop bench with three hops still over its 5 CPU minutes

## What was tried
The hop bench gained a third hop, 2.0 to 2.5 GHz, whose band change closes some bank bits and
opens others at every corner, so its runs grew from two hop decks to three and its code search
from three points to four. To pay for that we tried to make each part cheaper without losing a
CLK period from the running old point to the divider's release.

The first step attempts were hand runs of the tt hop deck from 2.5 to 3.5 GHz that the bench
had written (`signoff sim signoff/tileclk.toml hop --corner tt`, schematic, commit ed07009), on
a machine that other benches kept loaded. The 2 and 4 ps runs went side by side and the 3 ps run
beside the bias runs, so their CPU figures are rough.

| Change | CPU | Against the 2 ps run |
|---|---|---|
| maximum step 2 ps (as built) | 270.8 s | |
| maximum step 4 ps | 162.5 s | one period 3.96 ps longer, at the band change, 0.45 ps rms over all 119 |
| maximum step 3 ps | 163.9 s | one period 1.41 ps longer, at the band change, 0.15 ps rms, shortest period 100.35% against 100.29% |
| bias run at a 10 or 20 ps maximum step | | stops with "Timestep too small" on `refin` at 1.03 ns |
| bias run shorter than 0.7 µs | | VBN at tt is 0.3220 V at 0.4 µs, 0.3225 V at 0.5 µs and 0.32275 V at 0.69 µs, still moving by 0.2 mV in 100 ns at 0.5 µs |

The ring runs steady from its second period after EN, so the hop now begins on the first REF
rise (1 ns) with the ring enabled at 50 ps and the divider released at 0.6 ns. Each deck runs
41.6 ns instead of 45.6 ns.

## What was seen
The whole bench was then run at 3 ps with the early start and the third hop
(`signoff sim signoff/tileclk.toml hop`, schematic, commit 21f73b9 at tt and ss, and commit
6e0352b at ff, which runs a deck that stops on a short time step again at 2 ps).

| Corner | bias (s) | codes (s) | up (s) | down (s) | 2.0 to 2.5 GHz (s) | cpu_s |
|---|---|---|---|---|---|---|
| tt | 98.2 | 156.6 | 171.1 | 164.7 | 119.7 | 710.3 |
| ss | 107.5 | 194.7 | 169.3 | 179.0 | 132.5 | 782.9 |
| ff | 104.5 | 208.0 | 257.2 | 335.2 | 338.1 | 1243.1 |

At ff the 3 ps down deck stopped with "Timestep too small" at 19.59 ns on `xtile.xcp.nbias`,
and the 2.0 to 2.5 GHz deck stopped as well, so both ran twice. The earlier bench took 671.6 s
at tt on the same machine an hour before, with 222.4 and 224.8 s for its two decks at 2 ps.

Back at 2 ps with the early start (commit c2859dd, same command) the bench took:

| Corner | bias (s) | codes (s) | up (s) | down (s) | 2.0 to 2.5 GHz (s) | cpu_s |
|---|---|---|---|---|---|---|
| tt | 92.0 | 148.5 | 204.7 | 208.6 | 196.4 | 850.2 |
| ss | 88.5 | 133.9 | 148.6 | 148.7 | 169.3 | 689.1 |
| ff | 100.9 | 146.3 | 173.8 | 196.3 | 165.9 | 783.2 |

The load from other benches moved a deck by a third between runs (the ss decks at 2 ps cost
less than the same decks at 3 ps an hour earlier), so these figures bound the bench only
roughly. It stays well over 300 s at every corner.

## Cause
A hop deck holds 345 transistors for about 41 ns, 36 ns of which are the logic's own nine
cycles, and every device is evaluated at every time point whether it switches or not. The
band search measures every band it probes at both inner preset codes, and the lower code's
run is the long one (3.4 to 7.1 ns at tt, 55 of the 99 ns of ring runs). The bias run cannot
take a longer step and must run 0.7 µs. A step that passes at one corner gives no margin at
another, as the settling deck showed too.

## Fix and next
The decks are back at 2 ps and keep the early start. The rest needs a change outside the hop
bench: a bias settling run shared by the tile benches, or a band search that measures the
lower inner code only for the band it keeps.
