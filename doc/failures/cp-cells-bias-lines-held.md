# Pump cells in the tile: holding the bias lines alone is not enough at ff

## What was tried
With every current-setting leg of the pump built from repeated one-fin cells again, the tile
decks were given the levels of the pump's reference and mirror legs (pbias, nbias and the
cascode and stand-in switch nodes under them, 11 nodes). The levels came from an operating point
of the pump alone at the bias run's last VBN and VBP, with VINT held at 0.325 V and UP and DN off.

## What was seen
The loop bench's ring characterisation deck (band 0, VINT 0.35 V, code 8, solved start, hand run
through `Bench.frequency`, ff, schematic, wire_scale 1) still logged "source stepping failed", as
it did with nothing of the pump held. Holding every node of the pump from an operating point at
the deck's own VINT and code let source stepping complete. Holding the bias lines with the code
nodes of the legs did not, while holding them with the legs' `_mid` and `_sw` nodes did.

## Cause
With UP and DN off, the mid and sw nodes of each source and sink leg are set only by what the off
switches leak, and with the cells in place source stepping did not find those levels.
They sit near the bias lines rather than near VINT (about 0.44 to 0.50 V in the up legs and 0.22
to 0.28 V in the down legs at ff), so they hardly move with the deck's VINT or code.

## Fix
A deck of the pump alone, solved at mid-window and code 8 with the tile decks' shunt, gave the
levels, and the tile decks held the bias lines and every leg's mid and sw nodes from it. Source
stepping then completed at ff for VINT 0.2 V at code 0, 0.35 V at code 8 and 0.47 V at code 15,
and at tt and ss for 0.35 V at code 8, and the hop bench at ff gave both rows (99.789% and 0.179
DIV2 periods). The cells were still kept out of the tile because they double the CPU of every
whole-tile deck (`cp-cells-tile-cpu.md`), and the holds went with them.
