# Mismatch spur at ss: the whole transistor loop sits 5.1 dB below the model

## What was seen
The mismatch loop bench takes the mismatch bench's worst seed and runs the whole tile on
transistors with that seed's netlist, started in lock at the model's settled error. It ran once
at ss (`make mismatch-loop CORNER=ss`, schematic, commit 4cf6e78, on a machine loaded by other
runs). Seed 7 gave the largest model spur, with the pump zero at 11.53 ps and the THCP zero at
−45.09 ps. The tile's own characterisation on the same netlist read −43.91 ps and 11.53 ps, so
the zeros themselves agree. The loop ran on band 0, VPRE code 55 and ICP code 15, and ended by
the settled-window rule after 42 REF cycles.

| Figure | model | whole transistor loop |
|---|---|---|
| spur (dBc) | −36.64 | −41.75 |
| DJ, peak to peak (ps) | 2.623 | 1.443 |
| settled error (ps) | 11.53 | 3.92 |
| settled error less the THCP zero (ps) | 56.62 | 49.01 |

`spur_difference_db` is −5.10 dB, so the model is pessimistic by more than the 3 dB we allow.
CPU was 1698 s on the loaded machine: 510 s for the survey, 874 s for the closed loop, and the
rest for the tile's bias, blocks and two trim runs.

## Cause
Two effects add up. The bench now reads where each path stops pulling and the large-signal Kp
(`tile_integral_zero_ps`, `tile_advance_slope`, `tile_advance_zero_ps`, `model_kp_large` and
`tile_kp_large`). Those readings were added after the run, so the figures below come from them
applied to the stored waves of the run above, which reproduce every figure the run printed. The
pulse's advance is the cycle's mean ring frequency against the ring's rate from 0.15 ns after the
REF fall to the next REF edge.

The proportional path on transistors moves the ring less than the model's pulse does. Over the
settled window the tile ran 3.15 MHz above its own between-pulse frequency, which advances DIV
by 3.15 ps a cycle at 49.01 ps from the THCP zero, so the large-signal Kp is 0.0643. The model's
trim target shows its pulse adds 5.625 MHz at 56.62 ps (the ring runs at 3.994375 GHz between
pulses in the model's settled loop), so its Kp is 0.0993. That ratio of 0.65 is 3.8 dB. A line
through the advance of every cycle of the run (errors from 3.6 to 19.1 ps) has a slope of 0.0835,
0.84 of the model's, and reaches zero at −33.78 ps, 10 to 11 ps later than the THCP zero that
both characterisations read. So most of the gap looks like an offset between the THCP's zero and
the error at which IPROP stops speeding the ring, and the rest is a gain from error to ring
frequency about 16% below the model's. The zero at −33.78 ps is an extrapolation 37 ps beyond the
errors the run covered, and it is not known yet whether it comes from the THCP in the loop (its
lead from the real divider, or the level its autozero holds when it pulses every cycle) or from
the V2I.

The run also ended before the loop had settled. The error rose from 11.71 ps to 19.05 ps at cycle
9 and swung down to 3.59 ps at cycle 37. The rule holds every error within 1 ps of the mean for
40 ns, and the slow trough met it from cycle 31. VINT was still falling 12 to 13.6 µV a cycle at
the end, and a line through the VINT change of every cycle crosses zero at 9.64 ps, which is where
the integral path would hold the loop. At 9.64 ps the pulse would be about 15% larger than at
3.92 ps, so a settled run would read about −40.5 dBc, still 3.9 dB under the model. This is also
why the start swung. The open loop was trimmed to the model's between-pulse frequency, and the
weaker pulse left the closed loop 1.7 to 1.9 ps a cycle slow.

The pump ripple is not the cause. VINT falls 12.6 µV over each settled cycle, which moves the ring
by about 30 kHz between the two halves of the cycle against a 6.5 MHz step from the pulse.

## What was tried
Nothing was changed in the model or the circuit. The one run above is the whole record.

## Fix
The model's proportional pulse should come from the ring's response as the tile sees it. The
THCP zero used for the pulse should be read where IPROP stops moving the ring, from one deck of the
THCP, V2I and ring with the divider's own DIVE and DIV, and the share should come from that deck
too. The settled-window rule should also check that VINT has stopped moving, or require a count
of cycles as the loop bench does, so that a slow swing cannot pass for a settled loop.
