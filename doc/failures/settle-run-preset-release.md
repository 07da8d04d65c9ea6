# Settling run on the new pump: the preset's release steps VINT

## What was seen
The `.ci/run` of commit e6bcf06 (clean clone, empty HOME) was the first loop bench on the pump
with unit legs, split UP and DN switches, 1 GΩ bleeds on the legs' nodes and the preset
T-switch. Against the run of commit c6a3daf, on the old pump, at tt:

| Figure (loop bench, tt) | c6a3daf | e6bcf06 |
|---|---|---|
| settling run errors, cycles 0 to 4 (ps) | 100.6, 92.3, 76.2, 55.3, 36.9 | 103.4, 107.1, 101.9, 89.0, 77.2 |
| overshoot | −38.1 ps at 65 ns | none, settles to −4.4 ps |
| lock (ns) | 129 | 57 |
| fitted Kp, Ki (model 0.148, 0.0105) | 0.152, 0.0160 | 0.297, 0.0395 |
| model against the settling run | 10.6% | 55.3% |
| model against the frequency step | 2.7% | 3.8% |
| model against the transistor run | 7.5% | 5.8% |

At ss and ff the model missed the settling run by 44.3% and 106.9%, while it followed the
frequency step within 4.3% and 6.5% and the transistor run within 3.8% and 12.4%.

## First reading, which was wrong
The CI run's settling deck at tt was run by hand for its first 30 to 62 ns with the pump
subcircuit swapped (ngspice 45, schematic, 2 ps step). DIV minus REF at each REF edge after
the loop closes (ps):

| Pump in the deck | 13 ns | 17 ns | 21 ns | 25 ns | 29 ns |
|---|---|---|---|---|---|
| as built (unit legs, split switches, bleeds, preset T-switch) | 103.4 | 107.1 | 101.9 | 89.0 | 77.2 |
| as built without the bleeds | 103.4 | 107.1 | 101.8 | 89.0 | 77.1 |
| as built, legs' nodes started at VINT | 103.4 | 106.9 | 101.5 | 88.6 | 76.6 |
| unit legs, single switches, single preset switch | 100.6 | 92.9 | 77.5 | 57.0 | 39.1 |
| single-instance legs, split switches, preset T-switch | 103.4 | 107.1 | 101.9 | 89.0 | 77.2 |
| single-instance legs, single switches, single preset switch (c6a3daf) | 100.6 | 92.9 | 77.5 | 57.0 | 39.1 |

This was first read as the split UP and DN switches alone, and written down so. But every pump
with split switches in those runs also carried the preset T-switch, and every pump with single
switches the single preset switch, so the runs could not tell the two apart.

## Cause
VINT in the same deck, read every 2 ns from PRE's fall at 12 ns: with the as-built pump it fell
from 398.19 to 397.28 mV within 60 ps of the fall, and on the old pump it rose by 0.08 mV, the
charge of the first cycle's pulses. The as-built pump with the single preset switch put back
(100.6, 92.9, 77.4, 56.9, 38.8 ps) gave the old response; the T-switch without its two holds
on the middle node gave the new one (103.4, 107.0, 101.8, 88.9, 77.0 ps). The waves of PRE's
fall show why: the DAC's enable is PRE, so the DAC pulled VPRE from 0.398 V to 0 V between 20
and 70 ps after the fall, while the T-switch, whose NMOS gates sit behind a second inverter
that drives 136 fins, was still half on (its gate 0.67 to 0.50 V). Through the half-open switch
the falling DAC took about 9 fC off CINT, the integral charge of 100 ps of phase error for a
whole cycle. The single switch, with its NMOS gate on PRE itself, opened before the DAC fell.

The vpre bench now releases PRE at the end of each settling deck and prints the VINT step over
1.5 ns after the fall (`release_code*_mv`, `release_step_mv`, pump idle). On the as-built pump
it was −0.61 to −1.43 mV at tt, −0.63 to −1.31 mV at ss and −0.68 to −1.87 mV at ff over codes
0, 31, 32 and 63.

## Fix
- The DAC lets go late: its bits and RA's head follow `dac_en`, the NAND of EN's inverse and a
  copy of it delayed by 80 kΩ and 5 fF, which rises with EN at once and falls after it by the
  RC's 0.69 time constants, 276 ps (177 ps with R and C both 20% low; computed, not measured).
- With the DAC released late the switch's own charge was left, +0.12 to +0.43 mV over the window
  and corners. Dummies on VINT with source and drain tied and the opposite gate phase take it
  back: half the NMOS's fins and the whole PMOS's.

| Release step over codes 0, 31, 32, 63 (mV, vpre bench) | tt | ss | ff |
|---|---|---|---|
| as built before | −0.61 to −1.43 | −0.63 to −1.31 | −0.68 to −1.87 |
| DAC released late | 0.12 to 0.27 | 0.08 to 0.21 | 0.15 to 0.43 |
| late, dummies of 34 and 70 fins | 0.09 to 0.17 | 0.05 to 0.14 | 0.11 to 0.27 |
| late, dummies of 68 and 140 fins | 0.06 to 0.07 | 0.02 to 0.06 | 0.08 to 0.12 |
| late, dummies of 34 and 140 fins (kept) | −0.017 to 0.014 | −0.029 to 0.023 | −0.037 to 0.040 |

The leak on CINT with the dummies is 0.240, 0.660 and 0.378 nA at tt, ss and ff (0.158, 0.536
and 0.307 before), inside its 1 nA. In the settling deck at tt with the late DAC and the kept
dummies the errors are 100.6, 93.1 and 77.7 ps at 13, 17 and 21 ns, the old response.

The bench's own release at ff, and the late DAC at tt, first stopped the settling decks with
the time step at 1e-23 s on the bit inputs; `chgtol=1e-16` in those decks cures it and gives
VINT within 2 µV of a run at a 2 ps step.

All runs are `signoff sim signoff/tileclk.toml vpre --corner X` on the schematic at wire_scale 1
(commit d16ac68 with the variants swapped into spice/), and hand runs of the settling deck of
the CI run of commit e6bcf06.
