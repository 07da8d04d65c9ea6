# Band 0 short of 4.2 GHz at the upper inner preset code

## What was tried
The ring with 31 fF of fixed load on every node, read with VINT from the preset DAC at code 55 through the preset switch, the pump held off, at the corner's supply (osc bench decks, schematic, wire_scale 1).

## What was seen
Band 0 ran 3.998 GHz at ss and 100 C (VINT 0.393 V) and 3.637 GHz at ss and 0 C (VINT 0.397 V). At tt and 0 C it ran 4.041 GHz. `range_high` read 4.21 GHz at ss only because the window's top is an ideal 0.45 V there.

## Cause
The DAC is a divider from VDD, so code 55 gives 0.393 V at 0.665 V instead of 0.418 V. The V2I current falls by 13% from 100 to 0 C at that VINT (the base follows the PTAT bias unit and the VINT device sits below its zero-temperature-coefficient point), and the ring slows by 9% with it. At ss the top of band 0 was also partly limited by the switching devices.

## Attempt and what stands
With 20 fF of fixed load a node the node capacitance falls by about 17%, and in the same decks
band 0 runs 4.403 GHz at ss and 0 C and 4.817 GHz at ss and 100 C at code 55, with one code
moving it by about 0.9% at ss and 0 C, so the top is no longer switch limited. That ring met
`reach_high` and `reach_low` at every corner and at ss and 0 C, but it raised Kp over its window
at tt and ff (`kp-high-tt-after-reach.md`), two rows that the 31 fF ring meets, so the ring
keeps 31 fF and `reach_high` stays a measured miss. A smaller Kp spread over the corners, or a
DAC top that does not fall with VDD, is where the next attempt goes.

## Attempts on the V2I
Three V2I designs that hold their current better over temperature were tried next. A VINT device
driven through a PMOS follower held within a few percent but gave a third of the VINT gain
(`v2i-follower-level-shift.md`). A base held near the zero-temperature-coefficient point with a
260-fin VINT device met `reach_high` at ss (4.5254 GHz) and at ss and 0 °C (4.6943 GHz) but put Kp
at ff to 0.2064 (`v2i-flat-base-kp-ff.md`). A base in two parts, one following the bias unit and
one held over temperature, met it at ss (4.4272 GHz) and at ss and 0 °C (4.5704 GHz) and kept every
row at ff, but left Ki at ss at 0.00588 and the phase margin at 44.4 deg
(`v2i-two-part-base-ss-ki.md`). In each case the slow corner got its reach from more current on
the V2I's summing node, where the master leaves too little voltage at 0.665 V. The V2I stays as
built.
