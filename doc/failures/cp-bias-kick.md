# Slow up current from bias line kick

## Cause
When the source-switched pump turned on, the Cgs of the large bit 3 devices kicked the local PMOS gate line by about 40 mV and the NMOS line by about 30 mV. Both lines are only held by 10 uA diodes, so the up current took about 80 ps to reach full value. With the PFD driving the pump, the charge for +100 ps and -100 ps errors differed by 12% at tt (pump bench, tt, schematic, wire_scale 1).

## Fix
Each local gate line got a 200 fF decoupling capacitor to its own rail. The same bench then gave a PFD-driven mismatch of 1.2% at tt and a gain of 0.0161 fC/ps at code 8, within 2% of the static current.
