# Bothmode tile clock datasheet

Bothmode multiplies a 250 MHz reference by an even N from 8 to 16 with a dual-path ring PLL on
ASAP7 low-threshold FinFETs. This sheet gives every row of the specification with the run that
made its figure. "Schematic" means transistors with ideal R and C and a wire capacitor of
0.15 fF on every net (`wire_scale = 1`). "Model" means the sampled loop model run on block
figures that the same bench measured on the schematic at that corner. Nothing comes from an
extracted layout, because nothing is drawn on this kit, and no row has been run with doubled
wire loads yet, so the margin at 2× wires is not known for any row.

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| tt | typical | 0.7 V | 25 °C | nominal |
| ss | slow | 0.665 V | 100 °C | +20% |
| ff | fast | 0.735 V | 0 °C | −20% |

## Specification and project rows

RESULTS_SOURCE

RESULTS_TABLE

## Loop gains at every point

The model bench characterises the blocks at its corner on the schematic (DAC curve and
settling, ring and V2I at the inner preset limits of every band that the band search probes
and around each point's lock voltage, the share of IPROP that reaches the ring, PFD and pump,
and the THCP at the DIV2 leads of N = 8 and 16), places each point by the logic's own rules,
and runs the model. These figures come from `signoff sim signoff/tileclk.toml model --corner
CORNER` on the final circuits.

| Block figure | tt | ss | ff |
|---|---|---|---|
| VBN of the bias cell (V) | 0.3227 | 0.3605 | 0.2926 |
| REF high time at the THCP (ns) | 2.0010 | 2.0015 | 2.0006 |
| PFD reset delay (ps) | 30.56 | 38.50 | 26.10 |
| pump unit, up (µA) | 0.9176 | 1.3590 | 0.6259 |
| pump unit, down (µA) | 0.9344 | 1.3793 | 0.6437 |
| PFD and pump zero offset (ps) | -7.59 | -12.73 | -9.13 |
| CINT (pF) | 10.000 | 12.000 | 8.000 |
| THCP output limit (µA) | 16.50 | 15.82 | 14.19 |
| THCP zero offset at N = 16, no mismatch (ps) | 1.59 | -8.09 | 5.30 |

| N | Band | VPRE code | ICP code | Kp | Ki | Bandwidth (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|
| tt, 8 | 9 | 53 | 9 | 0.1658 | 0.01015 | 9.874 | 66.63 |
| tt, 10 | 6 | 53 | 9 | 0.1718 | 0.01014 | 10.100 | 67.55 |
| tt, 12 | 4 | 55 | 9 | 0.1292 | 0.00966 | 8.468 | 59.92 |
| tt, 14 | 2 | 53 | 9 | 0.1468 | 0.00966 | 9.061 | 64.01 |
| tt, 16 | 0 | 50 | 9 | 0.1562 | 0.00946 | 9.352 | 66.13 |
| ss, 8 | 8 | 54 | 15 | 0.1536 | 0.01010 | 9.440 | 64.34 |
| ss, 10 | 5 | 48 | 13 | 0.1430 | 0.01021 | 9.100 | 61.98 |
| ss, 12 | 3 | 48 | 14 | 0.1225 | 0.01057 | 8.540 | 56.19 |
| ss, 14 | 1 | 45 | 14 | 0.1181 | 0.01048 | 8.390 | 55.06 |
| ss, 16 | 0 | 55 | 15 | 0.1039 | 0.00819 | 7.235 | 57.20 |
| ff, 8 | 11 | 53 | 8 | 0.1624 | 0.01021 | 9.759 | 66.01 |
| ff, 10 | 7 | 52 | 8 | 0.1678 | 0.01033 | 9.988 | 66.69 |
| ff, 12 | 4 | 51 | 7 | 0.1728 | 0.00910 | 9.896 | 69.22 |
| ff, 14 | 2 | 51 | 8 | 0.1765 | 0.01017 | 10.292 | 68.17 |
| ff, 16 | 1 | 54 | 8 | 0.1677 | 0.00945 | 9.780 | 67.99 |

The ICP code is set by the calibration rule, so it follows the corner. At ss and N = 8 and 16
it reaches the top of the 4-bit code, and Ki at ss and 4 GHz is 0.0082, 2% inside its window.

LOOP_SECTION
