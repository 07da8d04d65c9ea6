# Pump legs from bit-weighted units: zero offset still over its budget

## What was tried
The pump's current-setting bottom devices were rebuilt from one unit, bit 0's 2-fin l=40n
device, repeated as separate instances: bit k holds 2^k units in each direction, and the
reference leg's PMOS diode, the mirror leg and the NMOS diode each hold five units and a one-fin
half unit, so they keep their 11 fins and their stand-in switches keep the bits' current density.
The cascode tops, the switches, the code devices and the preset switch stay one device each. The
pump went from 57 to 94 devices, with its currents unchanged to four digits in a DC run. The tile
decks hold the pump's bias lines and the mid and sw nodes of every leg from an operating point
of the pump alone (`pump_deck` and `pump_nodes` in `tileclk/loopruns.py`), as in
`cp-cells-bias-lines-held.md`.

## What was seen
Pump bench (`signoff sim signoff/tileclk.toml pump --corner X`, schematic, wire_scale 1), zero
offset at code 8 and VINT 0.325 V over seeds 1 to 10 of 15 mV on every transistor of cp and pfd:

| Zero offset (ps) | no mismatch | worst of ten seeds | mean | sigma |
|---|---|---|---|---|
| tt, one instance a leg | −3.62 | −112.58 | −16.21 | 38.59 |
| tt, one-fin cells (231 devices) | −3.56 | −10.74 | −4.19 | 3.84 |
| tt, units (94 devices) | −3.62 | 12.32 | −1.12 | 6.60 |
| ss, one instance a leg | −10.08 | −87.92 | −19.66 | 28.05 |
| ss, one-fin cells | −10.09 | −22.46 | −11.19 | 6.47 |
| ss, units | −10.08 | −17.73 | −6.56 | 8.38 |
| ff, one instance a leg | | no zero within 150 ps on seed 8 | | |
| ff, one-fin cells | −4.96 | −14.69 | | 5.99 |
| ff, units | −5.03 | −18.28 | −2.94 | 8.44 |

With the units every seed has a zero at ff. The other pump figures are the same as with one
instance a leg and with the cells: unit current 0.937, 1.387 and 0.652 µA at tt, ss and ff,
code-15 ratio 14.977, 14.777 and 14.988, no dead zone, and up/down mismatch 2.04, 4.85 and 2.62%
against 5%.

The hop bench gave both its rows as before, 99.791% and 0.178 DIV2 periods at ff and 99.768% and
0.196 at ss (`signoff sim signoff/tileclk.toml hop --corner X`). Its decks run the same 20966 time
points as with one instance a leg, so the extra CPU is the cost of 37 more devices at every point.
Each hop deck was compared with the same deck on the old pump and without the pump holds, run by
hand beside the bench, on a machine shared with two other ngspice runs throughout:

| Hop deck | units (s) | one instance a leg (s) | Ratio | Old deck run |
|---|---|---|---|---|
| ff, up | 219.2 | 192.2 | 1.14 | at the same time |
| ff, down | 220.0 | 175.5 | 1.25 | after it, beside the 2.0 to 2.5 GHz deck |
| ss, down | 214.7 | 199.0 | 1.08 | at the same time |
| ss, up | 230.3 | 221.3 | 1.04 | after it, beside the 2.0 to 2.5 GHz deck |
| ff, down, both without the pump holds | 316.0 | 284.1 | 1.11 | at the same time, by hand |

The hop bench took 891.1 s at ff and 963.6 s at ss in all, against 1159.8 and 1141.9 s in the CI
run of commit c6a3daf on a machine loaded by every bench. The operating point of the pump alone
takes 0.3 to 3.5 s. Without the holds the ff downward deck on the units still completed its source
stepping, in 20972 time points. The tile holds 345 devices without the PFD and THCP, so the units
add about 11% of them, and the settling deck of the loop bench, with its behavioural ring and
dividers, about the same.

## Cause
Hand DC runs of the pump alone (the pump bench's bias diodes, UP or DN on, code 8, VINT 0.325 V,
tt, schematic) with 15 mV on one device at a time give the share of each group in the up/down
ratio's variance. With the units the linear sum is a sigma of 24.5%. The NMOS diode's bottom units
carry 152 %², the bit 3 sink units 120, the mirror's units 89 and the bit 3 source units 65, and
the four single tops in that path (bit 3 source and sink, mirror, NMOS diode, 6.2 to 7.1% each)
carry 175, about 30% of the total. The PMOS diode and the reference device move up and down alike
and drop out. Over 60 seeds the DC ratio sigma is 25.9%, against 58.4% with one instance a leg.
Splitting those four tops into two halves (98 devices) gave 26.7% over the same seeds, no gain
within the spread. The cells reached their lower sigma with 22 devices in each of the mirror and
diode legs and 16 a side at code 8. The offset without mismatch at ss (−10 ps) is the same as
before and still takes most of the budget there.

## Next step
The units bring the worst seed close to the cells' (4.7 ps better at ss, 1.6 and 3.6 ps worse at
tt and ff) with a fifth of their extra devices. The 5 ps budget needs the offset without mismatch
at ss moved first, and then several times the units in the mirror and NMOS diode legs, which
every down current shares, and in the bit 3 legs with their tops.
