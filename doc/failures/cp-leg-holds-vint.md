# Pump leg holds at the wrong VINT: the ring deck's operating point fails at ss

## What was seen
The first `.ci/run` on the pump with unit legs and split UP and DN switches (commit 3626511,
clean clone, empty HOME) stopped the loop bench at ss in its ring characterisation deck (band 0,
VINT 0.403 V). Source stepping failed, the transient operating point timed out and ngspice
exited 1 ("Timestep too small; initial timepoint: trouble with node xtile.xpfd.up_pre"). The
loop bench at tt and ff and the hop bench at every corner had passed their operating points in
the same run.

## Cause
The tile decks hold the pump's bias lines and the mid and sw nodes of every leg from an
operating point of the pump alone at VINT 0.325 V. With the split switches each leg's mid and
sw nodes have a 1 GΩ bleed to VINT, so while UP and DN are off they sit at the deck's VINT, and
a hold at 0.32 V fought the bleed by 80 mV at ss. The same ring deck converged by source stepping
at ss, tt and ff with those holds left out, and with them set to the deck's own VINT (hand runs
of the CI run's `char.sp`). The hop bench's up and down decks converged the same way at every
corner with the holds at their VINT.

## Second attempt
Every tile deck then started the source and sink legs' mid and sw nodes at its own VINT. The
next `.ci/run` (commit ed3f30b) passed the ring deck at ss, but the loop bench's open-loop deck
at tt (VINT 0.398 V) failed its operating point the same way. By hand, that deck converged with
the legs held at 0.323 V, with no leg held, and with nothing of the pump held.

## Fix
The tile decks hold only the pump's bias lines and the mid and sw nodes of its reference and
mirror legs, and leave the source and sink legs and the preset switch's middle node to the
solver. Hand runs of the CI runs' decks with those holds converged by source stepping in the
ring deck at ss, tt and ff, the open-loop deck at tt, and the hop bench's up and down decks at
every corner. Source stepping through the whole tile stays sensitive to which nodes are held,
and the other tile decks were checked only by the CI run that followed.
