# Control logic and loop model

The control logic (`rtl/tileclk_ctrl.sv`, clocked by REF) and the sampled loop model are not
built yet. This page holds the rules they must follow, so that the first version is written
against them. Each rule has a design review entry (DR-*n*) in `doc/design_review.rst`, and
each stands in `signoff/pending` until it has a test.

## Start-up and band search

Start-up runs the bias with REF present, waits 1024 REF cycles and enables the ring. Band
search then holds VINT at a preset with the loop open and counts DIV cycles over 256 REF
cycles for each trial.

- A band is usable only if it reaches the target at the top of the VINT window. If no band
  does, `cal_fail` is raised (DR-8).
- A count of zero or an implausible count is never taken as a band result (DR-4, DR-8).
- The search works against inner VINT limits, not the window's ends. The margin at each end
  is the measured drift of VINT over temperature and supply at a fixed frequency, so a point
  calibrated at one extreme still locks at the other (DR-12). The band overlap is sized to
  suit.

## Lock detection

The DIV minus REF count is accumulated across 256-cycle windows and is never restarted
while the loop runs. Lock is declared while the running total stays within one count over
four windows. Loss of lock is a total that moves by more than two, and it re-runs band search
for the current point (DR-14).

## Hops

- On an upward hop the loop is frozen, VINT is preset to the new point's VPRE, and the band
  switches 8 REF cycles later (DR-10).
- On a downward hop the band switches to the slower one before VINT moves, so the output
  never runs faster than the faster of the two points (DR-13).
- The PFD is cleared (its CLR input) together with the counter reset. The new M is loaded
  during reset, and both are released on one REF edge, so that the first DIV edge pairs with
  the right REF edge (DR-15).

## Model

The model writes each REF cycle as e[k] = tDIV - tREF, with Kp and Ki taken from the block
benches at the same corner. Its agreement with the transistors is judged on a phase step and
also on a frequency step, where the VINT correction of the model must lie within 20% of the
transistor loop's. That check must be shown to catch a factor of 2 in Ki (DR-16).
