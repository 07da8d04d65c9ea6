# UP and DN T-switches: the legs' nodes float on picoamps

## What was tried
The pump with one instance a leg was given the UP and DN T-switches of `cp-switch-tee.md`
(variant T2, two halves of one fin a unit with the middle pulled to the far rail while off),
the stand-in switches of the reference and mirror legs split the same way, and the preset
T-switch with its gates behind local inverters (`vpre-tswitch-pre-load.md`). The vpre bench's
leak deck was changed from a DC sweep to a transient that holds VINT with a source at each of
its 11 levels for 5 µs, with gear integration, and reads the source's current at the end of
each hold. A hold whose current still moves by more than 10 pA (or 1% of itself) over its
second half fails the bench.

## What was seen
All runs are `signoff sim signoff/tileclk.toml vpre --corner X` on the schematic at wire_scale 1.

| Pump nodes behind the off switches | tt | ss | ff |
|---|---|---|---|
| left as they are | no figure | 0.528 nA | no figure |
| 10 GΩ to VINT | no figure | 0.528 nA | no figure |
| 1 GΩ to VINT (kept) | 0.161 nA | 0.533 nA | 0.307 nA |

With nothing added, the settling run to code 63 at tt started with VINT at 0.152 V instead of
0.198 V. Its operating point had failed gmin and source stepping, and ngspice's transient
operating point drops the `.ic` on VINT. The leak deck at ff fell back the same way, and its
hold at 0.364 V was still moving by 0.015 nA at the end. With 10 GΩ every operating point at ss
converged, but the holds at tt (0.274 V) and ff (0.364 V) still moved by 0.011 and 0.018 nA.
At ff the current settled with a time constant of about 2 µs, which is what 10 GΩ gives on the
few femtofarads of a leg's nodes.

At ss the old DC sweep gave 0.551 nA on the same netlist, and single operating points at 12
levels, each of which converged, gave 0.529 nA. The transient holds agree with those operating
points to within 1 pA after 5 µs. At ss and 0.45 V, 0 V sources in the VINT connections put
0.40 nA of the 0.53 nA in the preset T-switch's VINT half and 0.05 and 0.07 nA in the up and
down legs.

## Cause
With the half next to the legs held off by a reverse gate voltage, the mid and sw nodes of
each leg sit between devices that carry picoamps, so the operating points of the decks that
hold the pump (the DAC's settling and final runs as well as the leak deck) no longer converged
at tt and ff. A weak bleed only moves the problem into a slow transient.

## Fix
Each leg's mid and sw nodes have a 1 GΩ bleed to VINT. While the switch is off no current
leaves the leg except through the off half, so the bleed adds nothing to the leak, and while
it is on the bleed carries about 0.5 nA against a unit of about 1 µA. Every operating point of
the vpre bench then converges at all three corners without the transient fallback, and the
leak is under 1 nA at every corner.
