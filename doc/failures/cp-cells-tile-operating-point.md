# Pump from repeated cells: the whole tile finds no operating point at ff

## What was tried
The pump with every current-setting leg built from one-fin cells repeated as separate devices
(231 transistors instead of 57), which took the worst PFD-and-pump zero offset over ten seeds of
15 mV from −112.6 to −10.7 ps at tt (`cp-offset-cells.md`), was put into the whole top level.

## What was seen
In a whole run of `.ci/run` on the merged tree (clean clone, stopped before the faults), every
whole-tile deck at ff logged "source stepping failed" and went on from a wrong start. The loop
bench's ring line run (`char`) saw one ring edge, "the ring did not run", and the bench stopped
with no figure at ff. The hop bench's decks at ff started with VINT at 0.11 V, left the bias off
its level, ran the ring about 20% slow and ended before the first DIV edge, so both hop rows gave
no value there. tt and ss solved their operating points, and the vpre and model benches, whose
decks hold the pump without the ring, ran at every corner.

## Cause
The tile decks reach their operating point by source stepping alone, with a 10 GΩ shunt on every
node and VDD, VINT and the bias nodes held, because gmin stepping never solves the ring. The
pump's PMOS and NMOS bias lines now each carry 22 diode cells and 11 cascode tops, and at ff
source stepping no longer gets through them. Their levels are not among the held nodes.

## Fix
The pump went back to one instance a leg, so the loop and hop benches run at ff, and DR-27 stays
open (`pump_offset` in `signoff/pending`). The cells come back once the tile decks hold the
pump's two bias lines at levels solved on the pump alone, and the tile's operating point is
checked at every corner.
