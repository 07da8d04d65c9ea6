# Latch run without an operating point at tt and 0 C

## Cause
The latch run gives the P = N latch levels to the operating point as initial conditions. At tt and 0 C every stepping mode of ngspice failed on that operating point (dynamic and true gmin stepping, source stepping, then the transient start), so the osc bench stopped with no figure. Looser iteration limits, a larger gmin, more source steps and `gminsteps=0` all failed the same way. Node sets on the same levels solve at tt and 0 C but fail at tt and 25 C, where the initial conditions solve.

## Fix
The bench tries the initial conditions first and, when that operating point fails, runs again with node sets, from which the solver settles into the latch by itself. A run whose ring parts before the enable pulse never started in the latch and fails the bench. At tt and 0 C the node-set run gives 1.82 ns of recovery, and at tt and 25 C the first run gives 1.646 ns, as before.
