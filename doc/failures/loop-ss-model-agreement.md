# Model misses the whole loop at ss by 30% of its step

## What was seen
`signoff sim signoff/tileclk.toml loop --corner ss` (schematic, wire_scale 1) runs the whole
transistor loop from band 0 at VPRE code 55 and ICP code 15 with a first error of 99.62 ps. The
model from the same VINT and first error missed it by 29.56% of that error over the first 60
cycles in the CI run of commit d5e1ab3 and again on commit a1104ed, against the 20% of
`model_agreement` (30.97% on commit a1e6dd7, before the model held the pump's zero offset). On
transistors the error fell by 8.5 to 8.8 ps a cycle from the very first cycle and reached its
least, −27.7 ps, at cycle 25. The model first fell by 3.7 ps, then by 16.7 ps, slowing to 13 ps a
cycle by cycle 5, and reached −40.7 ps at cycle 20. At tt the same comparison reads 12.28% (CI
and commit a1104ed).

## Cause
The THCP does not clip. A deck of the THCP into the V2I and the loaded transistor ring (band 0,
VINT held at the model's lock point of 0.3922 V, ss, schematic) with DIV 99.5 ps late in every
cycle put 7.40 fC a cycle on IPROP, against 0.80 fC at zero error and 7.65 fC in the model, whose
13.89 µA limit lies far above the 3.8 µA of that pulse. The ring took 0.0373 more cycles
a REF period than in the same deck at zero error, which is 9.31 ps of DIV correction a cycle, or a
large-signal Kp of 0.0934 against the model's 0.1077.

Most of the miss comes from the ring table. The characterisation reads each ring point 0.8 ns
after EN rises, and the ring is still slowing then. Behind every band bit that is off, the node
between capacitor and switch floats, and the operating point with EN low leaves it at 0 V. Behind
the four outputs that the enable hold keeps high, those capacitors start charged to VDD, and the
running ring pumps that charge off through the switches over about 10 ns. Band 0 has all its bits
off, so it moves the most. Ring decks of the characterisation (schematic, commit a1104ed) read:

| Corner, band, VINT | table run, 0.8 ns after EN | same deck, 12 ns after EN | switch nodes started at VDD |
|---|---|---|---|
| ss, band 0, 0.3928 V | 4.00171 GHz | 3.99748 GHz | 3.99704 GHz |
| ss, band 0, 0.3925 V | 4.00142 GHz | | 3.99552 GHz |
| tt, band 0, 0.3949 V | 3.96898 GHz | | 3.96657 GHz |

With the switch nodes started at VDD the frequency stayed at 3.99715 GHz from 1 ns to 13 ns
after EN (ss, 0.3928 V). At ff, band 1 at 0.4368 V read 3.99946 GHz over its first three cycles
after 0.8 ns and 3.99831 GHz at 12 ns. The table is 0.147% fast at ss around the 4 GHz point,
0.061% at tt and about 0.03% at ff. The transistor loop's own ring had run 11 ns before the loop
closed and ran at 3.9975 GHz at the preset VINT of 0.3928 V, where the model's table gives
4.0029 GHz. That 5.4 MHz is 5.4 ps of DIV
a cycle, which the model gains and the transistors lose until the integral path has moved VINT.

Two smaller effects add to it. The model's IPROP share came from the ring current of a pulled
run, but at band 0's top at ss a ring current moved by IPROP raises the frequency 11% less than
the same current moved by VINT along the table, so the model's Kp stood 15% above the kick measured on the ring.
And the model drops the THCP's first sample after a divider restart, while the loop bench closes
the loop on the second DIV edge after the release, so on transistors the first cycle already
carries its kick (the ring ran at 4.0191 GHz under that pulse and 3.9990 GHz after it).

## What was tried
Each attempt is a model figure against the transistor run of the loop bench on commit a1104ed
at ss and tt and on commit 81f6734 at ff, with the codes of that run and the blocks that the run
measured, rebuilt from its stored block runs and changed as the attempt says.

| Attempt | Kp at ss | ss | tt | ff | kept |
|---|---|---|---|---|---|
| as built | 0.1077 | 29.56% | 12.28% | 12.17% (CI) | |
| 1. share from the pulled run's frequency gain | 0.0959 | 27.28% | 12.28% | 12.17% | yes |
| 2. as 1, table runs started with the switch nodes at VDD | 0.0959 | 11.02% | 14.71% | 13.37% | no |
| 3. as 2, with the THCP's first sample kept | 0.0959 | 11.17% | 4.18% | 7.80% | no |

The first is kept (commit 81f6734). The loop bench at ss on that commit (schematic) then reads
27.33%, with model_kp 0.0961, and the same transistor figures as before. At ff it reads 12.17%
with model_kp 0.1543, the same as in CI. It moves the model
bench's rows (schematic, commit 81f6734) as follows, against the CI run of commit d5e1ab3:

| Row figure | ss | tt | ff |
|---|---|---|---|
| Kp, least over N | 0.0961 (0.1077) | 0.1490 (0.1386) | 0.1543 (0.1594) |
| Kp, greatest over N | 0.1241 (0.1334) | 0.1707 (0.1649) | 0.1652 (0.1804) |
| Ki, least and greatest | 0.00849, 0.01083 (same) | 0.00969, 0.01068 (same) | 0.01017, 0.01063 (same) |
| bandwidth (MHz) | 7.111 to 8.608 (7.494 to 8.929) | 9.336 to 10.051 (9.033 to 9.827) | 9.570 to 9.875 (9.657 to 10.557) |
| least phase margin (deg) | 52.99 (52.79) | 63.08 (60.45) | 63.97 (65.57) |
| hop settling (µs), shortest period (%) | 0.388, 97.85 (0.388, 97.86) | 0.276, 96.70 (0.360, 97.17) | 0.292, 97.33 (0.284, 97.18) |

The share now reads 4.43 to 4.82 at tt over N = 8 to 16, where the ring current of the pulled run
gave 4.10 to 4.65, and Kp at tt rises most at N = 14 (0.1592 against 0.1386). At ss it falls most
at N = 16, where the 4 GHz point sits at band 0's top (share 2.443 against 2.737), and at ff at
N = 16 (4.386 against 5.127). The loop bench's proportional path, read on the transistor runs of
the CI run of commit d5e1ab3 as the ring period change per picosecond of error, agrees: −18.25,
−11.67 and −18.03 fs at tt, ss and ff, against −18.9, −12.3 and −19.6 fs from the new Kp at
N = 16 and −18.8, −13.8 and −22.9 fs from the old.

The second is not kept, although it is the main repair. At ss, band 0 then runs at 3.9970 GHz at
the upper inner code 55, which is what the oscillator bench's `reach_high` reads (3.998 GHz), and
the model's calibration then finds no band that reaches 4 GHz. The model bench at ss would stop
at N = 16, and the loop bench at ss would stop before its run, so every row of both at ss would
go unmeasured. The change is one `.ic` line in the ring decks, at no cost in CPU (12.0 s for
eight ss points), and it can go in once band 0 reaches 4 GHz at ss. At tt the calibration keeps
its codes.

The third needs the loop bench to start the model with the THCP ramp already running, since
`model.transient` also serves the split loop bench, whose divider is released just before its
first DIV edge. Without the second it takes ss to 28.90%, tt to 7.55% and ff to 4.69%.

A fourth attempt is that change alone, on top of the first, and it is kept: `model.transient`
takes `restarted`, which stays on for the split loop bench, and the loop bench starts the model
with it off, because its loop closes on the second DIV edge after the divider's release. The
figures above are the rebuilt model against the stored transistor runs. The CI run after it
gives the bench's own.

## What is left
The row stays missed at ss, at 27.33% on the loop bench of commit 81f6734 and 28.90% by the
rebuilt model with the first kick kept, until band 0 reaches 4 GHz at ss with margin and the
ring table can be read settled.

## After the V2I base's filter
With the V2I base behind its 32 kHz filter (note "Random jitter set by VBN and the V2I's base,
not by the ring"), the CI run of commit f0b7002 read 44.73% at ss, 8.28% at tt and 2.99% at ff.
The ring table's runs enable the ring 50 ps into a 2 ns run, and the summing node's step at
enable (0 to 0.19 V at ss) kicks the base's gate through the base's gate-drain capacitance. That
gate now sits on 5 pF behind 1 MOhm, so the kick (+0.12 mV at ss in a hand run of the band 0
deck) stays for its 5 us time constant instead of leaving with the local diode in a few
nanoseconds. The table is read 0.8 ns after EN, so it carries the kick beside the bank nodes'
0.147%, while the loop deck starts from its solved operating point without it. The reading is
at fault, not the filter, which the random-jitter row needs, so the filter stays and the row
waits for the settled table, as above.
