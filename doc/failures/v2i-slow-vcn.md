# Slow VCN settling after enable

## Cause
The VCN branch carried about 60 uA into an NMOS diode sized for 0.29 V, and that line drives the gates of all eight footers. VCN took over 1 ns to settle after EN rose, so the frequency was still moving 4% when the measurement started.

## Fix
The branch current was raised to about 0.2 mA and the diode made smaller so VCN sits near 0.4 V, which needs fewer footer fins and less gate capacitance. VCN now settles within about 0.5 ns of EN.
