# Model's pump zero came from the overlap alone, and the one measured offset from code 8

## What was seen
The model bench measured the PFD-and-pump zero offset once, at code 8 and the 4 GHz point's
VINT, from a line through two cycles with DIV 40 ps early and late (`pump_offset_ps` −0.09,
10.51 and −4.19 ps at tt, ss and ff in the CI run of commit d16ac68). The model's blocks had
no field for it, so the model's pump zero was the reset overlap's own, t_reset·(I_dn/I_up − 1),
0.54 to 0.76 ps at every corner, while the ss points run codes 14 and 15.

## Cause
Two things. The model left out everything in the pump's zero but the overlap. The one
measured figure was read at the wrong code, and its line crosses the kink where UP and DN swap
roles. The pump's gain is about 7% higher for a late DIV than for an early one, so that line
reads 1.1 to 1.4 ps low. On the same decks at N = 16 (model bench, schematic, commit dcc9788,
`signoff sim signoff/tileclk.toml model --corner X`) the ±40 ps cycles alone gave −0.12 ps at
tt and 3.73 ps at ss, against 1.24 and 4.87 ps with a cycle on time. Part of the offset is a
charge that does not scale with the code, so at ss the 4 GHz point reads 10.51 ps at code 8 and
4.88 ps at its own code 15.

## Fix
The blocks carry a zero offset for every point, read at the point's ICP code and lock VINT
after the points are placed, from one settling cycle and cycles 40 ps early, on time and 40 ps
late. The model's pump adds a fixed charge in every PFD cycle that ends in a reset, so that its
zero sits at the point's offset. On commits 9280823 (tt, ss) and 488821c (ff) the model bench
reads 1.21, 4.88 and −2.26 ps at 4 GHz, and the distance between the zeros of the THCP and the
pump becomes 0.06, 17.30 and −10.90 ps, against −0.61, 13.07 and −7.88 ps in the model before
(datasheet, Loop gains at every point).
