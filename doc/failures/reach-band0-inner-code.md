# Band 0 short of 4.2 GHz at the upper inner preset code

## What was tried
The ring with 31 fF of fixed load on every node, read with VINT from the preset DAC at code 55 through the preset switch, the pump held off, at the corner's supply (osc bench decks, schematic, wire_scale 1).

## What was seen
Band 0 ran 3.998 GHz at ss and 100 C (VINT 0.393 V) and 3.637 GHz at ss and 0 C (VINT 0.397 V). At tt and 0 C it ran 4.041 GHz. `range_high` read 4.21 GHz at ss only because the window's top is an ideal 0.45 V there.

## Cause
The DAC is a divider from VDD, so code 55 gives 0.393 V at 0.665 V instead of 0.418 V. The V2I current falls by 13% from 100 to 0 C at that VINT (the base follows the PTAT bias unit and the VINT device sits below its zero-temperature-coefficient point), and the ring slows by 9% with it. At ss the top of band 0 was also partly limited by the switching devices.

## Fix
The fixed load is now 20 fF a node. The ring's own devices add about 34 fF, so the node capacitance falls by about 17%. In the same decks band 0 runs 4.403 GHz at ss and 0 C and 4.817 GHz at ss and 100 C at code 55, and one code moves it by about 0.9% at ss and 0 C, so the top is no longer switch limited. The bank's unit now steps band 0 by about 21% rather than 17%.
