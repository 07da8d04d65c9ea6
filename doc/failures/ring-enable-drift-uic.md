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
with those nodes held and the internal nodes start where they belong. VBN then stays within
0.3 µV of the bias run's value through the enable, and the ring settles to within 0.01% of its
final frequency in about 15 ns (four REF cycles). The loop bench's tile decks start the same
way as the failing deck, so their presets are measured during the kick.
