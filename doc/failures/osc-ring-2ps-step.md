# Ring point at a 2 ps step stops with "Timestep too small" at its end

## What was tried
The osc bench's ring points ran at a 1 ps maximum step, and most of their CPU goes into
time points that this limit sets. We raised the limit to 2 ps, as the block characterisation
already uses, and compared single points against 1 ps runs (tt, schematic, wire_scale = 1).
At band 0 and band 8 the frequencies moved by 0.009%, 0.028% and 0.002%, and a 5 ns run took
2514 time points instead of 5014.

## What was seen
In a whole tt run of the bench at 2 ps, band 12 and band 15 at VINT = 0.2 V stopped with
"Timestep too small" (a step of 2.5e-24 s on the branch of the band bit source `vb0`). Band
12 stopped at 6.243 ns, which is its tstop. Every measure of the point had found its edge,
but a run that ngspice aborted cannot be used. At ss no point stopped.

## Cause
ngspice cuts the last step so that it lands on tstop. When the time point before it falls a
hair short of tstop, that cut step is far below the minimum and the run aborts. The same deck
with tstop at 6.3 ns ran to its end.

## Fix
A ring point that stops this way at its quick step (2 ps, or up to 4 ps for slow bands) is run
again with the run 3% longer. If that fails too, it is run at 1 ps with ngspice's own
operating point search, which is the deck the bench used before.
