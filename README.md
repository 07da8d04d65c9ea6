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

RESULTS_TABLE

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

CPU_TABLE
