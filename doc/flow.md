# Control logic through the OpenROAD flow

The control logic (`rtl/tileclk_ctrl.sv`) is taken from RTL to a routed layout by the stock
OpenROAD flow scripts on the asap7 platform of the kit, with the flow's own settings apart from
those below. `flow/run.sh OUT` runs it with `flow/config.mk` and `flow/tileclk_ctrl.sdc`, and the
flow writes every file (logs, reports, results, the GDS) under `OUT`. The folder must lie outside
the project or in its `build/`. Nothing of the flow is copied into the project.

The flow bench (`benches/flow.py`) runs the script in its own signoff folder and reads the
figures from the flow's reports (`tileclk/flowreport.py`). A report or section that is missing
or can't be read fails the bench.

## Settings

| Setting | Value | Why |
|---|---|---|
| platform | asap7, RVT cells | the tile's kit |
| front end | `read_slang` (SYNTH_HDL_FRONTEND = slang) | the RTL is SystemVerilog |
| synthesis corner | CORNER = WC | the flow's default maps on the fast library |
| timing corners | CORNERS = slow fast, with the platform's WC and BC NLDM libraries | repair and reports at both ends |
| derate | late 1.05, early 0.95 (in the SDC) | on-chip variation |
| HOLD_SLACK_MARGIN | 20 ps | hold is repaired to 20 ps at both corners |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.60 | |
| NUM_CORES | 2 | CI runs benches side by side |
| POST_FINAL_REPORT_TCL | `flow/corners.tcl` | writes the worst path of each group at each corner to `6_corners.rpt`, after extraction |

The slow corner is the platform's SS library at 0.63 V and 100 °C, and the fast one its FF
library at 0.77 V and 25 °C. The flow's final report gives the worst of both corners, so the
hook reports each one on its own.

## Clocks and constraints

The SDC is in ps and fF, as the platform's libraries are.

| Clock | Port | Period | Where the figure comes from |
|---|---|---|---|
| ref_clk | ref_clk | 4000 ps | REF, 250 MHz |
| div_clk | div_clk | 1400 ps | the fastest DIV the logic can meet, see below |

DIV is the ring divided by 2M with M from 4 to 8. Locked, it runs at 250 MHz, but the band
search runs the ring open loop at any band and at preset codes up to 55, and an upward hop keeps
the old M for 8 REF cycles while VINT moves to the new code. We bound it by band 0 at code 55,
which runs 4.418 GHz at ff and 0 °C (row `reach_high` in the datasheet), raised by the 25.3%
that a point found at 0 °C gains at 100 °C at tt (drift bench, `drift_margin` in the pending
list), and divided by the smallest ratio, 8. That gives 692 MHz, and the clock is set a little
faster at 714 MHz. The bound also covers band 0 at the top of the window at the fast and hot
crossing at low supply (5.53 GHz in the crossings document, or 691 MHz of DIV).

The two clocks are declared asynchronous (`set_clock_groups -asynchronous`), because every
crossing between them is a two-flop synchroniser or the count bus, which REF reads only while it
stands still (control logic document, Clocks and crossings). rst_n, hop_req and hop_point enter
through their own synchronisers and are false paths. Every output gets an output delay of 20% of
the REF period. The half-cycle path from window_request to the falling-edge flop window_gate is
timed as it is, with 2 ns.

## Results

From `signoff sim signoff/tileclk.toml flow --corner tt` on commit c4960aa, beside other jobs.
The same command on commit 59d2c21, with the same flow files, gave the same slacks, cells and
area in 381.6 s of wall time and 628.3 s of CPU. Slacks are those of the routed layout with
parasitics extracted by OpenRCX. Cells and area leave out fill and tap cells.

| Figure | Value |
|---|---|
| cells | 3330 (370 flops, 372 tie cells) |
| area | 411.25 µm² |
| worst setup slack, slow | 0.6209 ns (div_count, 1.4 ns clock) |
| worst hold slack, slow | 0.0503 ns |
| worst setup slack, fast | 1.0472 ns |
| worst hold slack, fast | 0.0219 ns (hop_point synchroniser) |
| routing violations | 0 |
| flow wall time | 432.3 s |
| flow CPU time | 705.1 s |

Every flop has an asynchronous clear, and the platform's only such flop (DFFASRHQNx1) also has a
set, which takes a tie cell each. Detailed routing takes about 5.5 of the 10.5 CPU minutes.

