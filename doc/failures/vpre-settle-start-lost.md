# Preset settling runs that did not start from the far end of the window

## Cause
The settling runs hold VINT at its start value with an `.ic` and no `uic`, so ngspice finds the operating point with VINT clamped. With the pump on VINT that solve is hard. At ss with 0 C, and whenever reltol was tightened to 1e-4, Newton, gmin stepping and source stepping all failed, and ngspice fell back to a transient operating point, which drops the `.ic` without an error. VINT then started near 0.28 V in place of 0.45 V or 0.19 V, and the bench reported 0.31 LSB at 32 ns for a step that was in fact 0.33 LSB (vpre bench, ss transistors at 0 C, schematic, wire_scale 1).

Separately, with ff transistors and passives at +20% the default settings stopped with "Timestep too small" at the bit inputs as EN rose, the same BSIM-CMG stall seen in the bias bench.

## Fix
The settling runs use the default reltol, `itl1=2000` and `trtol=1`. The operating point then converges at tt, ss, ff and the four crossings, and the stall is gone. The bench also checks that VINT at time zero is within 1 mV of its start value and fails otherwise, so a dropped `.ic` can no longer pass as a result. A 2 ps maximum step gave the same VINT at 32 ns as the 10 ps step to 0.2 uV.
