# Settling run on the pump with split switches: no longer the model's loop

## What was seen
The `.ci/run` of commit e6bcf06 (clean clone, empty HOME) was the first loop bench on the pump
with unit legs, split UP and DN switches and 1 GΩ bleeds on the legs' nodes. Against the run of
commit c6a3daf, on the old pump, at tt:

| Figure (loop bench, tt) | c6a3daf | e6bcf06 |
|---|---|---|
| settling run errors, cycles 0 to 4 (ps) | 100.6, 92.3, 76.2, 55.3, 36.9 | 103.4, 107.1, 101.9, 89.0, 77.2 |
| overshoot | −38.1 ps at 65 ns | none, settles to −4.4 ps |
| lock (ns) | 129 | 57 |
| fitted Kp, Ki (model 0.148, 0.0105) | 0.152, 0.0160 | 0.297, 0.0395 |
| model against the settling run | 10.6% | 55.3% |
| model against the frequency step | 2.7% | 3.8% |
| model against the transistor run | 7.5% | 5.8% |

At ss and ff the model misses the settling run by 44.3% and 106.9%, while it follows the
frequency step within 4.3% and 6.5% and the transistor run within 3.8% and 12.4%. The settling
run at tt also stopped at 4 ps (ngspice "timestep too small" at 17 ns) and ran at 2 ps, which
only ff needed before. Lock, spur, DJ and power stay met at every corner.

## Cause
The CI run's settling deck at tt was run by hand for its first 30 to 62 ns with the pump
subcircuit swapped, everything else as in the CI run (ngspice 45, schematic, 2 ps step). DIV
minus REF at each REF edge after the loop closes (ps):

| Pump in the deck | 13 ns | 17 ns | 21 ns | 25 ns | 29 ns |
|---|---|---|---|---|---|
| as built (unit legs, split switches, bleeds) | 103.4 | 107.1 | 101.9 | 89.0 | 77.2 |
| as built without the bleeds | 103.4 | 107.1 | 101.8 | 89.0 | 77.1 |
| as built, legs' nodes started at VINT | 103.4 | 106.9 | 101.5 | 88.6 | 76.6 |
| unit legs, single switches | 100.6 | 92.9 | 77.5 | 57.0 | 39.1 |
| single-instance legs, split switches | 103.4 | 107.1 | 101.9 | 89.0 | 77.2 |
| single-instance legs, single switches (c6a3daf) | 100.6 | 92.9 | 77.5 | 57.0 | 39.1 |

The unit legs leave the response exactly as it was, and the bleeds and the start of the legs'
nodes play no part. The split UP and DN switches alone turn it into the slow decay, so the
mechanism sits in the switches: two halves in series with half the fins each, and a middle node
that starts each pulse from the far rail.

## Next step
Read the pump's charge per pulse against pulse width with the split and the single switches in
the pump bench's PFD-driven run, and find which part of each pulse the split switches lose or
delay. Until the split switches keep the settling run on the model, the choice is between them
(leak 0.16 to 0.54 nA) and single switches (leak 2.3 to 10.4 nA, model agreement met).
