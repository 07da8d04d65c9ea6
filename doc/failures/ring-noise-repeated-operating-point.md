# Repeated .noise in one deck falls back to a transient operating point

## Cause
The noise deck runs one `.noise` for each of the eight outputs at each instant, 192 in all, from one ngspice control block. Without a `reset` between them, only the first operating point was found by source stepping. Every later one failed source stepping, even at the same source values, and ngspice took a transient operating point instead. Nine runs at one instant took 31.6 CPU seconds, against 1.0 s with a `reset` before each run. Allowing gmin stepping instead cost 3.7 s for the nine.

## Fix
Each run starts with `reset` and then sets the eight forcing sources again with `alter`, because `reset` undoes every earlier `alter`. The 192 runs take about 20 CPU seconds at tt. The hand runs were of `ring_noise` at tt (schematic) on the code of the commit that adds this note.
