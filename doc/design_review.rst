Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only the
requirements and the plan. Each finding below was worked as a concrete case. The table keeps
the failing case, its severity, the fix (or the reason there is none yet) and what covers it
today. "Not covered yet" means that no test or run in this repository shows the fix working,
and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Mismatch of 15 mV a device, tt, 4 GHz. The OTA input pair alone gives about 46 ps of
       zero offset and two separate ramps add about 50 ps, so the ripple is about 7 ps pk-pk
       (-29 dBc at one sigma).
     - blocks spur and DJ
     - One ramp tracked by both holds, and an OTA autozeroed in every cycle while its inputs
       are held at the common level, its output load diode-connected and the dump node off
       (both built in ``thcp``).
     - ``thcp`` bench at every corner with five seeds of 15 mV: 6.3 ps worst at tt against
       66 to 406 ps before, but over the 5 ps budget, and -16 and 8 ps without mismatch at ss
       and ff (``thcp_autozero`` in ``signoff/pending``). The ``mismatch`` bench in CI reads the
       pump and THCP zeros of ten seeds at every corner and holds the spur and DJ they leave
       through the model (rows ``spur_mismatch`` and ``dj_mismatch``, CI run named in the
       README). Its route was checked once against the whole transistor loop on the worst seed
       at ss (``make mismatch-loop``), which read 5.1 dB under the model (``mismatch_route`` in
       ``signoff/pending``). The ``thcp`` bench also ran at the four crossings
       (``doc/crossings.md``) and with doubled wire loads (``doc/margins.md``).
   * - DR-2
     - The level held at lock is S times one DIV2 period, so it doubles from N = 16 to N = 8.
       No single input pair or sampling switch spans both levels at 0.665 V.
     - blocks bandwidth at some N
     - Capacitively coupled OTA input whose common mode is set while both holds track, and a
       slope that keeps the ramp inside the switches' range 300 ps past DIV at N = 8.
     - ``thcp`` bench at N = 8 and N = 16, three corners, the four crossings
       (``doc/crossings.md``) and doubled wire loads (``doc/margins.md``), and the ``model``
       bench's bandwidth and margin rows at N = 8 to 16 in CI.
   * - DR-3
     - The gate ends at REF fall, 2 ns after the edge, but DIV can fall 0.5 ns after rising.
       A replica hold that follows DIV tracks again while the OTA drives.
     - blocks spur and DJ
     - Each hold opens on its own edge and stays open until the pulse ends. The ramp resets
       only after that.
     - ``thcp`` bench (held droop through the pulse) at three corners and the four crossings,
       the ``loop`` bench at 4 GHz and the ``hop`` bench through the closing at 2.5 and 3.5 GHz in
       CI, and both at doubled wire loads at tt (``doc/margins.md``).
   * - DR-4
     - At ff the top band runs near 7 to 8 GHz, above the divide-by-two's planned limit. A
       band trial there drops edges and reads low.
     - blocks lock at ff
     - ``div2`` must run from the ring's lowest frequency at ss to its highest at ff. Band
       search rejects implausible counts.
     - ``osc`` bench compares the ring output with ``div2`` at every band and corner, and the
       logic case ``divider_drops_edges``.
   * - DR-5
     - Ki has no N in it once the ring gain is f/IRING, so an ICP that scales with N doubles Ki
       from N = 8 to N = 16 (54 degrees of phase margin at ff).
     - costs phase margin and hop margin
     - An ICP code stored for each point, set so that Ki is the same at every point.
     - The ICP code is set per point by the calibration rule, in the logic and in the model.
       ``model`` bench rows ``ki_low`` and ``ki_high`` at N = 8 to 16 and every corner.
   * - DR-6
     - A hop from 2.5 to 3.5 GHz that starts up to one band step low leaves DIV up to 4 ns
       late. The THCP saturates and VINT overshoots (shortest period 91.5%).
     - blocks the hop period row
     - A preset DAC code stored for each point, so the ring starts within 2% below its
       target, and a counter restarted on the releasing REF edge.
     - ``model`` bench rows ``hop_settle`` and ``hop_period``, logic cases
       ``hop_up_2p5_to_3p5`` and ``all_hops_shortest_period``.
   * - DR-7
     - The plan took the crossover as the bandwidth, and a resistor constant-gm cell spreads
       Kp 2.25 to 1 over the passive corners.
     - blocks the bandwidth row
     - Kp centred at 0.155 within 18%, and the constant-gm resistor made a switched capacitor
       clocked by REF (built in ``bias``).
     - ``model`` bench rows ``bw_low``, ``bw_high`` and ``phase_margin``. Kp itself is outside its
       window (``kp_low``, ``kp_high`` pending).
   * - DR-8
     - A target that no band reaches is stored without cal_fail, and a lock test of one count
       in 64 passes a clock 1.25% slow. A stopped ring's count of zero is accepted.
     - blocks the cal-fail case
     - Each band is checked at the top of the window first, lock uses 256-cycle windows, and
       zero or implausible counts are rejected.
     - Logic cases ``best_band_short_of_target``, ``best_band_past_target``, ``ring_stuck``
       and ``slip_loses_lock``.
   * - DR-9
     - With P = N on every stage the pseudo-differential ring is an even loop of inverters,
       and a noiseless transient can hold its latch state.
     - blocks start-up
     - EN holds one stage apart and releases it (built in ``ring``).
     - ``osc`` bench, started from EN with no ``.ic`` at every corner, and its run from a
       forced latch state that must recover.
   * - DR-10
     - The band switched about 4 ns after the preset, when VINT had not yet fallen to VPRE,
       so the new band could start up to 9% high.
     - blocks the hop period row
     - Wait 8 REF cycles between preset and band switch, and size the preset source for it.
     - ``vpre`` bench row ``vpre_settling`` (VINT within half a step 32 ns after PRE rises) and
       the logic's hop sequence. A transistor hop run is pending.
   * - DR-11
     - The planned benches added to 319 CPU minutes, over the CI aim on 8 cores.
     - blocks landing
     - Doubled wire loads and crossings are make targets, VINT is preset within 0.1% from
       the corner's own characterisation, the loop runs 350 ns, and every bench logs its CPU
       time.
     - Every command bench prints ``cpu_s``.

