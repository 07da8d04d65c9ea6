# Settling run from a solved operating point

The settling run still starts with `uic`, so VBN takes the kick that the note on the
settling fit's start-up effects traces its ring drift to. The whole-tile decks of the loop
bench reach an operating point once every node carries a 10 GΩ shunt, so we tried the same on
the settling deck and on the sense deck that fits its behavioural ring.

## What was tried
The tt settling deck (loop bench, schematic, wire_scale 1) with `rshunt` of 1e10 failed at
the operating point on the PFD's clear node. With 1e9 dynamic gmin stepping completed and the
run went on, with the divider phase held at its start by an `.ic`. The sense deck then failed
at its operating point too, until its `.ic` stopped holding the preset DAC's output at 0 V
against the DAC's own code. With that change the tt sense deck ran. At ff the sense deck's
operating point failed with shunts of 1e8, 3e8, 1e9, 3e9 and 1e10 Ω, and gmin and source
stepping failed each time.

## Next step
Both decks keep `uic`, and the settling fit now leaves out the void first step and gives the
integral path its own zero. A late close, as in the note on the settling run closed after the
bias has settled, removes the drift at a cost of about 300 CPU seconds a corner.
