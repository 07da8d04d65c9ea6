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
the reason for each size beside the device. `spice/tileclk.sp` is the top level, and it holds a
6-bit preset DAC (`vpre`) that pulls VINT to a stored code while the loop is open. The control
logic is `rtl/tileclk_ctrl.sv`, clocked by REF. It starts the tile, finds a band and a preset
code for each of the five points by counting DIV against REF, and sets the integral pump code
of each point by calibration: it pumps CINT up for four REF periods at code 8, counts the
frequency change, and picks the code that gives Ki = 0.010, so the code follows the corner
without the logic knowing it. It then watches lock and hops between points
(`doc/control.md`). `tileclk/model.py` is the loop sampled once a REF cycle, written as its
equations read, with its parameters measured on the blocks at each corner.

## Results

The corners are tt (0.7 V, 25 °C, passives nominal), ss (0.665 V, 100 °C, R and C +20%) and
ff (0.735 V, 0 °C, R and C −20%). Every figure is at nominal wire loads (0.15 fF a net,
`wire_scale = 1`). "Schematic" figures come from transistor runs, "model" figures from the
sampled loop model on block figures that the same bench measured on transistors at that
corner. Doubled wire loads have not been run.

RESULTS_TABLE

The model bench places each point by the logic's own rules (band, preset code and ICP code)
and reads bandwidth and phase margin from a small phase step of the per-cycle model. The hop
is the logic's sequence from 2.5 to 3.5 GHz. The loop bench splits the 4 GHz loop in two runs,
because the whole transistor loop takes about 40 CPU minutes a corner. The settling run keeps
every block on transistors except the ring and dividers, which are behavioural and fitted at
the corner with their local slope and offset. It starts from the preset code through the DAC
with a 100 ps phase error. The transistor run is the whole top level, started in lock after
VINT has been trimmed to 100 ppm on the transistor deck. Lock means every REF edge within
10 ps of its DIV edge from that time to the end of a run that goes on at least 150 ns past it.

LOOP_TEXT

![Tuning curves](doc/img/tuning.png)

The datasheet (`doc/datasheet.md`) gives every row with its corner, source and run, and the
block figures behind the model.

## Commands

The project needs `signoff`, the project's sign-off tool, which runs every bench at every
corner and holds each figure to the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`. It also needs ngspice 45 with the ASAP7 kit under `$PDK_ROOT`, Icarus
Verilog, GNU make and Python 3 with the packages in `requirements.txt` (cocotb among them).

| What | Command |
|---|---|
| main job: the whole transistor loop at one corner, about 40 CPU minutes | `make loop CORNER=tt` |
| tests | `make test` |
| one bench at one corner | `make bench BENCH=model CORNER=ss` |
| the whole sign-off | `make signoff` |
| plots in `doc/img/` from the last sign-off run | `make plots` |

`.ci/run` installs the Python packages, runs `make test`, prints `signoff/pending` and runs
`signoff run` on every configuration in `signoff/`.

## Bench CPU time

Every command bench prints its ngspice CPU time as `cpu_s`.

CPU_TABLE

## Layout

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the top level `tileclk.sp` |
| `rtl/` | the control logic |
| `benches/` | command benches run by signoff (`model`, `loop`, `full_loop`, `osc`, `bias`, `vpre`, `logic`, `enable`, `thcp`, `pump`, `divider`, `buffers`) |
| `benches/logic/` | the cocotb cases and the Icarus reset test |
| `benches/behavioural/` | the behavioural ring and dividers of the settling run, and the first behavioural loop |
| `tileclk/` | the loop model, block characterisation, deck writers, ngspice runs and the measurements |
| `tests/` | pytest tests, and `tests/faults/` planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, control logic, design failures and plots |

## Status

STATUS_TEXT