Second review
-------------

A second reading of the plan and the specification found five more cases. None of them was
simulated when they were found. Each rule is written into the description of its part
(``doc/control.md`` for the logic), and each case now has a test or stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - Band search keeps the highest band whose frequency at the bottom of the VINT window is
       below target, so a point can lock near 0.2 V. A 3% speed-up from temperature or supply
       then needs VINT below the window, and lock is lost while the tile runs. Every bench
       calibrates and measures at one temperature and supply.
     - blocks lock over drift
     - Search against inner VINT limits that leave room for the measured drift at both
       ends, size the band overlap to suit, and add a case that calibrates at one extreme and
       holds lock at the other.
     - Logic case ``drift_between_extremes`` with the inner codes 8 to 55, for a drift taken
       from this review. The drift itself is not measured yet (``drift_margin`` pending).
   * - DR-13
     - A downward hop presets VINT first and switches the band 8 REF cycles later. From 4.0
       to 3.5 GHz the old band can run about 6% fast (near 4.25 GHz) for 32 ns while the
       tile is timed for 4.0 GHz.
     - blocks the hop period row in spirit
     - On a downward hop switch to the slower band before moving VINT. Check the shortest
       period of all 20 hops, preset wait included, against the faster of the two points.
     - Logic cases ``hop_down_4p0_to_3p5`` and ``all_hops_shortest_period``, and the model's
       hop.
   * - DR-14
     - Each 256-cycle lock window is judged alone. A loop slipping one cycle in 143 counts
       257 or 258 every window, so loss of lock is never seen.
     - blocks lock detection
     - Accumulate the DIV minus REF count across windows. Lock only while the total stays
       within one, loss when it moves by more than two.
     - Logic cases ``slip_loses_lock`` and ``loss_reruns_search``, and the planted fault
       ``invert_loss_of_lock``.
   * - DR-15
     - At a hop the PFD can latch UP while the counter is held, and the first DIV after the
       restart can come early. The PFD then pairs the wrong edges and the integral path runs
       away until a cycle slips. The model assumes correct pairing.
     - blocks hops
     - Clear the PFD with the counter (the ``pfd`` block has a CLR input for this), load the
       new M during reset, align the first DIV with REF, release both on one REF edge, and
       simulate this restart on transistors.
     - The logic's hop sequence in ``back_to_back_hops`` and the model's hop, which pairs
       edges as the PFD does. The transistor hop run is pending.
   * - DR-16
     - The model agreement figure is the largest difference in e[k] as a share of the phase
       step. It is dominated by Kp, so a factor of 2 in Ki passes it and the model can report
       59 degrees of phase margin for a loop that has 43.
     - blocks phase margin and hop rows
     - Keep the row, add a transistor run with a frequency step, compare the VINT correction
       with the model's within 20% of its own size, and show that this check catches a factor
       of 2 in Ki.
     - ``loop`` bench: ``model_error_pct`` takes the frequency step on the settling run, and
       ``tests/test_model.py`` shows a factor of 2 in Ki moving that comparison by more than 20%.

