# PFD reset pulse too wide

## Cause
The first cut cleared the flops through RST itself, after a NOR with CLR and an inverter, so the reset loop held seven gates. A direct transient of the PFD alone (tt, schematic, wire_scale 1) gave a 54 ps RST pulse, well above the 15 to 30 ps allowed at tt.

## Fix
The AND node (a NOR of the two flop nodes) now drives the clear devices directly, CLR gets its own clear devices in each flop, and RST is a buffered copy of the AND node. The loop is down to three stages, and the pump bench gives 19.7 ps at tt, 21.7 ps at ss and 17.5 ps at ff (schematic, wire_scale 1).
