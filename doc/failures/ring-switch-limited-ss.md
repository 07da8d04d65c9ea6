# Fast bands limited by the switches at ss

## Cause
With 150-fin switching devices the fast bands were set by the switch drive rather than by the headers. At ss (0.665 V, 100 C) the top of band 0 fell to 3.97 GHz, against 7.1 GHz at ff, and the fine range at ss was under 10%.

## Fix
The switching devices were doubled and the fixed capacitor reduced by the added device capacitance, so the headers set the current at every corner. With the final capacitors the top of band 0 is 4.68 GHz at ss and 5.72 GHz at tt.