Third review
------------

The first closed transistor loop locked at tt and not at ss or ff. Its block figures were read
against the plan, the plan was revised, and a reader who had no part in it worked the revised
plan through a per-cycle model of the loop. These cases were not simulated on transistors when
they were found.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-17
     - At ff and N = 16 the ring gain on VINT is 11 GHz/V against 1.8 at ss, the pump unit
       follows the constant-gm current (6.7 to 14.9 uA), and the share of IPROP reaching the
       ring is 2.66 at ss and 4.95 at ff. Kp runs from about 0.09 to 0.28.
     - blocks bandwidth, phase margin and lock at ss and ff
     - Ki is set by calibration: the logic pumps up for four REF periods at code 8, counts the
       frequency change and sets ICP from it, so the code follows the corner without the
       logic knowing it. Kp must come into its window by circuit changes to the V2I and THCP.
     - ``model`` bench rows ``kp_low``, ``kp_high``, ``ki_low``, ``ki_high``, ``bw_low``,
       ``bw_high`` and ``phase_margin`` at every corner.
   * - DR-18
     - A preset error holds a phase error of about its size times Tref/Kp, which decays with a
       time constant of Kp/Ki cycles. At ff with the old gains that is 300 ns.
     - blocks lock at every corner
     - Ki window raised to 0.008 to 0.012, a 6-bit preset DAC, and the loop bench presets
       through the DAC at the code that the logic's search chooses.
     - ``vpre`` bench rows, ``loop`` bench row ``lock`` at every corner.
   * - DR-19
     - The closed transistor loop takes about 40 CPU minutes a corner.
     - blocks the CI budget
     - The settling run uses a behavioural ring and dividers fitted at the corner, and a short
       transistor run started in lock gives the count, the correction signs, spur, DJ and
       power. The full transistor run is a make target.
     - ``cpu_s`` of the ``loop`` bench in every CI run.
   * - DR-20
     - Keeping the highest preset code still below target leaves a full DAC step plus one
       count, up to 1.5% low at ff.
     - blocks lock at ff
     - The search brackets the target between neighbouring codes and keeps the nearer of the
       two on 1024-cycle counts.
     - Logic cases (start-up at every point), the model's calibration, ``lock`` row.
   * - DR-21
     - The ring runs as f = Kvi*(IRING - I0) with I0 near 0.7 mA, so a behavioural ring fitted
       through the origin has 21 to 24% less gain.
     - blocks model agreement
     - The behavioural ring is fitted with its local slope and offset at the operating point,
       and the settling run's Kp and Ki must agree with the model bench's within 5%.
     - ``loop`` bench rows on the settling run's gains.
   * - DR-22
     - Without the transistor ring the settling deck still takes 24 to 29 minutes at a 2 ps
       step.
     - blocks the CI budget
     - The dividers come from the behavioural ring's phase, the output buffer is its input
       load, and the maximum step is chosen against a 2 ps run.
     - ``cpu_s`` of the ``loop`` bench.
   * - DR-23
     - A transistor run handed a VINT 0.1% off is not in lock, and its model error reads
       over 100%.
     - blocks model agreement, spur, DJ and power
     - VINT is trimmed on the transistor deck to 100 ppm by short open-loop runs before the
       run started in lock.
     - ``loop`` bench transistor run.
   * - DR-24
     - Every hop drops a DIV edge from the running lock total, so the third hop reads as loss
       of lock.
     - blocks hops and the logic bench
     - The total is re-referenced when the pump is enabled again after a hop.
     - Logic case of ten back-to-back hops.
   * - DR-25
     - The ring slows for hundreds of nanoseconds after enable, so presets measured 4 ns after
       enable are off by 0.25 to 0.37%.
     - blocks lock at ss and ff
     - The drift came from the decks' ``uic`` start, which kicks VBN through the devices'
       internal nodes, not from the ring. The enable bench and every whole-tile deck of the
       loop bench now start from a solved operating point (the whole tile needs a 10 GΩ shunt
       on each node to reach it).
     - ``enable`` bench (drift from 20 ns to 1 us after enable), ``loop`` bench transistor
       run (model agreement, spur, DJ and power).

