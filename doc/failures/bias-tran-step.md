# Bias bench aborts with "Timestep too small" at steps of 10 ps and more

## Cause
With a maximum step of 10 ps or more, ngspice stops with "Timestep too small" a few tens of picoseconds after a REF edge, while a small logic node settles onto a rail. The step collapses to about 1e-23 s and Newton still does not converge, which points at the BSIM-CMG charges near zero drain-source voltage rather than at the circuit. It happens in a plain three-inverter chain driven from an ideal source too, and neither gear, reltol, abstol nor chgtol removes it reliably.

## Fix
The bias bench runs with a maximum step of 5 ps and stops at 1 us, which keeps a corner near 2.5 CPU minutes. The bias settles in about 0.5 us, so the run still covers twice the settling time. The tt deck of bench bias (schematic, wire_scale = 1) rerun at 2.5 ps gave the same start_ns (372.9 ns) and unit current (9.948 uA) as at 5 ps.
