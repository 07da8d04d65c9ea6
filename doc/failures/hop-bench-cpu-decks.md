# Hop bench CPU: where a whole-tile hop deck spends its time

## What was seen
The hop bench still takes well over its 8 CPU minutes a corner. Its three whole-tile decks of
69.6 ns took 302 to 323 s each in the CI run of commit d5e1ab3, over 900 s a corner together, so
no saving outside the decks can bring the bench to 480 s. We looked at each deck's timeline and
its ngspice figures first, then at the code search and the blocks.

| Run | bias (s) | codes (s) | blocks (s) | hop up (s) | hop down (s) | 2.0 to 2.5 GHz (s) | cpu_s |
|---|---|---|---|---|---|---|---|
| tt, commit a1104ed, as built | 54.9 | 89.5 | 118.8 | 315.1 | 324.6 | 278.7 | 1181.6 |
| tt, commit 45196a4, near rows in the code search | 53.6 | 88.1 | 119.7 | 282.5 | 285.6 | 282.2 | 1111.7 |
| ss, commit 1fe022b, as built | 55.2 | 87.3 | 121.7 | 348.4 | 350.6 | 323.9 | 1287.2 |
| ff, commit 1fe022b, as built | 61.0 | 94.2 | 121.5 | 302.3 | 301.0 | 321.0 | 1201.1 |

All are `signoff sim signoff/tileclk.toml hop --corner X` runs (schematic), one at a time, on a
machine where other benches kept a load of 2 to 5 on 8 cores, so they cost somewhat more than
alone. Commit 1fe022b runs the same bench as a1104ed. The bias column holds the pump-levels run
too. Every run gave the rows of the CI run of commit d5e1ab3: 99.804, 99.417 and 99.690% for
the shortest period and 0.224, 0.199 and 0.181 DIV2 periods for the latest restart at tt, ss
and ff. The tt decks moved by up to 12% between two runs of the same decks, which is more than
any saving below.

## Cause
A deck's CPU goes with its simulated time, and almost none of that time can go:

| Part of the deck | Time (ns) | Share |
|---|---|---|
| old point, ring enabled at 50 ps, to the hop's first REF rise | 1.1 | 1.6% |
| the logic's 8 preset cycles | 32.0 | 46.0% |
| hold cycle | 4.0 | 5.7% |
| release and the 8 REF cycles of the closed loop, to 0.6 ns past the last DIV edge | 32.5 | 46.7% |

The old point's settling is already down to the ring's first period after its enable, because
the hop begins on the first REF rise (1 ns), the earliest that the bias run's REF phase allows.
The rest is the logic's own sequence and the closing, and every CLK period of it is read.

The upward deck at tt was run again by hand with `rusage all` (commit a1104ed's deck, 271 s on
the loaded machine). ngspice took 35,050 time points, all accepted, against 34,800 that the 2 ps
maximum step sets, so the step sets the points and not the error control. It needed 3.26 Newton
iterations a point (114,588 in all, 296 of them for the operating point), and 246 of the 271 s
went to loading the 601 BSIM-CMG devices (2.15 ms an iteration, 3.6 µs a device), with 12 s in
the KLU factor and solve. A deck therefore costs about 35,000 points times 3.3 iterations times
2.15 ms, and only a longer step, a looser Newton tolerance, fewer devices or a shorter run would
lower that. The step was tried before (`doc/failures/hop-bench-cpu-closing.md`). The same deck
at `reltol=2e-3` instead of the default 1e-3 (hand run, 326 s under another load) took 113,456
iterations, only 1% fewer, and moved the first error from -9.95 to -10.08 ps and the shortest
period from 99.869 to 99.871%, so the Newton tolerance is no lever either and stays at its
default.

## What was tried
The band search of the logic reads a band only at the upper inner VPRE code, but every band it
probes was measured at both inner ends, and the lower end's run is the long one (3 to 6 s against
1 to 3 s at tt). The code search was changed to measure each probed band at the upper inner code
and two codes below it, and to add the lower inner row only to a band that a point keeps or a hop
passes through, in place of the near row, so the kept tables and therefore the codes and decks
stayed exactly as before. At tt it saved the lower runs of seven bands (about 27 s by the runs'
wall times), but each of the eleven probed bands took a near run of 1 to 3 s (24 s in all), four
of them bands that were kept later, so the codes took 88.1 s against 89.5 s. The change was taken
out again.

The bias run was tried at a 20 ps maximum step with gear integration (hand run of the tt bias
deck). It stopped with "Timestep too small" on `refin` at 1.034 ns, as trap did at 10 and 20 ps
before. At 5 ps the run takes 142,107 time points with 2.1 iterations each, and 92% of its 58 s
is device loading. At a 7.5 ps maximum step with trap it ran to the end in 35 s of wall time
against 58 s at 5 ps (hand runs beside the same benches). VBN and VBP ended within 3.5 µV of the
5 ps run, but a node inside the phase generator's NOR stack (`ph1a`) ended 8.3 mV off. The three
tt hop decks of commit a1104ed, run by hand from those nodes with the pump levels solved again,
moved e[0] by 0.59 to 0.74 ps and gave a shortest period of 99.8035% against 99.8045%
(mixed change) and a latest restart of 0.2237 DIV2 periods as before. The period row moves in
its last digit, and ss and ff were not run, so the bias run stays at 5 ps. The bench has one bias
run already, which every deck and block run of the bench starts from, so there is nothing left
to share inside it.

The blocks (118.8 s at tt) are the pump-and-PFD run (about 29 s), four THCP decks at the DIV2
leads of N = 14 and 10 (about 20 s each), four IPROP share runs (about 2 s each) and the leak
run (1 s). Of these the pump currents and the leak enter the ICP codes, and the THCP and share
runs feed only the model's e[k] beside the run. The THCP decks are the characterisation's own
sweep, and shortening them would change the model figures that the bench prints, so they were
left as they are.

## Next
The bench cannot meet 480 s while it runs three whole-tile decks through the closing at 2 ps.
The choices are the ones named before: the closing on fewer hops, or a budget that covers three
decks of about 310 s each in CI, plus about 280 s for the bias, codes and blocks.
