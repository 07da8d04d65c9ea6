# Pump zero offset with cells at ss

## Cause
Every current-setting leg of the pump is now built from cells of one bottom fin with an 8-fin
top device for each two cells, 231 devices against 57 before, with the unit current unchanged
(7.464 uA up and 7.513 uA down at code 8 and tt, DC). On seeds 1 to 10 of 15 mV on every
transistor of cp and pfd, at code 8 and VINT 0.325 V, the PFD-and-pump zero offset at tt went
from a worst of -112.6 ps and a sigma of 38.6 ps to a worst of -10.7 ps and a sigma of 3.8 ps,
and at ss from -87.9 ps and 28.1 ps to a worst of -22.5 ps and a sigma of 6.5 ps, which is over
the 10 ps lock window (pump bench offset runs, schematic, wire_scale 1).

Two things hold the ss figure up. The offset without mismatch is already -10.1 ps at ss at this
VINT, both before and after the change, so every seed starts at the edge of the window. And the
cells still leave 16 bottom devices a side at code 8, 22 in the mirror leg and 22 in the NMOS
diode. With about 21% of current for 15 mV on one bottom device, that leaves an up/down ratio
sigma of about 11% (DC over the same seeds), which times an overlap of about 30 to 45 ps is 3 to
5 ps, and more at the low codes that tt and ff calibrate to.

## Fix
Not done. More cells a bit need longer bottom devices (one fin at a longer l carries less
current, so a bit holds more of them), at a cost in devices and in CPU for every bench that
holds the pump. The offset without mismatch at ss comes from the up/down ratio over the window
and the PFD's reset overlap, and needs its own look before the seeds.
