# Bothmode tile clock

Bothmode is a per-tile clock generator for a many-core accelerator. It is a dual-path ring PLL
on ASAP7 low-threshold FinFETs (nmos_lvt, pmos_lvt) that multiplies a 250 MHz reference by an
even N from 8 to 16, so a tile runs at 2.0, 2.5, 3.0, 3.5 or 4.0 GHz from 0.7 V ±5% and 0 to
100 °C. The proportional path is a track-and-hold charge pump (THCP). One ramp started by the
divider is sampled by the reference and by the divider edge, and an OTA drives the held
difference into the ring's V2I for a fixed pulse. The integral path is a plain charge pump
into CINT, driven by a tri-state PFD that also gives frequency acquisition.

```
                 +-----+ UP/DN +-----+ VINT  +-----+  IRING  +------------------+    +--------+
 REFIN -> refbuf>| PFD |------>| CP  |--+--->| V2I |-------->| ring, 4 stages,  |--->| outbuf |--> CLK (30 fF)
            |    +-----+  RST  +-----+  |    +-----+         | bands B[3:0]     |    +--------+
            |       ^    |        CINT -+      ^  ^ IRAMP    +------------------+
            |       |    v                     |  |                  | P3
            |       |  +----------------+ IPROP|  |            +-----------+   +-------------+
            +-------)->| THCP: one ramp,|------+  +------------| div2 TSPC |-->| divm /4..8  |
            |       |  | two holds, OTA |                      +-----------+   +-------------+
            |       |  +----------------+<-------- DIVE, DIV ----------------------+    |
            |       +----------------------------- DIV ---------------------------------+
            +--> bias: constant-gm cell, switched-capacitor resistor clocked by REF
```

Every analog block is a hand-written SPICE subcircuit under `spice/`, one block a file, with
the reason for each size beside the device. `spice/tileclk.sp` is the top level. The control
logic, the sampled loop model and the preset DAC are not built yet (see Status).

## Results

Every figure below comes from the schematic (transistors, nominal wire loads of 0.15 fF a net,
`wire_scale = 1`) unless it says otherwise, and names the bench and corner that made it. The
corners are tt (0.7 V, 25 °C, passives nominal), ss (0.665 V, 100 °C, R and C +20%) and ff
(0.735 V, 0 °C, R and C −20%). Doubled wire loads have not been run yet.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| lowest band at VINT 0.2 V | ≤ 2.0 GHz | 1.510 | 1.271 | 1.726 | osc, schematic |
| highest band at VINT 0.45 V | ≥ 4.0 GHz | 5.756 | 4.666 | 6.504 | osc, schematic |
| least band overlap | ≥ 10% | 74.4 | 52.5 | 83.3 | osc, schematic |
| lock from a 100 ps phase step, tt row | ≤ 300 ns | 197 | | | loop, schematic |
| lock from a 100 ps phase step, every corner | ≤ 300 ns | 197 | not measured | not locked | loop, schematic |
| reference spur at 4 GHz | ≤ −35 dBc | −54.6 | −39.2 | −36.6 | loop, schematic |
| deterministic jitter at 4 GHz | ≤ 6 ps | 0.89 | 2.80 | 3.66 | loop, schematic |
| supply power at 4 GHz | ≤ 12 mW | 3.16 | | | loop, schematic |
| bias start-up after a supply ramp | ≤ 3000 ns | 373 | 511 | 256 | bias, schematic |
| bandwidth, phase margin, hop, random jitter, model agreement | | | | | model not built |
| spur and DJ over ten mismatch seeds | | | | | mismatch bench not built |

The loop figures come from the closed transistor loop at 4 GHz (N = 16), started from the
corner's own band and VINT preset with a phase step of about 100 ps, and run for 350 ns. Lock
means every REF edge within 10 ps of its DIV edge from that time to the end of a run that goes
on at least 150 ns past it. Spur and DJ are read from the last 100 ns of the output (Hann
windowed FFT of CLK, and the peak-to-peak edge time error of CLK).

![Tuning curves](doc/img/tuning.png)

At ss every REF edge is within 10 ps of its DIV edge from 253 ns on, but the 350 ns run holds
that for only 97 of the 150 ns that the lock definition needs, so the figure is not measured.
At ff the error falls from 56 ps to 12.8 ps by the end of the run. Both stand in
`signoff/pending`. The stretch limit for the spur (−40 dBc) is met at tt only.

![Phase error of the closed transistor loop at tt](doc/img/lock_tt.png)

The datasheet (`doc/datasheet.md`) gives every row of the specification with its corner,
source and wire-load condition.

## Commands

The project needs `signoff`, the project's sign-off tool, which runs every bench at every
corner and holds each figure to the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`. It also needs ngspice 45 with the ASAP7 kit under `$PDK_ROOT`, GNU make and
Python 3 with the packages in `requirements.txt`.

| What | Command |
|---|---|
| main job: the closed transistor loop at tt | `make loop` |
| tests | `make test` |
| one bench at one corner | `make bench BENCH=osc CORNER=ss` |
| the whole sign-off | `make signoff` |
| plots in `doc/img/` from the last bench runs | `make plots` |

`.ci/run` installs the Python packages, runs `make test`, prints `signoff/pending` and runs
`signoff run` on every configuration in `signoff/`.

## Layout

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the top level `tileclk.sp` |
| `benches/` | command benches run by signoff (`osc`, `loop`, `bias`, `thcp`, `pump`, `divider`, `buffers`) |
| `benches/behavioural/` | the loop closed on behavioural blocks, the fallback settling run |
| `tileclk/` | ngspice runs and the edge, lock, TIE and spur measurements |
| `tests/` | pytest tests of the measurements, and `tests/faults/` planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, control rules, design failures and plots |

## Status

This is the first closed loop on transistors. What is not met or not built yet stands in
`signoff/pending`, one row each with its reason, and CI prints that list. The largest open
parts are the control logic (`rtl/`), the sampled loop model with its rows (bandwidth, phase
margin, hop and random jitter), the mismatch bench, the OpenROAD flow for the logic, the
preset DAC, the THCP autozero and three of the four planted faults.

## Bench CPU time

Every command bench prints its ngspice CPU time as `cpu_s`. These figures were measured on this
machine with the three corners of a bench running at once.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 2364 s | 2365 s | 2540 s |
| osc | 349 s | 321 s | 300 s |
| bias | 127 s | 130 s | 133 s |
| thcp | 246 s | 212 s | 213 s |
| pump | 188 s | 183 s | 175 s |
| divider | 111 s | 131 s | 125 s |
| buffers | 5 s | 4 s | 3 s |

The loop's budget is 25 minutes a corner on one core, and it takes about 40. Its 449
transistors cost about 9 µs each a Newton iteration, and the run needs a maximum step of 2 ps,
because at 3 ps ngspice aborts at ff with "Timestep too small". This miss stands in
`signoff/pending`.
