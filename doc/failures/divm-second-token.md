# divm: a second DIVE/DIV pair can survive at M = 4

## Cause
DIVE is decoded from states 100 and 101, and 101 is also where a disturbed counter lands on its way out of the unused Johnson pair 010/101. At M = 4 such a start can leave two DIVE/DIV pairs in the loop, and DIV then rises every second clock until the next RST. This was found by stepping the next-state equations of the netlist from all 64 register states.

## Fix
The load term was added to DIVE's precharged stage, so DIVE never rises in a load cycle. Every start state now settles to period M within nine clocks without RST, and a transient started in state 010 with RST low settles to DIV every fourth clock (tt, schematic, wire_scale = 1).
