# Ki a code step spreads wider than the 4-bit ICP code

The calibration sets ICP = round(0.010·8·4·c0/(c1 − c0)) from a forced pump-up count, so Ki lands within about 9% of 0.010 only while the ideal code stays between about 5.5 and 15.5. Ki a code step is Tref·Iunit·Kvco/(CINT·f), from the pump bench's unit current and the osc bench's gain on VINT at each setting, both with VBN from the bias cell at the corner.

## What was tried
The pump unit was halved (5 µA into a 5.5-unit reference diode, 0.94 µA a unit at tt) after the V2I change raised the gain on VINT. The V2I degeneration was tried at 300, 450 and 509 Ω.

## What was seen
Schematic, wire_scale = 1. The unit current is 0.937 µA at tt, 1.387 µA at ss and 0.652 µA at ff (pump bench). The ideal code runs from 7.1 to 9.4 at tt, 10.9 to 18.3 at ss and 5.4 to 7.7 at ff over N = 8 to 16.

| N | tt | ss | ff |
|---|---|---|---|
| 8 | 0.00141 | 0.00088 | 0.00185 |
| 12 | 0.00131 | 0.00088 | 0.00163 |
| 16 | 0.00107 | 0.00055 | 0.00130 |

The spread is 3.4 to 1 against the 2.8 to 1 that the code covers, so ss at N = 16 would clamp at 15 (Ki 18% low) and ff at N = 8 would round to 5 (Ki 7% low).

## Cause
Ki goes as Iunit·gm_v2i·(df/dImaster)/(CINT·f). The bias unit over CINT is 1.24 times its tt value at ss and 0.84 at ff, which helps ss, but the ring part (df/dImaster)/f is 2.6 times larger at ff and 2 GHz, where the master runs at 0.33 mA, than at ss and 4 GHz, where the ring is switch limited in band 0. The V2I's gm is also 0.84 mS at ss and 1.57 mS at ff, because the VINT device is not fully degenerated at ss. More degeneration scaled all corners alike and did not narrow the spread.

## Next step
The spread comes from the ring and the V2I together, so the pump unit alone cannot close it. A pump unit taken from the master current would remove 1/Imaster but leave the ring's exponent and the V2I's gm, which together spread further. The code range is the cheaper fix: a fifth ICP bit (1 to 31) gives the calibration about 5.5 to 31 ideal codes with the same unit, which covers 5.7 to 1. The ring change proposed for Kp at ss (more headroom at the top of band 0) also raises Kvco at ss and 4 GHz.
