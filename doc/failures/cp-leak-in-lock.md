# Leak on CINT in lock: unused legs and bleeds

## What was seen
The vpre bench used to read the leak with UP and DN held off for 5 µs, so every leg node had
settled at VINT. It now runs the PFD into the pump at zero error with VINT held by a source, for
32 REF cycles at ICP codes 1 and 15 and at both ends of the leak span. The leak is the cycle mean
of what enters VINT by any path but the channels of the used legs' tops, whose drain currents
are saved and subtracted, so the pump's pulses and the recovery of its used legs fall outside it
(`tileclk/blocks.py`, `locked_readings`). Runs of `signoff sim signoff/tileclk.toml vpre --corner X`
on commit f54de42, schematic:

| Leak out of CINT (nA) | tt | ss | ff |
|---|---|---|---|
| code 1, low end of the span | −16.60 | −44.64 | −8.39 |
| code 1, high end | 5.22 | 30.13 | 2.33 |
| code 15, low end | −2.14 | −1.77 | −3.11 |
| code 15, high end | 1.89 | 2.02 | 2.50 |
| idle pump, worst over the span (as before) | 0.24 | 0.66 | 0.38 |

The span is 0.198 to 0.450 V at tt, 0.183 to 0.450 V at ss and 0.2 to 0.474 V at ff. The same
reading by hand at the points' codes and the 4 GHz point's VINT and VPRE code, with VBN at the
bias cell's level from the model bench, gave 0.94 and 0.90 nA at tt (codes 9 and 10, 0.398 V),
4.55 and 1.06 nA at ss (codes 14 and 15, 0.393 V) and 1.00 and 1.23 nA at ff (codes 8 and 9,
0.436 V).

In every run the current into VINT between pulses is far larger than the leak: the used legs'
mids discharge through their tops for the whole cycle, and at ss for tens of nanoseconds after
the last pulse. Over the last nanosecond of each cycle 21.6 nA still left VINT at ss, code 14,
0.393 V, nearly all of it that recovery, which is the pump's own charge at zero error.

## Cause
Hand runs of the bench's tt deck with the bleeds' currents and the tops' drain currents saved,
and once with 0 V sources in every VINT connection of the pump, split the leak by path:

| Path (nA out of CINT) | code 1, 0.45 V | code 15, 0.198 V |
|---|---|---|
| channels of the unused legs' tops | 4.21 | none |
| the sixteen bleeds | 0.83 | −2.16 |
| preset switch and its dummies | 0.17 | 0.01 |

An unused leg's UP or DN switch still follows the PFD. Each pulse joins its sw node to the tee,
which its hold device has pulled to the far rail, so sw is pulled away from VINT every cycle.
An unused source leg's cascode, whose gates sit on pbias (0.41 V at tt, close to VINT), then
draws from VINT into sw, and at low VINT an unused sink leg's cascode feeds VINT from its raised
sw. At ss a single unused unit (code 14) gives about 3.5 nA. A used leg's mid and sw sit 0.1 to
0.3 V from VINT between pulses, so its bleeds carry up to 0.3 nA each. With the bleeds raised to
100 GΩ (hand run, code 1, 0.45 V, tt) the leak fell only from 5.43 to 4.90 nA, and with the
tees held at the preset's mid-supply node instead of the rails it did not fall at all (5.40 nA).

## What was tried
Each bit's switch halves and hold were driven from a gate of their own, on a copy of the pump
netlist of commit a72dd67: a NAND of UP and ICPk on the UP side and a NOR of DNB and the inverted
code bit on the DN side, placed after the other lines so that the mismatch bench's line order
holds. An unused leg's switch then stays off and its tee stays held. Hand runs of the locked
reading (`blocks.locked_leak`, VBN at the bias cell's level) and of the model bench's offset run
(`blocks.pump`, code 8, no mismatch, at the 4 GHz point's VINT) gave:

| Run | as built | gated |
|---|---|---|
| leak, tt, code 1, 0.45 V (nA) | 5.22 | 0.67 |
| leak, tt, code 1, 0.198 V (nA) | −16.60 | −0.55 |
| leak, tt, code 15, 0.198 V (nA) | −2.14 | −2.14 |
| leak, ss, code 14, 0.393 V (nA) | 4.55 | 0.84 |
| leak, ss, code 1, 0.183 V (nA) | −44.64 | −0.59 |
| zero offset, tt, 0.398 V (ps) | 0.08 | 6.04 |
| zero offset, ss, 0.393 V (ps) | 10.59 | 9.70 |
| zero offset, ff, 0.436 V (ps) | −3.95 | 5.15 |

The offsets as built repeat the CI run of commit d16ac68 within 0.25 ps. Two more inverters
after each UP-side NAND, which put the UP switches one stage behind the DN switches as before,
gave 6.53, 10.93 and 5.37 ps, so the shift does not come from the DN path's extra stage. It is
the unused legs' own charge, which the pump as built puts on CINT at every pulse and which had
partly cancelled the offset at tt and ff. The gates also add 32 transistors that switch every
cycle in every tile deck.

## Fix
Not made, because the gated pump moves the zero offset at tt and ff away from zero by 6 and 9 ps.
The unused legs' leak goes only if their switches stop following UP and DN, so a change of that
kind has to come with its own offset trim, and the pump bench over ten seeds and the whole-tile
decks' CPU have to be run on it. Larger bleeds would take the code-15 part from about 2 nA to a
tenth of that, but the idle leak holds would then need about 50 µs to settle
(`cp-switch-tee-floating-legs.md`), and the tile decks' operating points were found with the
1 GΩ bleeds only (`cp-leg-holds-vint.md`).
