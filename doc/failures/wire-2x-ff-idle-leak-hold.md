# Idle leak hold too short at ff with doubled wire loads

## What was seen
In `make margins` on commit 73783b7 (schematic, ff, wire_scale 2) the model, mismatch, loop, hop
and logic benches stopped while measuring their blocks, each with the same message:

```
at VINT 0.3402 V the leak still moved by 0.0145 nA over the second half of its hold
```

The deck is the idle leak of `blocks.leak`. It holds VINT with a source at the VINT of the lower
inner code, the middle code and the upper inner code (0.2438, 0.3402 and 0.4404 V at ff) for
`LEAK_HOLD` = 5 µs each, and a hold fails when its current moves by more than 10 pA, or 1% of
itself, over its second half. No figure of these benches was printed at ff, so every row they
judge has no value there.

We reran that deck from the run's ff folder with other holds (`blocks.leak_deck`, schematic,
VBN 0.2927 V and VBP 0.4136 V as the run measured them at wire_scale 2, gear, 20 ns maximum step).

| wire_scale | Hold | Current at 0.3402 V, half and end of hold | Moved over the second half | Worst leak | CPU |
|---|---|---|---|---|---|
| 2 | 5 µs | −0.1403, −0.1258 nA | 14.5 pA (fails) | none | 4.3 s |
| 2 | 7.5 µs | −0.1294, −0.1249 nA | 4.5 pA | 0.3390 nA | 2.6 s |
| 2 | 10 µs | −0.1258, −0.1239 nA | 1.9 pA | 0.3399 nA | 6.3 s |
| 1 | 5 µs | −0.1340, −0.1240 nA | 10.0 pA (fails) | none | 3.1 s |
| 1 | 10 µs | −0.1248, −0.1222 nA | 2.7 pA | 0.3399 nA | 3.2 s |

The holds at 0.2438 and 0.4404 V moved by 5.3 pA at most in every case. The wire_scale 1 rows
use the bias levels of the doubled run, so they stand close to, but not exactly on, the CI decks.
The CPU figures come from a machine shared with other runs.

## Cause
After the step from 0.2438 to 0.3402 V the nodes behind the pump's off switches recharge through
the 1 GΩ bleeds on a few femtofarads, with a time constant near 1 µs (note "UP and DN T-switches:
the legs' nodes float on picoamps"). Every leg node carries its own wire capacitor, so doubling
the wire loads lengthens that time constant, and the middle hold ends with 14.5 pA still to go.
The same deck at wire_scale 1 sits right at the 10 pA tolerance, so the 5 µs hold had no margin
at ff to begin with. The leak itself does not move. The worst hold (0.4404 V), which the model
takes as its CINT leak, reads 0.340 nA either way.

## Fix
A hold of 10 µs settles every level to 2.7 pA or less at both wire loads and leaves the worst
leak unchanged to 0.1 pA, for about 2 s more CPU a deck. `LEAK_HOLD` is now 10 µs, for every
bench that measures the blocks and for the vpre bench's idle leak, because the 5 µs hold sat on
its tolerance at ff with nominal wire loads too. `make margins` was run again with it.
