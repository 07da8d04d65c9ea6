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
Not found. The error rises in the first cycle after the 100 ps step and then decays without
overshoot, as if the integral path's charge reached CINT late. One candidate: while a switch is
off its leg's mid and sw nodes sit at VINT through the bleed, and every pulse first charges them
to their on levels, so part of each pulse's charge drains into CINT after the pulse through
devices near cut-off. The transistor run, which starts in lock with small pulses, still agrees
with the model.

## Next step
Read the pump's charge per pulse against pulse width on the new and the old switches with the
pump bench's PFD-driven run, and the settling run with the bleeds alone and with the split
switches alone. A pump that keeps its sources running into a dummy node held at VINT by a
buffer while UP and DN are off would keep the legs' nodes at their on levels.
