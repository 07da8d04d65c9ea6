# Model bench stops at ss on two band-table rows 0.13 mV apart

## What was tried
The model bench at ss (`signoff sim signoff/tileclk.toml model --corner ss`, schematic) on the V2I
with the two-part base, with the preset DAC as it stood (RB of 560 Ω).

## What was seen
The bench stopped with "band 3: VINT, IRING and frequency must all rise together" and printed no
figure. Band 3's table held the upper inner code at VINT 0.39278 V and the lock-span row of a
point locked at 0.38665 V, which sits 6 mV above that point at 0.39265 V. The two rows are
0.13 mV apart and come from ring runs of different lengths, whose currents differ by a few
microamps, so IRING fell between them.

## Cause
The block characterisation drops table rows within half the lock span (6 mV) of a point's lock
VINT before it adds the rows at ±6 mV, so an inner-code row between 6.0 and about 6.5 mV away
survives beside an added row. The exclusion needs to be wider than the span in the block
characterisation, which this design does not own.

## Fix
RB went from 560 to 572 Ω, which raises every code by 0.8% (3 mV at code 55 at ss), so the two
rows were no longer that close and the bench ran (`v2i-two-part-base-ss-ki.md`). That V2I was not
kept, and RB went back to 560 Ω with it. The block characterisation now drops every row within
1 mV outside the span as well (`clear_span`, with a test of a row 6.65 mV from the lock VINT), so
the span's end runs never stand beside a row from a run of another length.
