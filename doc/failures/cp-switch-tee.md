# UP and DN switches as T-switches

## What was tried
The leak on CINT at ss comes through the pump's off UP and DN switches (`cp-switch-leak.md`). Each
UP switch was split into two halves in series, both on UPB, with the node between them pulled to
VSS by a one-fin NMOS while UPB is high. Each DN switch was split the same way, with its middle
pulled to VDD by a one-fin PMOS while DN is low. The half next to the source legs then blocks
with its gate about 0.2 V or more beyond its source. The reference and mirror legs got a second
stand-in device, and the preset T-switch went back in. Two sizes were run on the pump with cells:

| Variant | Fins in each half | Gate load on UPB and DN |
|---|---|---|
| T1 | those of the old switch | twice the old |
| T2 | half those of the old switch | as before |

## What was seen
The vpre bench's leak deck (`benches/vpre.py`, `leak_deck`, VINT 0.18 to 0.475 V, ss, hand runs
on the variant netlists, schematic, wire_scale 1) gave a worst of 4.92 nA for T1 and 5.97 nA for
T2, against 10.41 nA as built. Between 0.24 and 0.39 V both read under 0.2 nA, and a 0 V source
in the preset's VINT side showed for T1 that the pump's legs carried about 0.1 nA of it, against
42.9 nA in and 18.3 nA out before. The larger figures at the ends of the window cannot be taken
as leaks, because the operating points there no longer converge. ngspice falls back to its
transient operating point (26 of 32 points in a sweep from mid-window outwards in 5 mV steps),
which leaves 2 to 8 nA of either sign in the preset's path. The same deck with the old pump
switches and the preset T-switch converges at every point.

The pump bench's offset run without mismatch (tt, code 8, VINT 0.325 V, bias unit 10 µA) gave
−9.05 ps for T1 and −4.00 ps for T2, against −3.56 ps for the cells as built. T1 doubles the gate
load on the PFD's output inverters, and T2, with the old load, stays close to the old offset.

## Cause
With the halves next to the sources held off by a reverse gate voltage, the source legs' mid and
sw nodes are left on picoampere currents while UP and DN are off, and the operating point of the
deck no longer converges at the ends of the window.

## Next step
T2 keeps the offset and cuts the pump's share of the leak by two orders of magnitude, so it was
built on the pump as it stands, with the leak read from held VINT levels in a transient and a
1 GΩ bleed on each leg's mid and sw nodes (`cp-switch-tee-floating-legs.md`).
