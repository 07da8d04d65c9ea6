# A stiffer VBN filter did not remove the start-up drift

While the ring's slow drift after enable was still thought to be a circuit effect, we tried
to make VBN recover faster. The bias output filters went from 50 kΩ and 1 pF to 2 kΩ and 5 pF,
so a charge step on VBN is five times smaller and decays with the diode's own resistance plus
2 kΩ (about 30 ns at tt) instead of 50 ns.

## What was seen

Same deck as the drift reproduction (refbuf, bias, V2I, ring, div2, outbuf, `uic` start from
the settled bias, ring enabled at 3 ns, band 3, VINT 0.351 V, tt, schematic). The first-step
kick on VBN fell from 0.2 mV to 0.04 mV, but the ring still fell by 0.045% from 8 to 88 ns
after enable (3.9849 to 3.9831 GHz) and had not settled. VBN now followed the bias core's
PMOS gate line, which the same start-up kick moves by 0.04 mV and which takes about 400 ns
to recover.

## Cause and next step

The kick comes from the `uic` start of the deck, not from the filter, so the filter only
changed its shape. The bias keeps its 50 kΩ and 1 pF filters, and the decks start from an
operating point with the `.ic` nodes held instead (see the note on the ring drift).
