# Control logic

The control logic (`rtl/tileclk_ctrl.sv`) starts the tile, calibrates every DVFS point, closes
the loop at the requested point, watches lock and runs hops between points. It is synthesisable
SystemVerilog clocked by REF with an asynchronous active-low reset. We calibrate by counting DIV
edges over fixed numbers of REF cycles with the loop open and VINT held by the preset DAC, so
every code it stores comes from the ring it drives, at the corner it runs at.

## Ports

| Port | Width | Direction | Meaning |
|---|---|---|---|
| ref_clk | 1 | in | REF, 250 MHz |
| rst_n | 1 | in | asynchronous reset, active low |
| div_clk | 1 | in | DIV from the divider |
| hop_req, hop_point | 1, 3 | in | request for DVFS point 0 to 4 (N = 8, 10, 12, 14, 16) |
| band | 4 | out | ring band code, 15 is the slowest |
| m_sel | 3 | out | counter modulus M − 4, equal to the point number |
| icp | 4 | out | integral pump code |
| vpre | 6 | out | preset DAC code |
| en_bias, en_ring, en_loop | 1 each | out | bias, ring and THCP enables |
| preset | 1 | out | VINT pulled to the DAC voltage |
| div_rst | 1 | out | divider counter held, DIV low |
| pfd_clr | 1 | out | PFD held clear |
| locked, cal_fail | 1 each | out | status |

Every output is a flop on the REF reset, so all of them are 0 or 1 from the moment rst_n falls.
hop_req and hop_point cross into REF on two flops each, so they may come from another clock,
but hop_point must be steady while hop_req is high. Points 5 to 7 are ignored.

## Start-up and calibration

After reset the logic raises en_bias and waits 1024 REF cycles, then raises en_ring and
calibrates points 0 to 4 in turn. Each trial applies band and VPRE with preset high, pfd_clr
high and en_loop low, holds the divider for 8 cycles while the DAC settles, releases it, skips
8 cycles and counts DIV edges over a window of 256 or 1024 REF cycles. On target a window
counts 256 or 1024.

1. Band. We take the slowest band that reaches the target at the upper inner code (VPRE 55).
   The scan starts at band 15 for point 0 and at the band of the previous point for the others,
   because targets rise with the point. It moves one band faster each time the count is below
   256. If band 0 is still short, the point fails.
2. VPRE. If the band already reaches the target at the lower inner code (VPRE 8), that code is
   kept. Otherwise a bisection on 256-cycle counts finds two neighbouring codes that bracket
   the target, and 1024-cycle counts of both keep the nearer one (the lower one on a tie).
3. Ki. With the chosen codes we make two counts, c0 and c1, with the preset open. Each is a
   trial of its own on the same timeline: VPRE is applied with preset high and the divider held
   for 8 cycles, then preset drops and the divider stays held for 6 more cycles, restarts, 8
   cycles are skipped and DIV is counted over 1024 cycles. For c0, pfd_clr stays high. For
   c1, pfd_clr is low for the first 5 of the 6 held cycles with icp = 8. The first REF edge
   after the clear falls sets UP, and with no DIV edge it stays set until pfd_clr rises, so
   CINT charges for exactly 4 TREF.

The two counts differ only in the pump pulse. With preset low the DAC rests at 0 V, and the
preset switch and the idle pump legs leak CINT. The model bench (`signoff sim
signoff/tileclk.toml model` at each corner, schematic) reads the leak as 7.7 nA at ss, 3.4 nA at
tt and 2.1 nA at ff, at the upper inner code where it is largest, so VINT droops by 0.64 mV/µs
at ss, or 2.6 mV over a 1024-cycle count. Both counts see the same droop at the same time after the
preset opens, and so does the charge that the switch leaves on CINT as it opens, so both drop
out of c1 − c0. What is left is the change of the leak with VINT over the pump step (14.5 mV at
ss, 11.7 mV at tt), about 5% of the droop. The earlier sequence counted c0 with the preset on,
so the droop entered c1 alone and read the step about 12% low at ss.