## Hold repair and the planted fault

The flow repairs hold after the clock tree and after global routing, and neither found a hold
violation at its 20 ps margin (RSZ-0033 in both logs). The design keeps its hold margin without
a single hold buffer, because every short path is a flop driving a flop of the same tree. With
hold repair dropped (HOLD_SLACK_MARGIN = −10000 ps in a copy of the script of commit f4d73f5,
run by `flow/run.sh`) the flow built the same routed database (its checksum in the flow's log is
the same) and gave the same slacks, 21.92 ps of hold at the fast corner. A fault that drops hold
repair would therefore pass every row.

The fault we plant instead is a constraint slip that the flow's rows do catch
(`tests/faults/crossing_multicycle_hold.patch`, row `hold_fast`). It constrains the crossing the
way a count bus is often constrained, with a false path from REF to DIV and a two-cycle setup
from DIV to REF, and leaves out the matching `set_multicycle_path 1 -hold`. The hold check of
the count bus then moves one REF period later, so each of its 13 endpoints (the 12 count bits
and ack_meta) needs about 4 ns of delay. The flow's hold repair inserted 36 buffers after the
clock tree, none after global routing, and stopped with RSZ-0064 both times. The planted copy
then gave these figures against the clean run above (`signoff run` with `--only faults` on a
configuration that held only the flow bench and this fault, on commit 2e4934f, beside other
jobs). A first run of the same patch on commit 59d2c21 gave the same slacks and cells in 450.1 s
of wall time and 741.4 s of CPU.

| Figure | Clean | Planted |
|---|---|---|
| worst hold slack, fast | 0.0219 ns | −3.9700 ns |
| worst hold slack, slow | 0.0503 ns | −3.9278 ns |
| worst setup slack, slow and fast | 0.6209 and 1.0472 ns | 0.6174 and 1.0463 ns |
| cells | 3330 | 3366 |
| area | 411.25 µm² | 413.88 µm² |
| flow wall and CPU time | 432.3 s and 705.1 s | 470.2 s and 776.2 s |

signoff reported the fault as caught by `spec:hold_fast` (−3.97 ns against at least 0). In CI
the fault runs the flow once more, about 8 minutes of wall time and 13 CPU minutes.

## Run time

The bench takes 628 to 705 CPU seconds against the 5 CPU minutes that the verification plan gives it
(`flow_cpu` in the pending list). Detailed routing takes 5.5 of those minutes, most of it in its
first two iterations, which start from about 600 violations. A sparser floorplan
(CORE_UTILIZATION 30%, PLACE_DENSITY 0.45) routed more slowly (263 s of wall time in place of
203 s, `flow/run.sh` on a copy of commit 59d2c21), so the settings above are kept.

## Doubled wire loads

The analog blocks are run at doubled wire loads by `make margins`, and `make flow-2x` does the same
for the routed logic. It copies the extracted SPEF with every ground and coupling capacitance times
2 and every resistance as it is, then times the original and the copy one after the other in a
single OpenROAD session (`flow/wires_2x.tcl`). The session loads the design, the slow and fast
libraries and the flow's SDC with its 5% derate as the final report does, and writes the same report
as `flow/corners.tcl`. The command fails unless the nominal slacks equal the flow's own report and
the wire capacitance of div_clk doubles.

This section is written by `make flow-2x` (`tools/flow_2x.py`) on commit 9d50bfa, which ran the flow
and then the timing in 376.3 s of wall time and 611.8 s of CPU, beside other jobs. The figures are
static timing of the routed layout, not of a schematic or the model.

| Row | Limit | Nominal wires | Doubled wires | Change |
|---|---|---|---|---|
| setup_slow | ≥ 0 ns | 0.6209 ns | 0.5801 ns | −0.0408 ns |
| hold_slow | ≥ 0 ns | 0.0503 ns | 0.0506 ns | +0.0002 ns |
| setup_fast | ≥ 0 ns | 1.0472 ns | 1.0352 ns | −0.0120 ns |
| hold_fast | ≥ 0 ns | 0.0219 ns | 0.0217 ns | −0.0002 ns |

Every row meets its limit at doubled wire loads. Routing violations (row `route_clean`) belong to
the layout, which doubled wire loads leave as it is, so that row is the same at both.
