# Whole loop at ff ended before its settled window

## What was seen
The loop bench sizes its closed-loop run from the model: the shortest model run from the same
start that shows a 40 ns settled window, plus 10%. At ff that gave 47 REF cycles. In
`signoff sim signoff/tileclk.toml loop --corner ff` on commit a1e6dd7 (schematic, wire_scale 1)
the transistor loop went from 100.66 ps through zero at cycle 23 and down to −6.46 ps at cycle
32, and was still rising through −2.74 ps at the end. Its errors stayed within 1 ps of their
mean for only the last 24 ns, so the bench printed no lock, spur, DJ, power or static error.
The model from the same start fell smoothly to 0.1 ps by cycle 40 without crossing zero, and
still followed the run within 12.2% of its first error over the 48 cycles.

## Cause
The likely cause is the pump's own zero offset (−4.2 ps at ff in the model bench), which the
model does not hold beside the THCP's (8.6 ps), so the two paths pull the transistor loop into
an overshoot that the model does not show, and the integral path takes about 30 cycles more
to bring it back. This has not been shown by a run of the model with that offset.

## Fix
The run lasts at least 70 REF cycles (`PLAN_LEAST` in `benches/loop.py`), besides the model's
own length plus 10%. At tt the transistor loop showed its window at 60 cycles and the model
at 62, so the least length leaves tt unchanged. Once the model carries the pump's zero
offset, its own length should cover ff and the least length can be checked again.

## Since
The bench no longer plans the run's length. It stops the closed loop at the first REF fall by
which the run holds a settled window and the model comparison's 60 cycles (note "Loop bench
over its 25 CPU minutes"), so the overshoot at ff lengthens the run by itself.
