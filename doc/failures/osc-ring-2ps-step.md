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

## Slow bands at 4 ps
The step was then made to follow the period, up to 4 ps for the slow bands, where the error
stays below 0.01%. At ff (signoff sim, schematic) bands 11 and 13 at VINT = 0.2 V stopped
mid-run at 4 ps, at 4.08 ns and 7.75 ns, with the trouble on `vbn`, and fell back to 1 ps.
That cost them 21 s and 31 s. Both decks ran to the end at 3 and 3.5 ps.

## Fix
The quick step is a 250th of the period, but at most 3 ps. A ring point that stops with
"Timestep too small" is run again at 2 ps with the run 3% longer. If that fails too, it is
run at 1 ps with ngspice's own operating point search, which is the deck the bench used
before.