The ICP code is `clamp(floor(0.256·c0/(c1 − c0) + 1/2), 1, 15)`. The constant follows from the
sampled loop, where one code gives Ki = TREF·IUP·KV/(CINT·f) with IUP the pump unit, KV the
ring's gain on VINT and f the locked frequency. The pulse moves VINT by 8·IUP·4·TREF/CINT, so
d = c1 − c0 is c0·32·TREF·IUP·KV/(CINT·f), that is 32·c0 times the Ki of one code. A DC Ki of
0.008 then needs ICP = 0.008·32·c0/d = 0.256·c0/d. The constant holds because both windows are
1024 cycles long and the pulse is 4 TREF at code 8. c0 stands for the locked frequency, which it
misses by less than half a percent (half a VPRE code and the droop). For example, c0 = 1024
and c1 = 1059 give 7.49, so ICP = 7.

The count sees the pump's DC unit, while in lock the PFD's cycles sit within a few picoseconds
of its zero, where the reset moves with the two edges' separation and a code gives 12 to 26% more
charge a picosecond than the DC unit. The model's Ki therefore lands at 0.0087 to 0.0106 where
the count aims at 0.008, and Ki/Kp² stays low enough at ss, where Kp is about 0.10, for a phase
margin of 50° or more on the whole loop. The whole loop's own Ki at ff and 4 GHz fits 0.0129,
over the window's 0.012 (`loop_ki_ff` in `signoff/pending`). The model reads
that gain from each point's pump-zero deck.

The logic computes the code as (64·c0 + 125·d)/(250·d) by repeated subtraction, stopping at 15.
A step d of zero or less fails the point. The loop model's `calibrate` runs the same two counts
(`ki_count`) and the same rule (`icp_code`), and the loop bench's pump-up calibration reads the
ring over one window after the pulse in two transistor runs, one without and one with it. The
search finds the same band and code as the model's `calibrate` when both use the same inner
margin, unless a count falls within one of a rounding or compare threshold. The ICP code is
never taken from a table.

Band, VPRE and ICP of every point go into the register block with a valid bit. A point that
fails keeps its valid bit low and raises cal_fail, and the sweep goes on with the next point.

### CLK while the logic calibrates

The ring is never stopped to calibrate, so CLK keeps running at whatever band and code are
under trial. Only a ring that counted zero is stopped, for 8 cycles, to restart it. In the
logic bench at tt, CLK ran from 0.91 to 4.23 GHz during start-up calibration. The top is band 0
at the upper inner code, 5.8% above the 4 GHz point, and c1 runs 3 to 4% above the point it
calibrates. A re-run after loss of lock starts its band scan at band 15 again, so CLK first
drops and then climbs band by band to the point. In the case at 2.5 GHz it ran from 1.12 to
2.56 GHz (2.4% above the point).

`locked` is therefore the tile's clock-valid. It is low from reset until the loop has locked
at the requested point, and it falls at a loss of lock and stays low through the re-run and the
new lock. It stays high through a hop, whose shortest period is held to 95% of the faster
point's period by the hop rows.

### Inner VPRE limits

The search uses codes 8 to 55 and never the window's ends (VPRE_MARGIN = 8). The band rule puts
the target in the upper part of a band, so the room above the target is at least the margin.
On the ring measured at tt (schematic) one code moves the frequency by 0.45 to 0.56% at the five
lock points, so 8 codes hold a drift of about 4% less one count of a 256-cycle window. With a
margin of 4 the 2 GHz point sat at code 59 of band 15 with 1.8% of room.

Temperature moves the ring far more than that. The drift script (`tools/drift.py`, run as
`signoff sim signoff/tileclk.toml drift --corner tt`, outside CI) runs the logic's search on the
model over band tables measured on transistors at 0 °C and at 100 °C. It then runs every band
and code that the search found on transistors at both temperatures, with VINT from the preset
DAC in the deck. It was run on a ring with a 20 fF fixed load, which was tried for reach and
not kept (the ring as built has 31 fF), but the drift comes from the V2I, which both rings
share. At tt (schematic) a point found at 100 °C runs 19.0 to 22.1% slow at 0 °C, and a point
found at 0 °C runs 23.4 to 27.6% fast at 100 °C:

| N | found at 100 °C (band, code) | at 0 °C | found at 0 °C (band, code) | at 100 °C |
|---|---|---|---|---|
| 8 | 13, 55 | −19.0% | 9, 50 | +27.0% |
| 10 | 9, 50 | −21.3% | 6, 49 | +27.6% |
| 12 | 7, 53 | −20.1% | 4, 48 | +27.4% |
| 14 | 5, 51 | −20.6% | 3, 53 | +23.4% |
| 16 | 3, 45 | −22.1% | 1, 48 | +23.7% |

