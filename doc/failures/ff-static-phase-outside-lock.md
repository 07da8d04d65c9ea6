# Settling run at ff settled just outside the lock window

## What was seen
The loop bench at ff (schematic, wire_scale 1, `signoff sim`, commit ef3e54a with the settling
deck on `uic`) printed no `lock_ns`. The settling run had settled, but at −10.1 ps, with
every REF edge from 300 ns on between −10.4 and −10.1 ps of its DIV edge, while lock needs
every edge within 10 ps. The same bench settled at −7.5 ps at tt and −6.4 ps at ss. The CI
run of commit 4b97e30 had locked at ff in 273 ns with the error creeping back inside 10 ps
near the end of its window, so that corner had no margin before either.

## Cause
The loop settles where the integral pump's net charge is zero. The model bench's pump deck
(PFD and pump at the lock VINT, paired cycles with DIV 40 ps early and late) puts that zero at
DIV 7.6 ps (tt), 11.9 ps (ss) and 9.1 ps (ff) ahead of REF. The PFD is symmetric, so the
offset comes from the pump's switches. A small shift of the behavioural ring's fit moved the
settled VINT at ff by 0.37 mV and the phase by a fraction of a picosecond, enough to cross
the edge.

## Fix
Two inverters on REF inside the PFD, before the REF flop, delay it by about the pump's offset.
The same pump deck then gives zeros of −0.5 ps (tt), −2.7 ps (ss) and −3.8 ps (ff). The
THCP takes REF from the top level, not through the PFD, so its own zero is unchanged.
