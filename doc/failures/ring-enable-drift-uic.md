# Ring drift after enable came from the deck's uic start

In the first closed transistor loop VINT climbed for the whole 350 ns run, as if the ring slowed
for hundreds of nanoseconds after its enable. We reproduced it on a deck of refbuf, bias, V2I,
ring, div2 and outbuf, started with `uic` from the settled bias nodes the way the loop bench
starts its tile decks, with the ring enabled 20 ps after the REF fall at 3 ns (band 3, VINT
0.351 V, tt, schematic, 4 ps maximum step). The ring fell from 3.9927 GHz at 4 ns after enable
to 3.9903 GHz at 20 ns (−0.06%), and was still falling.

## Cause

VBN read 0.2 mV above its settled value on the very first time point, well before the ring was
enabled, and then decayed through the 50 kΩ and 1 pF filter (about 50 ns at tt). The bias core
moved too (its PMOS gate line rose by 0.04 mV and took about 400 ns to return). The ring tracks
VBN at about 1.2% a millivolt through the V2I base current, which accounts for the whole drift.

The kick is a start-up effect of the simulation, not of the ring. Every BSIM-CMG instance has an
internal drain node that an `.ic` cannot reach (ngspice answers "IC on non-existent node"). With
`uic` those nodes start at 0 V, and on the first step the intrinsic gate-drain charge of every
device gated on VBN, and of the bias core's own devices, lands on those lines. Setting every
named node from a settled run, with the ring held, still gave the same 0.2 mV.

With the ring enabled 600 ns into the same deck, after the kick had decayed, the frequency
stayed within 0.002% from 4 to 56 ns after enable. The enable itself moves VBN by less than
10 µV.

## Fix

The enable bench drops `uic` and keeps the `.ic` values, so ngspice solves an operating point
with those nodes held and the internal nodes start where they belong. VBN then starts within
1 µV of the bias run's value and moves by at most 4 µV from 20 ns to 1 µs after the enable. The same change on a copy of the loop bench's
tile deck at ss (band 3, VINT 0.295 V) converged at the operating point with every block in
place, dividers included, and VBN started within 0.1 µV of the bias run instead of 0.14 mV
above it.

| Corner | `uic` start, 20 to 300 ns after enable | operating-point start, 20 ns to 1 µs (enable bench) |
|---|---|---|
| tt | −0.162% | −0.0021% |
| ss | −0.038% | −0.0009% |
| ff | −0.252% | −0.0057% |

Both columns are schematic runs of the same deck at 4 ps, with the band and VINT that the
enable bench found for 4 GHz. The `uic` column stops at 300 ns to save CPU, and by then the
frequency moved by at most 0.005% in the last 100 ns at every corner.

## What is left

With a settled VBN the ring still moves by −0.007% (tt), −0.012% (ss) and −0.002% (ff) in the
first 20 ns after enable, and at ff it creeps down by another 0.006% by 1 µs. The band
capacitors of the bits that are off explain it. While EN is low, half of the outputs are held
high, and the floating node between such a capacitor and its open switch sits near 0 V. Once
the ring runs, that node swings about 0.2 V below ground, the switch conducts on every low half
cycle and pumps the node up until its minimum sits near −13 mV, like the nodes whose outputs
were held low. The pumping slows as the switch falls into weak inversion, so it takes hundreds
of nanoseconds at ff (one such node at ff went from −190 mV to −111 mV at its minimum in the
first 100 ns). Precharging those nodes while EN is low would remove it. At 60 ppm or less after
20 ns it is below the 100 ppm to which the loop bench trims VINT, so the ring was left as it is.