At ss the same decks give +9.5% for band 0 at code 55 and +21% for band 8 at code 40 from 0 to
100 °C. The V2I's current at a fixed VINT rises by 15 to 25% over the range, because its base
follows the bias unit, which rises with absolute temperature, and because the VINT device sits
below its zero-temperature-coefficient point (a gate voltage of about 0.43 to 0.45 V in this
kit) at every code. The ring itself runs 2 to 5% slower hot at a fixed current, which takes
back only a little of it.

A 22% drift needs 40 to 50 codes at tt, more than the window can give, so no margin holds it.
We keep 8 codes. A point found at one end of temperature loses lock on the way to the other end,
and the logic then searches again at the current point (see Closed loop and lock). The drift
case calibrates 12.5% fast and runs 12.5% slow, which is the 22% of cooling measured at tt, and
it is listed as a miss of the logic bench. The cure belongs in the V2I, whose current at a fixed
VINT must hold within a few percent over temperature, and the margin must then be sized again
from the drift of that V2I.

### Counts that are not believed

A stopped ring reads zero. The logic then drops en_ring for 8 cycles, raises it, waits 32
cycles and repeats the trial, twice at most, and then fails the point (a Ki count restarts from
c0). An overdriven divider reads low, so a count is rejected when it breaks the order that the
ring must follow:

| Count | Rejected when |
|---|---|
| upper code of a band | not above the upper count of the slower band tried before it |
| lower code of the chosen band | not below its upper count |
| bisection code | more than one count outside the two codes that bracket it |
| fine count of the upper code | more than 4 below the lower code's |

A rejected count fails the point, so no band is stored from a divider that drops edges.

## Closed loop and lock

Once every point is done, the logic takes the requested point if it is valid, or waits until
hop_point names a valid one. It sets that point's codes with preset high and the divider held
for 8 cycles, then on one REF edge releases div_rst, pfd_clr and preset and raises en_loop.

Lock is judged on the DIV minus REF count. Successive 256-cycle windows, a few cycles apart, add
their count less 256 to a running total. The loop is declared locked when the total stays within one of
its reference for four windows in a row. While locked, a total that moves more than two from
the reference is a loss of lock, which drops locked and re-runs band, VPRE and Ki calibration
for the current point before the loop is closed again. A loop that slips 0.7% moves the total
by about 1.8 a window, so it is seen within two or three windows.

## Band changes

A bank bit at 1 closes its switch and puts the bank capacitor on the ring node, so a higher band
code is a slower band. An open capacitor's bottom plate floats with its ring node. When its
switch closes, the plate is pulled to VSS and drags every ring node that is high at that moment
down by part of the capacitor's share, which pulls the next edge in. On a ring that has already
gone faster, because other bits opened on the same edge, that kick gave one period of 91.1% of
the new band's own (9 to 6 at tt, hand runs of the ring, V2I and div2 at the 2.5 GHz preset,
schematic, recorded in the failure note "Band change from 9 to 6 shortens a ring period to 91%").

The logic therefore never closes and opens bits on the same edge while the ring runs. A change
that does both first goes to the OR of the old and new codes, which closes the new bits and keeps
the old ones, and one REF period later to the new code, which opens the old bits. The OR code
is slower than both bands, so the kick lands where the periods are long. In the same hand runs
this gave 99.76%. A change that only closes or only opens bits takes one edge.

| Change | Band output, REF period by REF period |
|---|---|
| 9 to 6 (1001 to 0110) | 9, 15, 6 |
| 6 to 9 | 6, 15, 9 |
| 1 to 2 (0001 to 0010) | 1, 3, 2 |
| 6 to 2 or 0 to 2 | 6, 2 or 0, 2 |

The rule holds everywhere the band moves with the ring enabled: the trial codes of the band
scan (14 to 13 goes through 15), the codes applied when the loop closes, and both directions of
a hop. A trial holds its codes for 8 cycles before the divider is released, and the loop closes
after 8 cycles of preset, so the extra cycle falls inside those waits and no count or lock time
moves.

## Hops

A hop starts when hop_req is high, hop_point differs from the current point and its codes are
valid. Hops to a point without valid codes are ignored.

| Cycle | Outputs |
|---|---|
| 1 to 8 | pfd_clr high, en_loop low, preset high with the new VPRE code |
| 1 | downward hop: band at the OR of the old and new codes |
| 2 to 8 | downward hop: the new band |
| 8 | upward hop: band at the OR of the old and new codes |
| 9 | div_rst high, band, M and ICP of the new point |
| 10 | div_rst, pfd_clr and preset low, en_loop high |