Fourth review
-------------

Once the model, the control logic, the preset DAC and the split loop bench had landed, the built
design was read against the specification: the netlists, the model, the logic, the benches and
the figures of one whole CI run. The five findings below were checked against the files and that
run's figures, and were not simulated when they were found. The fixes and their runs came after.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-26
     - ss, 4 GHz. Band 0 runs 4.0012 GHz at VPRE code 55, the highest code the search may use,
       so a part 0.1% slower or 15 mV on the V2I's VINT device raises ``cal_fail``.
       ``range_high`` read 4.21 GHz from an ideal 0.45 V that the DAC cannot give at 0.665 V,
       and the logic's inner margin assumed a drift of 3% that was never measured.
     - loses the top DVFS point on slow parts
     - The osc bench reads band 0 at code 55 and band 15 at code 8 through the transistor DAC
       and preset switch at the corner's supply (rows ``reach_high`` of 4.2 GHz and
       ``reach_low`` of 1.9 GHz). A ring with 20 fF of fixed load met both everywhere, the
       slow-and-cold crossing included, but put Kp over its window at tt and ff, so the ring
       keeps 31 fF and ``reach_high`` misses at ss. Two V2I bases held over temperature met it
       at ss and at ss and 0 °C but broke Kp at ff or Ki and the phase margin at ss, so the V2I
       stays as built. The drift of a locked point over 0 to 100 °C is 18.5 to 25.3% at tt, from
       the V2I, which no preset margin holds; the margin stays 8 codes and the logic's drift
       case runs at the measured figure as a listed miss.
     - ``osc`` bench rows ``reach_high`` and ``reach_low``, ``osc`` at ss and 0 °C, the drift
       script (``signoff sim … drift``, outside CI), the logic case
       ``drift_between_extremes``. ``reach_high`` and ``drift_margin`` stand in
       ``signoff/pending``.
   * - DR-27
     - Any corner with 15 mV of mismatch. Each pump leg is one transistor, so one leg's
       current moves by 20 to 35% and the PFD-and-pump zero offset by 7 to 15 ps at one sigma.
     - static phase at the lock tolerance; spur and DJ margins
     - Every current-setting bottom device is built from bit 0's 2-fin unit, 2^k units for bit k
       and five and a half in each shared leg, with tops, switches and code devices one instance a
       leg. The tile decks hold the pump's bias lines and shared legs from an operating point of
       the pump alone. Over seeds 1 to 10 the worst offset is −9.69 ps at tt, 8.52 ps at ss and
       −14.82 ps at ff (sigma 4.80, 5.27 and 6.05 ps) against −112.6 and −87.9 ps before. One-fin
       cells spread less but doubled the CPU of every whole-tile deck.
     - ``pump`` bench over ten seeds at each corner (outside CI, commits 8407822 and 8e33ee1, the latter with the dummies on VINT); ``pump_offset``
       in ``signoff/pending`` for the 5 ps budget. The mismatch bench is pending.
   * - DR-28
     - ss, calibration of the integral code. With PRE low the DAC rests at 0 V and CINT leaks
       10.4 nA, so the Ki count reads the pump step about 12% low and the code clamps at 15.
       The model had no leak.
     - static phase; Ki off its window at hot corners
     - The logic counts c0 and c1 on one timeline with the preset open, so the leak cancels in
       their difference, and the model's rule and the loop bench's pump-up runs count the same
       way. The model bench measures the leak at its corner and its tile drains CINT by it. The
       preset switch and every UP and DN switch are T-switches whose middle is pulled away from
       conduction while off, with a 1 GΩ bleed on each pump leg's internal nodes, and the vpre
       bench reads the leak from held VINT levels in a transient. The T-switch opened while the
       DAC, enabled by PRE itself, was already falling, and took 0.6 to 1.9 mV off VINT at every
       release; the DAC now lets go 276 ps after PRE by its RC, and dummies on VINT take back the
       switch's own charge, which leaves the step within 0.04 mV.
     - Logic case ``leak_ten_times``, the ``model`` bench's Ki rows with ``cint_leak_na``, the
       ``vpre`` bench row ``vint_leak`` and its ``release_step_mv``.
   * - DR-29
     - tt. ``model_agreement`` divided the transistor run's largest difference by the
       settling run's 100 ps while that run started 6 to 7 ps off, so 3.3% was 49% of its own
       step.
     - model agreement met by its measurement, not shown
     - Each comparison is divided by its own step. The transistor run starts 35 ps off, on the
       side where the model with the corner's static offsets comes within 8 ps sooner, and runs
       until then plus 44 ns; spur, DJ and power come from its part within the 10 ps lock
       tolerance, at least 40 ns long.
     - ``loop`` bench rows ``model_agreement``, ``spur``, ``dj`` and ``power``.
   * - DR-30
     - ff, a hop across several band bits. The model runs the ring as a table and cannot see the
       band switch, and the divider's restart phase and the preset error were never swept.
     - a short clock period in a hop would pass
     - The ``hop`` bench runs the open-loop tile on transistors through the logic's hops from
       2.5 and 4.0 to 3.5 GHz and reads every CLK period, and the model's hop is swept over the
       restart phase and ±½ preset code. Hand runs found a band change that closes some bits
       and opens others (9 to 6 at tt, made by the 2.0 to 2.5 GHz hop) giving one period of
       91%. The logic now moves the band in two steps wherever the ring runs, closing bits
       first at the OR of the two codes and opening the others a REF period later, and the
       model's hop and the hop bench's timeline follow it. The hop bench has a third hop, 2.0
       to 2.5 GHz, which makes a mixed change at every corner.
     - ``hop`` bench rows ``hop_period_transistor`` and ``hop_restart_window``, the ``model``
       bench's hop rows, the logic case ``mixed_band_change_in_two_steps``.

