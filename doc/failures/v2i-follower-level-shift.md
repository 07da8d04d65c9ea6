# V2I with VINT shifted up by a PMOS follower

## What was tried
The VINT device's gate was driven from a PMOS source follower on VINT instead of from VINT
itself, so that the gate sat one PMOS gate-source voltage above VINT and the base device was
left out. The follower's shift falls as the PMOS threshold falls, which was meant to cancel the
fall of the NMOS threshold. We swept VINT from 0.15 to 0.55 V in DC at 0, 25 and 100 °C at each
corner, with VBN from a unit that follows absolute temperature and the ring's headers as one
device with its drain at mid-supply (hand decks, schematic). Followers of 4 to 96 fins at 2.5 to
20 µA, VINT devices of 52 to 208 fins and 150 to 450 Ω under them were tried.

## What was seen
With a 16-fin follower at 20 µA the header current held within −3.2 to +2.4% from 0 to 100 °C at
every corner and every VINT. It rose only 1.28 times from VINT 0.2 to 0.45 V at tt (2.0 times in
the V2I as built), so the VINT gain was about a third of the built one, and at ss and 100 °C
the current at the window's top was 0.73 of that at tt. Larger followers at lower current gave
−4 to −46% over the same range, which overcorrects.

## Cause
The gate runs 0.3 V above VINT, so near the window's top it meets the follower's current source
at VDD and the VINT device leaves saturation at its drain. The device then works in strong
inversion, where its current follows mobility and the corner's resistors rather than the bias
unit. A third of the VINT gain would take the integral pump past its top code at ss, where it
already stands at code 15.

## Next step
The base gate was set near the device's zero-temperature-coefficient point instead, and the
VINT device kept its gate on VINT (`spice/v2i.sp`).
