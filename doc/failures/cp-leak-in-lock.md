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
Four ways were tried, the first on a copy of the pump netlist of commit a72dd67 and the rest on
that of commit a1104ed. Hand runs read the locked leak with `blocks.locked_leak` as the vpre bench
does, and the zero offset without mismatch with `blocks.pump_zero` as the model bench does, with
VBN and VBP from the model bench's run of commit a1104ed at tt (0.3227 and 0.3492 V) and from `blocks.bias` at
ss (0.3605 and 0.2760 V) and ff (0.2926 and 0.4136 V). All are schematic figures.

### 1. Each bit's whole switch gated by its code bit (not kept)
Each bit's switch halves and hold were driven from a gate of their own: a NAND of UP and ICPk on
the UP side and a NOR of DNB and the inverted code bit on the DN side, placed after the other
lines so that the mismatch bench's line order holds. An unused leg's switch then stays off and
its tee stays held.

| Run | as built | gated |
|---|---|---|
| leak, tt, code 1, 0.45 V (nA) | 5.22 | 0.67 |
| leak, tt, code 1, 0.198 V (nA) | −16.60 | −0.55 |
| leak, tt, code 15, 0.198 V (nA) | −2.14 | −2.14 |
| leak, ss, code 14, 0.393 V (nA) | 4.55 | 0.84 |
| leak, ss, code 1, 0.183 V (nA) | −44.64 | −0.59 |
| zero offset, tt, code 8, 0.398 V (ps) | 0.08 | 6.04 |
| zero offset, ss, code 8, 0.393 V (ps) | 10.59 | 9.70 |
| zero offset, ff, code 8, 0.436 V (ps) | −3.95 | 5.15 |

The offsets as built repeat the CI run of commit d16ac68 within 0.25 ps. Two more inverters
after each UP-side NAND gave 6.53, 10.93 and 5.37 ps. The gates add 32 transistors that switch
every cycle in every tile deck.

The shift does not come from the unused legs' charge, as was first thought. In the zero runs
(tt, code 8, VINT 0.3976 V) the unused legs' tops carry under 0.005 fC a cycle, both as built
and gated, while the used bit 3 top's charge on the UP pulse falls by 0.04 fC with the gates,
which is the 6 ps. The gates change how the used switches are driven. Their size moves the
offset but does not bring it back: NAND and NOR of 2 and 4 fins on bit 3 gave 6.10 ps, of 4
fins 7.06 ps and of 8 and 16 fins 9.43 ps, against 0.95 ps as built on the same deck.

### 2. Inner switch halves of the unused bits held off (taken out after CI)
An unused leg's sw node moves only because its inner switch half joins it to the tee. With the
inner halves of the unused bits tied off at the rail in a hand netlist, and everything else as
built, the leak at tt and code 1 fell to −0.54 nA at 0.198 V and 0.67 nA at 0.45 V, and the zero
offset at code 8 stayed at 0.92 ps (0.95 as built). The outer halves and holds still follow UPB
and DN, so the PFD's outputs keep their loads and edges.

In the netlist each inner half takes UPB or DN through a pass gate that its code bit opens, and
a one-fin device holds an unused bit's inner half off. That is 24 transistors whose gates sit on
the static code lines. The pass gates add their own resistance to the used switches' gates, and
the size of the DN pass gates against the UP ones trims the offset (tt, code 8 and 10, VINT
0.3976 V):

| Pass gate fins, UP bits 0 to 3 / DN bits 0 to 3 | code 8 (ps) | code 10 (ps) |
|---|---|---|
| as built, no pass gates | 0.95 | 1.21 (model bench) |
| 1, 2, 4, 8 / 1, 2, 4, 8 | −0.65 | −1.49 |
| 2, 4, 8, 16 / 2, 4, 8, 16 | −3.67 | −5.34 |
| 1, 2, 4, 8 / 2, 4, 8, 16 | −5.58 | −7.56 |
| 2, 4, 8, 16 / 1, 2, 4, 8 | 1.56 | 1.25 |
| 1, 2, 4, 8 / 1, 1, 2, 4 (chosen) | 1.45 | 0.86 |