A downward hop moves to the slower band before VINT leaves the old code, so the ring never runs
faster than the old point. An upward hop keeps the old band while VINT moves and ends its band
change in the cycle with the counter held, so the hop still takes 10 cycles to the release.
Where a hop only closes bits or only opens them, the OR code is the new or the old code and the
change takes one edge, in cycle 1 for a downward hop that closes bits and in cycle 9 for an
upward hop that opens them.

Because the counter is held during a hop, one DIV edge never comes. The running total and its
reference are therefore restarted at zero when the pump is enabled again, and locked is kept
through the hop. A lock window that is open when a hop starts is dropped.

## Clocks and crossings

The only logic on div_clk is a 12-bit counter with a two-flop synchroniser on its gate and a
third flop that marks the first edge. The gate is launched on the falling REF edge. A locked
DIV edge sits on the rising REF edge, so the gate never changes near it and every window of a
locked loop counts the same edges. The gate's state comes back to REF on two flops. A window
starts only after that state shows the last gate closed, and its count is read only after the
gate has closed again, or after 32 cycles with no DIV edge. A gate that never opened reads
zero.

| From | To | Scheme |
|---|---|---|
| rst_n | ref_clk, div_clk | a reset synchroniser in each domain, asserted at once and released on two flops |
| hop_req, hop_point | ref_clk | two flops each, hop_point steady while hop_req is high |
| window_gate (falling REF edge) | div_clk | two flops (gate_meta, gate) |
| gate_open | ref_clk | two flops (ack_meta, ack) |
| div_count | ref_clk | no synchroniser, read only while the gate is closed and the count cannot move |

ref_clk and div_clk must be treated as asynchronous in timing. The path from window_request to
window_gate is a half-cycle path of 2 ns.

## Review items

| Item | How the logic answers it |
|---|---|
| DR-4 | the band scan comes from the slow side, and counts that break the ring's order are rejected |
| DR-8 | a point with no band reaching the target fails and raises cal_fail. Zero counts are never results, and lock uses 256-cycle windows within one count |
| DR-9 | a zero count drops and raises en_ring and retries twice, then fails the point |
| DR-10 | VINT is preset for 8 REF cycles before the band switches |
| DR-12 | the search uses inner codes 8 to 55, which leave room for about 4% of drift at tt; the measured drift over temperature is larger (Inner VPRE limits) |
| DR-13 | a downward hop closes the slower band's bits in its first cycle, before VINT moves |
| DR-14 | lock is judged on a total accumulated across windows |
| DR-15 | the PFD is held clear while the counter is held, the new M loads during the hold, and both restart on one REF edge |
| DR-20 | the last VPRE step compares two neighbouring codes over 1024 cycles |
| DR-24 | the total and its reference restart when the pump is enabled after a hop |
| DR-28 | c0 and c1 are both counted with the preset open on one timeline, so the CINT leak cancels in c1 − c0, and the model's tile carries the leak measured at its corner |
| DR-30 | a band change that closes some bank bits and opens others goes through the OR of both codes for one REF period, wherever the ring runs (Band changes) |

## Verification

The logic bench (`signoff sim signoff/tileclk.toml logic`) first characterises the blocks for
the loop model from transistor runs, as the model bench does, and measures the ring of every band
that this leaves out at the two inner preset codes. It then runs cocotb cases on Icarus with the
model on those figures as the plant. The plant's CINT leaks by the current that the
characterisation measures with the preset off, at the inner codes with the DAC resting as it
does in the tile, for as long as preset is low. The bench has no corners, so signoff runs it
once with the tt header and netlist. REF is a 4 ns clock, DIV rises at the times the model returns for each
REF period, and the logic's outputs are read back every cycle as the model's controls. Each case
starts from reset. A second part is the Icarus reset test (`benches/logic/reset_tb.sv`), which
holds reset with every input unknown, releases it with random inputs, resets again mid-run and
counts output bits that are not 0 or 1.

A case that fails stays in the bench. Where the logic does what its rules say and the case's
expectation cannot be met by the plant, the case is listed with its reason in
`benches/logic/misses.txt`. The bench still runs it and prints it, counts it as
`listed_misses` rather than in `failures`, and counts a listed case that passes as a failure,
so the list cannot go stale. The same misses stand in `signoff/pending`.

