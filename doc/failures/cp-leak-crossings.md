# Leak on CINT in lock at the four crossings

## What was seen
The vpre bench reads `vint_leak` with the PFD driving the pump at zero error into a held VINT,
at ICP codes 1 and 15 and at both ends of the window widened to the DAC's ends. At every
crossing it misses its 1 nA, as it does at the three corners. Runs of `make crossings` on commit
084a94a (vpre bench, schematic, wire_scale 1), leak out of CINT in nA:

| Reading | ss, 0 °C, R and C +20% | ff, 100 °C, 0.665 V, R and C −20% | ss, 100 °C, R and C −20% | ff, 0 °C, 0.735 V, R and C +20% |
|---|---|---|---|---|
| code 1, low end | −16.08 | −34.66 | −46.85 | −7.87 |
| code 1, high end | 12.19 | 27.00 | 30.33 | 2.26 |
| code 15, low end | −1.68 | −2.86 | −2.95 | −2.06 |
| code 15, high end | 1.77 | 3.02 | 2.71 | 1.85 |
| `vint_leak` | 16.08 | 34.66 | 46.85 | 7.87 |
| idle pump, worst of 11 levels | 0.16 | 1.07 | 0.66 | 0.39 |
| window (V) | 0.187 to 0.427 | 0.185 to 0.424 | 0.170 to 0.413 | 0.217 to 0.480 |

The corners gave 16.60 nA at tt, 44.64 nA at ss and 8.39 nA at ff (CI run of commit e13e0e3).

## Cause
The same as in "Leak on CINT in lock: unused legs and bleeds". At code 1 the unused legs'
switches still follow UP and DN and pull their sw nodes towards a rail every cycle, and at
code 15 the used legs' bleeds carry the leak. The channel leak of the unused legs grows with
temperature, so both 100 °C crossings are the worst and the two 0 °C crossings the least,
whatever the transistors. The low end of the window is lowest at ss with fast passives
(0.170 V), and the leak at code 1 is largest there.

The idle pump at the fast-and-hot crossing leaks 1.07 nA. That reading has no row now, but it
is above the 0.49 nA in and 0.72 nA out that the design review found there in its fifth reading, before the
pump was built from units.

## Not mended
The `vint_leak` row has three recorded attempts (pass gates on the unused bits' switches, a
bleed chain and larger bleeds), so the crossings are recorded and no new attempt is made. The
pass gates that hold the unused legs off stay the next step, with a pump-zero reading that
holds in steady lock.