While a calibration or a re-run of band search is under way, CLK runs at whatever band and code
is under trial, so the tile takes ``locked`` as its clock-valid (``doc/control.md``).

Fifth review
------------

A whole CI run on a clean clone of commit cb11d58, alone on the machine, met every built row at
every corner in 29 min 21 s and 180 CPU minutes of user time. The changed netlists, benches,
model and logic were then read again together with that run's waveforms, and four faults were
found between the parts. The fixes and their runs came after.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-31
     - Every corner, the upward hop 2.5 to 3.5 GHz. The hop deck left out the PFD and the
       THCP, tied the pump off and stopped 0.6 ns after the first REF edge past the release,
       so ``hop_period_transistor`` read the open-loop part alone. At the release the preset,
       the PFD clear, the loop enable and the divider reset move on one REF edge, and the first
       DIV edge lands 55.8 ps late at ss, up to 0.22 DIV2 periods, which only the model saw.
     - a phase hit or short period in the first cycles after a hop would pass
     - Every hop deck is the whole top level with the PFD, THCP and pump, the old point's ICP
       code from the start and the new point's with the counter held, as the logic sets them,
       and runs 8 REF cycles past the release. Every CLK period is read to the end of the run,
       and e[k] after the release is printed beside the model's hop started at the measured
       restart. No glitch showed, so the hop itself is unchanged. The model counts the THCP's
       first sample after a restart as void, while on transistors it acts, which puts the
       model 10 to 81% of the first error off the run (``doc/failures/hop-model-first-sample.md``).
       The hop bench's blocks carry no pump zero offset yet.
     - ``hop`` bench rows ``hop_period_transistor`` and ``hop_restart_window``, which now read
       through the closing, and its printed ``hop_*_model_error_pct``. Its CPU stands in
       ``signoff/pending`` as ``hop_cpu``.
   * - DR-32
     - ss, 4 GHz. The model bench measured the PFD-and-pump zero offset at ICP code 8 and one
       VINT (10.51 ps at ss) but the model's block figures had no field for it, so the model's
       pump zero was t_reset·(I_dn/I_up − 1), about +0.6 ps, while the THCP's zero sat at
       −12.42 ps.
     - static phase, spur and the planned mismatch figures optimistic at ss
     - The block figures carry a pump zero offset for every point, measured at the point's own
       ICP code and lock VINT on a PFD-and-pump deck that reads the charge of a whole PFD cycle
       at 40 ps early, on time and 40 ps late, and the model's pump adds the charge that puts
       its zero there. At the codes the ss points run (14 and 15) the offset is 3.4 to 4.9 ps,
       not 10.5, because part of the charge does not scale with the code and the old reading
       drew one line across the kink where UP and DN swap (``doc/failures/model-pump-offset-code-8.md``).
       That offset takes in what leaks in lock too, so the model drains the idle leak only
       while the PFD is cleared.
     - Model tests (a planted offset moves the settled error by exactly that amount, twice the
       offset twice as far, a garbled offset fails), the ``model`` bench's per-point
       ``nN_pump_offset_ps``, and the ``loop`` bench row ``static_error``.
   * - DR-33
     - Every corner, the transistor run of the split loop bench. It started 35 ps off and lasted
       18 REF cycles, and its locked part began when every error was within 10 ps, so spur and DJ
       were read while the step still settled (``e_last_ps`` −4.1, 3.7 and −5.7 ps). The bench's
       DJ of 4.20, 2.74 and 4.61 ps was that settling, against 0.18, 0.51 and 0.79 ps of pattern
       repeating at REF on the same edges. The whole transistor loop of the main job cost about
       what the split runs cost.
     - DJ 3 to 15 times the periodic pattern; spur moves with the window
     - The ``loop`` bench runs the whole top level on transistors at every corner, from the
       logic's band, the VPRE code through the DAC and the ICP code of the calibration rule on
       the blocks measured at the corner, with the preset's 100 ps phase error, and the closed
       loop is stopped once it holds 60 cycles and a settled window. Lock, the ring count, the signs of both paths, spur, DJ,
       power and the model comparison come from that run. Spur and DJ are read on its settled
       window, the last stretch of at least 40 ns in which every error is within about 1 ps of
       its mean, and DJ is the peak to peak of each CLK edge's time error less its REF cycle's
       mean, folded at 16 edges a cycle. Every corner fits 30 minutes, so no corner keeps the
       behavioural ring, and the split runs moved to the ``split_loop`` bench, which no row reads.
       The rows ``settle_kp_agreement`` and ``settle_ki_agreement`` went with them, because they
       existed to show that the stand-in behaves as the transistors do. At ss the model follows
       the whole run within 29% of its first error, against 20%, because the ring table is read
       before the band bank's floating nodes settle and runs 0.147% fast at band 0; read settled,
       band 0 misses 4 GHz at ss, as ``reach_high`` shows (``doc/failures/loop-ss-model-agreement.md``).
     - ``loop`` bench rows ``lock``, ``spur``, ``dj``, ``power``, ``model_agreement`` and
       ``static_error``; tests of ``measure.settled_window`` and ``measure.periodic_jitter``.
       ``model_agreement`` at ss and the bench's CPU stand in ``signoff/pending``.
   * - DR-34
     - ff, code 8, in lock. Both leak decks held UP and DN off for 5 µs, so every leg node of
       the pump settled at VINT and its 1 GΩ bleeds carried nothing, while in lock the leg
       nodes switch every cycle. The ``vint_leak`` row and the model's leak held an idle pump.
     - the closed-loop leak is not what the row holds
     - The vpre bench runs the PFD into the pump at zero error with VINT held, 32 REF cycles at
       ICP codes 1 and 15 (the ends of the code range, which bracket every point's code) and at
       both ends of the VINT window, and reads the leak as the cycle mean of what enters VINT by
       any path but the used legs' channels. It is 16.6, 44.6 and 8.4 nA at tt, ss and ff at
       code 1, and 0.9 to 4.6 nA at the points' own codes in hand runs, mostly through the
       unused legs, whose switches still follow UP and DN (``doc/failures/cp-leak-in-lock.md``).
       Gating each bit's switches by its code bit took it under 1 nA but moved the pump's zero
       offset by 6 and 9 ps at tt and ff, so it was not taken. Pass gates on the unused bits'
       inner switch halves took it to 2.1 to 3.1 nA, but the loop's static error at ss then rose
       past its 2 ps, so they were taken out too. The charge that leaks in lock is
       part of the pump's charge at zero error, so the model holds it through each point's pump
       zero offset and drains the idle leak only while the PFD is cleared.
     - ``vpre`` bench row ``vint_leak`` (unmet, in ``signoff/pending``) and its printed
       ``vint_leak_idle_na``; the model test that keeps the leak out of the locked loop.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-41
     - ss, N = 14 and 16: the whole loop's fitted Ki sat 12 to 17% above the model's, margin
       50.3° at best.
     - margin under 50° possible
     - Pump unit 5/6 µA, calibration aimed at DC Ki 0.008, model reads the PFD's gain near its
       zero.
     - ``loop_phase_margin`` and ``loop_phase_margin_n14``
   * - DR-42
     - ss, 0 °C: the range rows read 4 GHz at an ideal 0.45 V, but the DAC stops at 0.423 V.
     - documents overstated
     - Datasheet and README say the 4 GHz point fails calibration there.
     - ``crossing_ss_cold_osc`` in ``signoff/pending``
