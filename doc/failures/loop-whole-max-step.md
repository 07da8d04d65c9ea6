# Whole transistor loop aborts at a 4 ps step

## What was tried
The loop bench runs the whole top level from the preset for about 300 ns, which costs about
4 CPU seconds a nanosecond at the 2 ps maximum step of every tile deck. We hoped a 4 ps step
would bring a corner under 25 CPU minutes, with 2 ps kept as a fallback where ngspice aborts,
as the split loop bench does for its settling run.

## What was seen
`signoff sim signoff/tileclk.toml loop --corner tt` on commit 94ff7ab (schematic, wire_scale 1)
stopped its 4 ps run at 49.05 ns, 37 ns after the loop closed, with "Timestep too small" on node
`xtile.refb` right at a REF rise, after five singular-matrix warnings on `xtile.n1`. The fallback
then started the whole 315 ns run again at 2 ps, so the corner would have paid for both. This is
the same abort as in the settling deck (`settle-max-step.md`), at a REF edge where the PFD reset
and the THCP's holds switch within one step, and the ring in the deck did not keep the step
small enough to avoid it.

## Fix
The loop bench runs at 2 ps only, the step that every whole-tile run of the project has
finished at. A larger step needs the abort found in the PFD and THCP benches first, and then a
run against a 2 ps run of the same deck to show that lock, spur, DJ and the errors agree.
