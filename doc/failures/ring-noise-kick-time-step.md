# Ring noise run stops on one kick at the bench's lock VINT

## Cause
The first model bench run with the ring's noise at tt (commit 2d54b1e, `signoff sim signoff/tileclk.toml model --corner tt`) failed in the ring's kicked run: ngspice stopped with a time step too small at 5.481 ns, where a linearity kick of −1 fC starts. The bench hands the ring the model's lock VINT, 0.397595 V. The same deck with VINT at 0.3976 V ran through, and so did the hand runs of the ring's noise at that level. The kick times come from the deck's own probe run, so the stop is a numerical event at one instant and not a property of the circuit.

## Fix
The bench tries the ring's noise up to three times, at the lock VINT and then 50 µV above and below it, and fails if all three fail. 50 µV moves the ring by 0.015% of its frequency. Every try's CPU counts in `noise_cpu_s`, and the bench prints the offset that was used as `ring_noise_vint_offset_uv`. The deck itself (its tolerances or kick edges) is left as it is.