| Case | Plant | Pass when |
|---|---|---|
| startup_and_lock, points 0 to 4 | measured figures | locked, stored codes right for the ring, two Ki counts a point on one timeline with the pulse in the second, 100 ppm on target, lock held 1024 cycles |
| best_band_short_of_target | band 0 reaches 0.99 of 4 GHz at code 59 | cal_fail, point 4 not stored, lock at point 2, hop to point 4 ignored |
| best_band_past_target | band 0 reaches 1.01 of 4 GHz | no cal_fail, lock at point 4 |
| divider_drops_edges | every eighth DIV edge lost above 3.9 GHz | no wrong codes stored, cal_fail, lock at point 2 |
| ring_stuck | the ring never runs | en_ring retried, cal_fail, nothing stored, never locked |
| ring_runs_after_retry | the ring runs after its first restart | one retry, lock, codes right |
| slip_loses_lock | pump stopped, ring 0.7% fast | locked falls within 1200 cycles |
| loss_reruns_search | at 3.5 GHz, VINT limited to 0.5 V, ring slowed until its band is 3% short there | lock lost, one search at the same point, lock again with right codes |
| loss_reruns_search_at_2p5 | as above at 2.5 GHz | as above |
| hop_up_2p5_to_3p5 | measured figures | hop sequence with its band codes cycle by cycle, settled to 100 ppm within 2 µs, shortest period at least 95% |
| hop_down_4p0_to_3p5 | measured figures | as above, against the 4 GHz period |
| all_hops_shortest_period | all 20 hops between the five points | shortest period at least 95% of the faster point's |
| back_to_back_hops | ten hops, each as soon as the last ends | locked held, no search, on target |
| mixed_band_change_in_two_steps | measured figures, the first two neighbouring points whose bands close and open bits between them | each way, the OR code for exactly one REF period and then the new code, hop rules and period met, and no band change from reset on that closes and opens bits on one edge with the ring enabled |
| drift_between_extremes | calibrated 12.5% fast, drifted to 12.5% slow | lock held at every point, VINT within 0.2 to 0.45 V |
| leak_ten_times | CINT leak ten times the measured one | lock at point 4, no cal_fail, Ki of every point within 0.008 to 0.012, clamped codes included |

The ring figures of the drift case are the measured ones times 1.125 for calibration and times
0.875 for the rest of the run.

The same RTL is also taken through the stock OpenROAD flow at the slow and fast library corners,
with its clocks, results and planted fault in the document "Control logic through the OpenROAD
flow".

## Results

The figures below come from one run of the logic bench by `signoff sim signoff/tileclk.toml
logic --corner tt` on commit 07fd028, on the model with block figures measured at tt on the
schematic, the preset DAC's curve and the CINT leak (3.41 nA) included, before the drift case
moved to the measured drift and before the band moved in two steps. In the CI run named in the
README the bench ran 20 cases, the two-step band case among them, with no failure outside the
listed misses, two listed misses that failed (`loss_reruns_search` and `drift_between_extremes`),
no unknown output bit and 1246 s of CPU. The stored codes and the Ki of the leak case come from
a later run of the same command, with the calibration constant at 0.256, the pump unit at 5/6 µA
and the model's pump gain near its zero, whose 20 cases passed outside the two listed misses.

| Figure | Value |
|---|---|
| cases | 19, none failed outside the listed misses |
| listed misses that failed | 1 (`loss_reruns_search`, see below; the drift case still ran at 3%) |
| unknown output bits in the reset test | 0 |
| codes stored at start-up (band, VPRE, ICP) for N = 8, 10, 12, 14, 16 | 9, 53, 8 / 6, 53, 8 / 4, 55, 8 / 2, 53, 8 / 0, 50, 8 |
| loop closed after reset | 37085 REF cycles (148 µs) |
| CLK during start-up calibration | 0.909 to 4.231 GHz |
| lock lost after a 0.7% slip begins | 564 REF cycles |
| CLK during the search after loss of lock at 2.5 GHz | 1.117 to 2.561 GHz |
| hop 2.5 to 3.5 GHz | shortest period 99.74% of 3.5 GHz, settled to 100 ppm in 0.232 µs |
| hop 4.0 to 3.5 GHz | shortest period 113.99% of 4.0 GHz, settled in 0.232 µs |
| shortest period over all 20 hops, against the faster point | 99.74% (hop 2.0 to 3.5 GHz) |
| longest settling to 100 ppm over all 20 hops | 0.232 µs (hop 3.0 to 3.5 GHz) |
| overdriven divider | 36 DIV edges lost, point 4 refused, points 0 to 3 stored right |
| VINT held through a 3% drift, every point | 0.392 to 0.425 V |
| Ki stored with ten times the leak (1.8 nA), N = 8 to 16 | 0.0094, 0.0093, 0.0089, 0.0089, 0.0087 |
| bench CPU time | 846 s |