The chosen sizes at each corner, at the points' codes and near their lock VINT:

| Zero offset (ps) | as built | pass gates |
|---|---|---|
| tt, code 9, 0.4094 V | 1.50 | 1.26 |
| tt, code 9, 0.4177 V | 1.55 | 1.31 |
| tt, code 10, 0.4112 V | 1.33 | 0.90 |
| tt, code 10, 0.3976 V | 1.21 (model bench) | 0.86 |
| ss, code 14, 0.393 V | 5.65 | 1.34 |
| ss, code 15, 0.393 V | 4.89 | 0.31 |
| ff, code 8, 0.436 V | −2.53 | −0.70 |
| ff, code 9, 0.436 V | −2.27 | −0.12 |
| ss, code 8, 0.393 V | 11.19 | 4.51 |

The model bench (`signoff sim signoff/tileclk.toml model --corner X`, schematic) reads the
offset at each point's own code and lock VINT. The tt and ss runs are on commit b52ae9f, whose
sw bleeds end on mid (attempt 3), and the ff run is on the pass-gate netlist of commit 99f5f5b. The
bleeds' ends moved the offset by 0.02 ps in the hand runs. The figures as built are those the
pump offset row carries (commits 9280823 and 488821c) and, at tt, a run of commit a1104ed.

| Zero offset (ps) | N = 8 | 10 | 12 | 14 | 16 | code 8, 4 GHz VINT |
|---|---|---|---|---|---|---|
| tt, as built | 1.50 | 1.45 | 1.63 | 1.33 | 1.21 | −0.09 |
| tt, pass gates | 1.28 | 1.27 | 1.31 | 0.91 | 0.87 | −0.13 |
| ss, pass gates | 0.16 | 0.37 | 0.32 | −0.10 | 0.28 | 3.49 |
| ff, pass gates | −0.68 | −0.69 | −0.70 | −0.72 | −0.00 | −2.87 |

As built the bench read 3.43 to 4.88 ps at ss and −2.26 to −2.67 ps at ff at the points, and
10.51 and −4.19 ps at code 8. The points run codes 9 and 10 at tt, 14 and 15 at ss and 8 and 9
at ff, as before. The other model rows moved by 0.02 MHz of bandwidth, 0.11° of phase margin and
0.00002 of Ki at most, and the model's idle leak (`cint_leak_na`) read 0.220, 0.242 and 0.292 nA
(0.183 nA at tt as built).

### 3. Bleeds chained from sw to mid to VINT (not kept)
With the sw bleeds taken to their own mid instead of VINT, only the eight mid bleeds reach VINT.
With the pass gates of attempt 2 (sizes 1, 2, 4, 8 on both sides) the leak at tt and code 15 fell
from −2.14 to −1.04 nA at 0.198 V and from 1.89 to 1.03 nA at 0.45 V, and the zero offset moved
by 0.02 ps. On commit b52ae9f the vpre bench read `vint_leak` 1.04, 1.32 and 1.53 nA at tt, ss
and ff, all at code 15, with the code-1 readings at 0.27 to 0.82 nA. Its idle leak deck at ff
still settled (7.7 pA at most over the second half of a hold, by hand, against 3.1 pA as built
and the 10 pA limit), but the model bench at ff stopped in its own idle leak deck, whose hold at
0.3402 V moved by 23.6 pA. The same deck by hand moved by 7.1 pA with the pass gates and the
bleeds to VINT, and by 8.2 pA as built, so the bleeds went back to VINT.

