# THCP noise deck without a unique operating point

## Cause
In the CI run of commit f0b7002 the planted CRAMP slip was not caught. Its model bench at ff
stopped in the THCP's noise deck, whose operating point failed, so signoff took no figure from
that corner, and bw_high stayed within its limit at tt and ss. The deck holds the THCP in its
pulse, where the OTA's inputs (gm, gr), its load gate (azg) and the two holds float behind off
switches and capacitors. Newton's method never converged there (gmin and source stepping both
failed at every corner), and ngspice's fallback to a transient operating point found a state
that depended on the capacitors: with CRAMP at 150 fF it gave the loads 33 uS, with 15 fF it
stopped on a time step. Supply shunts or a larger gmin made it converge but moved the loads'
gm to 24 to 80 uS, and an explicit transient operating point to 0.9 uS.

## Fix
The deck gives each floating node the level that the autozero and the tracking leave on it
(the inputs at vcm, the load gate at the OTA's output, the holds at the ramp) through a
noiseless 1 GOhm resistor, whose corner with the node's capacitor lies at 5 to 8 kHz, under
the band. Newton's method then converges at tt, ss and ff with no stepping, with CRAMP at
150 fF and at 15 fF alike (the loads at 39, 30 and 49 uS), and the reading no longer depends on
which fallback found a state.
