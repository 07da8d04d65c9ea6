# Preset T-switch leaves the pump's own leak on CINT

## Cause
With PRE low the DAC rests at 0 V, and the single preset switch leaks out of CINT through its
NMOS, whose gate and source both sit at 0 V. A T-switch was built to stop it: two halves in
series, each with twice the old fins, and the middle node held at half the supply by a
200 kohm divider while PRE is low, so the half next to VINT sees its NMOS gate at least 0.2 V
under its source and its PMOS gate at least 0.25 V over.

That switch did stop its own leak. At ss, code 8 and VINT 0.2 V it carried 0.13 nA, but the
vpre bench's `vint_leak_na` went from 10.41 nA to 25.02 nA at ss, while tt went from 3.56 to
0.347 nA and ff to 0.571 nA (vpre bench, schematic, wire_scale 1, sweep over the window widened
to the DAC's ends). A 0 V source in each group's VINT connection, in the bench's leak deck at ss
and VINT 0.2 V, split the current into the pump's up legs (42.9 nA into CINT) and down legs
(18.3 nA out) at code 8, and 27.1 and 11.5 nA at code 0. The leak comes through the UP and DN
switches, which block with their gate at the rail and the full drain voltage across them. A
second switch in series (the code switch, at code 0) only halves it. On this kit at ss an
off PMOS leaks 2.06 nA a fin at l=20n and 0.41 nA at l=100n, an NMOS 0.89 and 0.17 nA.

The single switch had been cancelling most of the up legs' leak. At code 15, which the model
bench's calibration picks at ss for N = 8 and 16, the single switch gives between 5.7 nA in and
3.2 nA out over 0.18 to 0.45 V, and the T-switch 29.8 to 33.1 nA in. With 20.4 uA of pump
current at code 15 at ss, that is about 6 ps of static phase in lock, where the single switch
gives about 1 ps, and at code 8, where the calibration counts, it leaks two to ten times what the
single switch does. The T-switch was therefore taken out again.

## Fix
Not done. The UP and DN switches must leak less before the T-switch goes back in. Two ways are
open. The switches can move to the output with their inner node held at VINT by a follower
while they are off, so they block with a reverse gate voltage. Or they can be made smaller,
since bit 3 drops only 3.3 mV across its 16-fin UP switch. A quarter of the fins gives about a
quarter of the leak for 13 mV, which is still about 8 nA at ss. The T-switch itself met
`vpre_settling` at ss with its gates on PRE (0.326 LSB) and at ff with them driven through
local inverters (0.0004 LSB).
