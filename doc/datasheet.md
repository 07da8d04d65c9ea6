# Bothmode tile clock datasheet

Bothmode multiplies a 250 MHz reference by an even N from 8 to 16 with a dual-path ring PLL on
ASAP7 low-threshold FinFETs. This sheet gives every row of the specification with the run
that made its figure. All figures come from the schematic (transistors with ideal R and C and
a wire capacitor of 0.15 fF on every net, `wire_scale = 1`). Nothing here comes from a model,
because the loop model is not built yet, and nothing comes from an extracted layout, because
nothing is drawn on this kit.

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| tt | typical | 0.7 V | 25 °C | nominal |
| ss | slow | 0.665 V | 100 °C | +20% |
| ff | fast | 0.735 V | 0 °C | −20% |

## Specification rows

"Margin at 2× wires" is the change of the figure with `wire_scale = 2`. That run has not been
made yet for any row, so the column says so.

| Row | Limit | tt | ss | ff | Bench | Margin at 2× wires | Status |
|---|---|---|---|---|---|---|---|
| range_low, lowest band at VINT 0.2 V | ≤ 2.0 GHz | 1.510 | 1.271 | 1.726 | osc | not run | met |
| range_high, highest band at VINT 0.45 V | ≥ 4.0 GHz | 5.756 | 4.666 | 6.504 | osc | not run | met |
| band_overlap, least adjacent overlap | ≥ 10% | 74.4 | 52.5 | 83.3 | osc | not run | met |
| lock_typical, lock from a 100 ps step at tt | ≤ 300 ns | 197 | | | loop | not run | met |
| lock, lock from a 100 ps step at every corner | ≤ 300 ns | 197 | not measured | not locked | loop | not run | pending |
| spur, reference spur at 4 GHz | ≤ −35 dBc | −54.6 | −39.2 | −36.6 | loop | not run | met |
| spur_stretch | ≤ −40 dBc | −54.6 | −39.2 | −36.6 | loop | not run | stretch, met at tt only |
| dj, deterministic jitter at 4 GHz | ≤ 6 ps | 0.89 | 2.80 | 3.66 | loop | not run | met |
| power, supply power at 4 GHz | ≤ 12 mW | 3.16 | | | loop | not run | met |
| bias_start, bias within 5% after a supply ramp | ≤ 3000 ns | 372.9 | 510.7 | 255.7 | bias | not run | met |
| model_agreement, rj, bw_low, bw_high, phase_margin, hop_settle, hop_period | see the specification | | | | model | | not built |
| spur_mismatch, dj_mismatch | −35 dBc, 6 ps | | | | mismatch | | not built |
| logic_bench, logic_cases, reset_test | 0 failures, 8 cases, 0 unknowns | | | | logic | | not built |
| route_clean, setup and hold slack at slow and fast | 0, ≥ 0 ns | | | | flow | | not built |

The project's own rows on the oscillator bench are held the same way.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| latch_recovery, ring forced into the P = N latch runs again after EN | ≤ 5 ns | 0.86 | 0.99 | 0.76 |
| div2_tracking, div2 against half the ring frequency over every band | ≤ 0.5% | 0.050 | 0.051 | 0.031 |

The loop figures come from `signoff sim signoff/tileclk.toml loop --corner CORNER`. At ss every
REF edge is within 10 ps of its DIV edge from 253 ns on, but the 350 ns run holds that for only
97 of the 150 ns needed. At ff the error falls from 56 ps to 12.8 ps by the end of the run.

| Loop preset and gain | tt | ss | ff |
|---|---|---|---|
| band | 3 | 3 | 1 |
| VINT preset | 0.351 V | 0.295 V | 0.372 V |
| preset frequency | 3.9994 GHz | 3.9965 GHz | 3.9998 GHz |
| Kvco on VINT at the preset | 6.22 GHz/V | 1.81 GHz/V | 11.05 GHz/V |
| ICP code | 5 | 15 | 2 |
| Ki from the measured Kvco and a 2 µA pump unit | 0.0062 | 0.0045 | 0.0055 |
| phase step at the first edge | 95.6 ps | 100.6 ps | 86.8 ps |

The bench sets the ICP code from the pump's unit current at tt (2 µA). The unit current follows
the bias, which gives 14.9 µA at ss and 6.7 µA at ff against 10 µA at tt, so the real Ki is
about 0.0067 at ss and 0.0037 at ff.

## Oscillator at 4 GHz

From the osc bench, with VBN made by an ideal 10 µA into the bias diode. The loop bench uses
the real bias, whose unit current is 10 µA at tt, 14.9 µA at ss and 6.7 µA at ff, so its band
and VINT for 4 GHz differ at ss and ff.

| Figure | tt | ss | ff |
|---|---|---|---|
| band for 4 GHz | 3 | 1 | 4 |
| VINT for 4 GHz | 0.346 V | 0.316 V | 0.344 V |
| Kvco on VINT | 6.20 GHz/V | 3.42 GHz/V | 8.35 GHz/V |
| ring gain on IRING | 1.51 GHz/mA | 1.98 GHz/mA | 1.29 GHz/mA |
| IRING | 3.37 mA | 2.66 mA | 3.91 mA |
| IPROP gain K = dIRING/dI(IPROP) | 4.09 | 2.66 | 4.95 |
| ring and V2I power | 2.94 mW | 2.25 mW | 3.53 mW |
| IRAMP | 31.6 µA | 27.9 µA | 34.5 µA |

## Blocks

| Bench, figure | tt | ss | ff |
|---|---|---|---|
| thcp, ramp slope (IRAMP 40 µA) | 0.310 V/ns | 0.255 V/ns | 0.388 V/ns |
| thcp, charge gain at N = 16 | 0.153 fC/ps | 0.099 fC/ps | 0.206 fC/ps |
| thcp, zero offset at N = 16 (no mismatch) | 0.35 ps | 14.0 ps | −4.4 ps |
| thcp, output limit | 25.0 µA | 22.8 µA | 26.8 µA |
| pump, PFD reset pulse | 19.7 ps | 21.7 ps | 17.5 ps |
| pump, unit current | 2.04 µA | 2.03 µA | 2.07 µA |
| pump, up and down mismatch over VINT 0.2 to 0.45 V | 1.5% | 4.3% | 1.8% |
| pump, zero offset against the PFD | −3.7 ps | −10.2 ps | −3.4 ps |
| pump, VINT preset settling | 11.6 ns | 20.7 ns | 6.1 ns |
| divider, DIV period error | 0 ps | 0 ps | 0 ps |
| divider, highest counter clock | 24 GHz | 20 GHz | 28 GHz |
| bias, unit current | 9.95 µA | 14.9 µA | 6.74 µA |
| bias, power | 19.0 µW | 26.1 µW | 14.4 µW |
| buffers, REF duty error | 0.03% | 0.08% | 0.02% |
| buffers, output buffer power at 4 GHz into 30 fF | 84 µW | 85 µW | 84 µW |

Each figure comes from `signoff sim signoff/tileclk.toml BENCH --corner CORNER` on the
schematic with `wire_scale = 1`. The THCP bench holds IRAMP at 40 µA and VBN at an ideal
10 µA, so its slope and gain at ss and ff differ from what the loop sees.