`loss_reruns_search` fails, and it is listed in `benches/logic/misses.txt` and in
`signoff/pending`. The case slows every band of the plant until the stored band at 3.5 GHz is
3% short of its target with VINT at the pump's limit of 0.5 V. The V2I keeps tuning well above
the window, so that takes a slowdown of about 20%, after which even band 0 runs at only
3.28 GHz at the upper inner code. The search then finds no band, and the logic raises
`cal_fail`, as its rules say, while the case expects a new lock. At 2.5 GHz
(`loss_reruns_search_at_2p5`) faster bands are left and the logic locks again after one
search. The planted inverted loss-of-lock compare, applied to a copy of this logic, fails
`slip_loses_lock` and `leak_ten_times` in a cocotb run of those two cases on the plant that the
logic bench measured at tt.

`drift_between_extremes` calibrates the plant 12.5% fast and runs it 12.5% slow, the measured
22% of cooling (Inner VPRE limits). VINT leaves the window and lock falls, so it fails and is
listed in `benches/logic/misses.txt` and `signoff/pending`.

With ten times the leak, the earlier count (c0 with the preset on) stored ICP 15, the clamp,
at every point, with Ki 0.0157 to 0.0169 on the same plant (a cocotb run of that case alone on
the earlier logic, recorded in the failure note "Ki calibration: a c0 counted with the preset on
reads the CINT leak as a smaller pump step").

The model's own `calibrate` picks the same bands and VPRE codes on these figures at every point,
and the same ICP codes except at N = 14, where it gives 10 against the logic's 9. Its counts
there give 9.59, and the logic's gated windows start a few cycles later and count one edge
apart. The settling times count from the hop request, so they include the three cycles that
the request takes to cross its synchroniser. The block characterisation takes most of the
bench's time, because every bench measures its own figures.

### Band change in two steps

With the band moving in two steps, the logic bench was run again by `signoff sim
signoff/tileclk.toml logic` on commit 21f73b9 (model on block figures measured at tt,
schematic). It ran 20 cases with no failure outside the listed misses, the same two listed
misses, no unknown output bit and 951 s of CPU. The stored codes, the start-up and the lock
figures are the ones in the table above.

| Figure | Value |
|---|---|
| hop 2.0 to 2.5 GHz, band 9, 15, 6 | shortest period 99.75% of 2.5 GHz, settled in 0.228 µs |
| hop 2.5 to 2.0 GHz, band 6, 15, 9 | shortest period 124.67% of 2.5 GHz, settled in 0.216 µs |
| shortest period over all 20 hops, against the faster point | 99.74% (hop 2.0 to 3.5 GHz) |
| longest settling to 100 ppm over all 20 hops | 0.232 µs (hop 3.0 to 3.5 GHz) |
| band changes that close and open bits on one edge with the ring enabled, from reset through both hops | 0 |

The model sees only the band tables, so these periods cannot show the kick of a closing bit.
The hop bench therefore runs the tile on transistors through the logic's 2.0 to 2.5 GHz hop as
well, with the band bits moved cycle by cycle as above, and reads every CLK period. It now runs
the whole tile on through 8 REF cycles of the closed loop after the divider's release (the
datasheet, Hop on transistors). In `signoff sim signoff/tileclk.toml hop` runs at each corner on
commit c2859dd (schematic), when the bench still stopped at the release with the loop open, no
period of that hop came below the 2.5 GHz period:

| Corner | Band codes | Shortest period against 2.5 GHz |
|---|---|---|
| tt | 9, 15, 6 | 100.25% |
| ss | 8, 13, 5 | 100.09% |
| ff | 11, 15, 7 | 100.39% |

At tt the periods go from 124.7% at band 9 to 175.7% at band 15 and to 100.25% at band 6, with
no period shorter than its neighbours at either step. At ff the 4.0 to 3.5 GHz hop also makes a
mixed change (1, 3, 2), and its shortest period after the band change is 99.24% of 3.5 GHz.
