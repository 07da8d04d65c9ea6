# Logic: four codes of inner margin do not hold a 3% drift

## Cause
The band search first kept 4 VPRE codes clear of each end of the VINT window, as the loop model's calibration does. On the ring measured by the logic bench at tt (schematic), band 15 reaches 2.0 GHz only at code 59, so the 2 GHz point was stored there with 1.8% of frequency left below 0.45 V. The drift case calibrates with the ring 1.5% fast and then slows it by 3%, and VINT rose to 0.454 V, out of the window (logic bench, tt, measured blocks). A code moves the ring by 0.45 to 0.56% at the lock points, so four codes hold only about 2%.

## Fix
The margin is now 8 codes (VPRE 8 to 55), enough for 3% plus one count at tt. The model's inner margin must follow for the model bench to choose the logic's codes. At ss the ring's gain on VINT is about a third of tt's, so the margin must be set again from a measured drift at both extremes.
