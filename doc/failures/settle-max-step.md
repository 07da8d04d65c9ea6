# Settling deck aborts with "Timestep too small" above a 4 ps step

## What was tried
The settling deck has no 4 GHz waveform, so we hoped to run it at a maximum step of 10 to
20 ps and let the 250 MHz edges set the step. The tt deck of the loop bench (schematic,
wire_scale = 1, behavioural ring and dividers, every other block transistors) was run for
112 ns at maximum steps of 2, 3, 4, 5, 10 and 20 ps.

## What was seen
At 10 and 20 ps ngspice stops in the first picoseconds after time zero. With `chgtol=1e-16`
it gets past the start but stops at 13.11 ns, a few picoseconds after the first DIV edge
once the loop is closed. At 5 ps it stops at 41.1 ns, again just after a PFD reset. The step
collapses to about 1e-23 s each time and the log names node `refin`, which is quiet at that
moment. `itl4`, `abstol`, `vntol`, `trtol`, `xmu` and `rshunt` did not help. `reltol=1e-4`
ran, but took nine times the CPU of a 3 ps run. With either the PFD or the THCP swapped for
its behavioural model the 10 ps deck runs, so the abort needs the transistor PFD reset pulse
and the THCP gate latch together. This matches the bias bench note on BSIM-CMG charges near
zero drain-source voltage.

At ff (loop bench, schematic) the 4 ps run aborts at 15.0 ns and the 3 ps run at 245 ns, both
shortly after a REF edge. At ss the 4 ps run finished. At tt it finished in one run of the
bench and aborted at 73 ns in another whose preset was 0.35 mV apart, so a step that passes
once gives no margin.

The tt runs at 2, 3 and 4 ps finish. Over the first 25 REF cycles their e[k] agree within
0.43 ps (3 ps against 2 ps) and 0.23 ps (4 ps against 2 ps).

## Next step
The bench runs the settling deck at 4 ps and falls back to 3 ps and then 2 ps when ngspice
aborts, which makes ff the most expensive corner. At tt a
112 ns run cost about 1.0 CPU seconds a nanosecond at 4 ps on a loaded machine, against
1.4 s at 2 ps, so the settling run with its frequency step (about 700 ns) still takes 12 to
19 minutes. A larger step needs the PFD and THCP logic nodes looked at in their own benches.

A 10 GΩ shunt on every node (`.options rshunt=1e10`), which lets the whole transistor tile
reach an operating point, did not help here. The tt settling deck at 8 and 12 ps with `uic`
still stopped 9 ps after time zero, and without `uic` its operating point failed on the PFD's
clear node.

In the CI run of commit 91e80eb the ff settling deck aborted at 4 ps after 13.1 ns and at 3 ps
after 509 ns, 713 CPU seconds in, before the 2 ps run finished it in 1092 s. A copy at 3.5 ps
stopped at 73 ns. A 3 ps run gains little over 2 ps and can fail late, so the bench now falls
back from 4 ps straight to 2 ps.

The ff deck of the CI run of commit 91e80eb was run again at 4 ps with other options. It
stops at the same 13.146 ns, the first PFD reset after the loop closes, where the THCP's
replica hold and the PFD's DN flip within one 4 ps step, with KLU or Sparse, `gmin=1e-15`,
`trtol=3` and `rshunt=1e10` with `itl4=50`. `chgtol=1e-16` carried it to 481 ns, where it
stopped after 568 CPU seconds, and `trtol=1` to 15.0 ns. A 16 ns copy of the same deck passed
the point with `rshunt` or `itl4`, so the abort turns on details as small as the stop time.
A breakpoint grid every 2 ps through the REF edges, with 4 ps elsewhere, passed the point,
but it made more time points than a plain 2 ps step (23865 against 20157 over 40 ns) and cost
24% more CPU. The ff settling run therefore stays at 2 ps, and the bench now starts it as early
as its inputs allow.
