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
     - One ramp tracked by both holds (built in ``thcp``). An OTA autozero while both holds
       track, output on the dump node (room left, not built).
     - Not covered yet. The mismatch bench is pending.
   * - DR-2
     - The level held at lock is S times one DIV2 period, so it doubles from N = 16 to N = 8.
       No single input pair or sampling switch spans both levels at 0.665 V.
     - blocks bandwidth at some N
     - Capacitively coupled OTA input whose common mode is set while both holds track, and a
       slope that keeps the ramp inside the switches' range 300 ps past DIV at N = 8.
     - ``thcp`` bench at N = 8 and N = 16, three corners (slope and gain only). Model rows
       pending.
   * - DR-3
     - The gate ends at REF fall, 2 ns after the edge, but DIV can fall 0.5 ns after rising.
       A replica hold that follows DIV tracks again while the OTA drives.
     - blocks spur and DJ
     - Each hold opens on its own edge and stays open until the pulse ends. The ramp resets
       only after that.
     - ``thcp`` bench (held droop through the pulse) and the ``loop`` bench.
   * - DR-4
     - At ff the top band runs near 7 to 8 GHz, above the divide-by-two's planned limit. A
       band trial there drops edges and reads low.
     - blocks lock at ff
     - ``div2`` must run from the ring's lowest frequency at ss to its highest at ff. Band
       search rejects implausible counts.
     - ``osc`` bench compares the ring output with ``div2`` at every band and corner. The
       logic case is pending.
   * - DR-5
     - Ki has no N in it once the ring gain is f/IRING, so an ICP that scales with N doubles Ki
       from N = 8 to N = 16 (54 degrees of phase margin at ff).
     - costs phase margin and hop margin
     - An ICP code stored for each point, set so that Ki is the same at every point.
     - The ``loop`` bench sets ICP from the measured oscillator gain at 4 GHz. The table for
       every N and the model rows are pending.
   * - DR-6
     - A hop from 2.5 to 3.5 GHz that starts up to one band step low leaves DIV up to 4 ns
       late. The THCP saturates and VINT overshoots (shortest period 91.5%).
     - blocks the hop period row
     - A preset DAC code stored for each point, so the ring starts within 2% below its
       target, and a counter restarted on the releasing REF edge.
     - Not covered yet. The preset DAC, the logic and the model are pending.
   * - DR-7
     - The plan took the crossover as the bandwidth, and a resistor constant-gm cell spreads
       Kp 2.25 to 1 over the passive corners.
     - blocks the bandwidth row
     - Kp centred at 0.155 within 18%, and the constant-gm resistor made a switched capacitor
       clocked by REF (built in ``bias``).
     - Not covered yet. The model rows are pending.
   * - DR-8
     - A target that no band reaches is stored without cal_fail, and a lock test of one count
       in 64 passes a clock 1.25% slow. A stopped ring's count of zero is accepted.
     - blocks the cal-fail case
     - Each band is checked at the top of the window first, lock uses 256-cycle windows, and
       zero or implausible counts are rejected.
     - Not covered yet. The logic is pending.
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
     - The ``pump`` bench measures the preset settling of the switch. The DAC and the hop run
       are pending.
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
simulated when they were found. Each concerns a part that is not built yet, so its rule is
written into the description of that part (``doc/control.md`` for the logic and the model)
and the case stands in ``signoff/pending`` until the part and its test exist.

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
     - Not covered yet (logic and model pending).
   * - DR-13
     - A downward hop presets VINT first and switches the band 8 REF cycles later. From 4.0
       to 3.5 GHz the old band can run about 6% fast (near 4.25 GHz) for 32 ns while the
       tile is timed for 4.0 GHz.
     - blocks the hop period row in spirit
     - On a downward hop switch to the slower band before moving VINT. Check the shortest
       period of all 20 hops, preset wait included, against the faster of the two points.
     - Not covered yet (logic and model pending).
   * - DR-14
     - Each 256-cycle lock window is judged alone. A loop slipping one cycle in 143 counts
       257 or 258 every window, so loss of lock is never seen.
     - blocks lock detection
     - Accumulate the DIV minus REF count across windows. Lock only while the total stays
       within one, loss when it moves by more than two.
     - Not covered yet (logic pending).
   * - DR-15
     - At a hop the PFD can latch UP while the counter is held, and the first DIV after the
       restart can come early. The PFD then pairs the wrong edges and the integral path runs
       away until a cycle slips. The model assumes correct pairing.
     - blocks hops
     - Clear the PFD with the counter (the ``pfd`` block has a CLR input for this), load the
       new M during reset, align the first DIV with REF, release both on one REF edge, and
       simulate this restart on transistors.
     - Not covered yet (logic, model and a transistor hop run pending).
   * - DR-16
     - The model agreement figure is the largest difference in e[k] as a share of the phase
       step. It is dominated by Kp, so a factor of 2 in Ki passes it and the model can report
       59 degrees of phase margin for a loop that has 43.
     - blocks phase margin and hop rows
     - Keep the row, add a transistor run with a frequency step, compare the VINT correction
       with the model's within 20% of its own size, and show that this check catches a factor
       of 2 in Ki.
     - Not covered yet (model pending).