### 4. Mid bleeds of 2.5 GΩ (not kept)
With the chain and 2.5 GΩ mid bleeds the leak in lock met 1 nA everywhere (`signoff sim
signoff/tileclk.toml vpre --corner X` on commit e066c47, and hand runs at ff): 0.53 nA at tt,
0.90 nA at ss and 0.72 nA at ff, all at code 15. But the vpre bench at ff stopped in its idle leak
deck, whose hold at 0.3368 V still moved by 11.9 pA over its second half. Sw bleeds of 250 MΩ
to mid did not help (12.8 pA at 0.3642 V). The holds' length and limit are shared with the
model's leak, and the settling of the idle leg nodes is what the 1 GΩ bleeds were chosen for
(the note "UP and DN T-switches: the legs' nodes float on picoamps", Fix).

## Result
The pass gates of attempt 2, with every bleed on VINT as before, went through a whole CI run
and were then taken out. The vpre bench on commit 99f5f5b (`signoff sim signoff/tileclk.toml vpre --corner X`, schematic):

| Leak out of CINT (nA) | tt | ss | ff |
|---|---|---|---|
| code 1, low end of the span | −0.54 | −0.63 | −0.78 |
| code 1, high end | 0.67 | 1.03 | 0.92 |
| code 15, low end | −2.14 | −1.79 | −3.11 |
| code 15, high end | 1.90 | 2.05 | 2.50 |
| idle pump, worst over the span | 0.24 | 0.66 | 0.38 |

The unused legs' part is gone. What is left runs through the used legs' bleeds, so
`vint_leak` is 2.14, 2.05 and 3.11 nA against 1 nA, from 16.60, 44.64 and 8.39 nA. The DAC's
rows and the release step moved by 0.0001 LSB and 0.0001 mV at most.

The mend adds 24 transistors and eight wire loads to the pump. Their gates sit on the static
code lines, but the pass gates carry every UP and DN edge. A 50 ns run of the hop bench's up deck
(the deck of the CI run of commit d5e1ab3 at tt, with this branch's cells of commit b52ae9f,
through the loop's release at 37 ns) took 232.9 s of CPU as built and 244.7 s with the mend (5%
more). The two ran side by side on a loaded machine, so both figures are above what CI would give.

The pump bench on commit 99f5f5b (`signoff sim signoff/tileclk.toml pump --corner tt`, code 8,
VINT 0.325 V, schematic) read the zero offset as −3.78 ps without mismatch and −9.17 ps worst
over seeds 1 to 10 of 15 mV (mean −1.60 ps, sigma 4.90 ps), against −4.16 and −9.66 ps (sigma
4.80 ps) on commit 8e33ee1. The bench took 796.8 s of CPU beside other jobs.

The CI run of commit 7411182 (clean clone, alone on the machine, schematic) held the pass
gates. Its vpre bench read `vint_leak` 2.138, 2.046 and 3.108 nA, as above. But its loop bench
read the whole transistor loop's settled error at ss as 3.646 ps, where the model, on the pump
zero that its short deck reads at the point's code 15 and lock VINT (0.29 ps), settled at
0.295 ps, so `static_error` at ss rose to 3.351 ps against its 2 ps (1.057 ps at tt and 0.467 ps
at ff). Without the pass gates the same comparison read 6.2 against 4.88 ps (1.317 ps). The
pass gates moved the pump's zero in the short deck by 4.6 ps but in the closed loop by only
2.55 ps, so the deck, which reads each cycle's charge one cycle after the one before it, no
longer stands for the pump in steady lock. A met row may not be lost to the leak, so the pump
went back to the netlist of commit a1104ed, and the leak row keeps the figures read without
the pass gates.

## Next
The code-15 part runs through the used legs' bleeds, whose nodes sit up to 0.3 V from VINT
between pulses, and every way of weakening them so far has slowed the idle leg nodes past the
5 µs holds. A bleed that does not end on VINT, for example one between a bit's source and sink
mids, would carry a loop current that returns to VINT through the tops, but it leaves each
mid's level to the tops' channels, which is where the operating points failed before.

The pass gates come back only with a zero-offset reading that holds in steady lock, for
example each error held for enough cycles that every leg node repeats, and with `static_error`
met on the loop bench at every corner.
