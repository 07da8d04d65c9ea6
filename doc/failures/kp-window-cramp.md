# Kp window missed after CRAMP was rebalanced

With the V2I and THCP of the note on the Kp spread, the model bench (schematic, wire_scale 1,
`signoff sim ... model`, CRAMP 110 fF) put the bandwidth at 11.4 to 13.1 MHz at ff and Kp at
0.21 to 0.24 there, so the bandwidth row failed at ff while ss sat at Kp 0.145 to 0.19.

## What was tried
CRAMP was raised from 110 fF to 130 fF, which cuts the ramp slope, and with it Kp, by 13%
(the two holds add about 22 fF to the ramp node).

## What was seen
Model bench, schematic, wire_scale 1, CRAMP 130 fF, inner preset margin 4 codes:

| Corner | Kp over N = 8 to 16 | bandwidth | least phase margin |
|---|---|---|---|
| tt | 0.177 to 0.202 | 10.2 to 11.3 MHz | 68 deg |
| ss | 0.121 to 0.161 | 7.8 to 9.7 MHz | about 61 deg |
| ff | 0.170 to 0.200 | 9.9 to 11.1 MHz | 68 deg |

Every bandwidth and phase margin row is met at the three corners, but the Kp window is not:
tt and ff stay above 0.183 at their slow points and ss drops below 0.127 at 4 GHz.

## Cause
A single capacitor scales every corner and point alike, and the spread of 1.67 to 1 that is
left comes from the ring (see the note on the Kp spread). The window allows 1.44 to 1.

The characterisation's THCP run then had its IPROP stand-in moved from a 200-fin diode at
1 mA to the V2I master's own 139 fins at 0.45 mA, as the thcp bench has it. That raised the
charge gain by 11% at tt and brought the zero offset from 23 ps down to 1.3 ps, so CRAMP went on
to 150 fF to keep the bandwidth under its ceiling.

With CRAMP at 150 fF the model bench (same conditions, inner preset margin 8 codes) gives:

| Corner | Kp over N = 8 to 16 | bandwidth | least phase margin |
|---|---|---|---|
| tt | 0.129 to 0.172 | 8.5 to 10.1 MHz | 59.9 deg |
| ss | 0.104 to 0.154 | 7.2 to 9.4 MHz | 55.1 deg |
| ff | 0.162 to 0.177 | 9.8 to 10.3 MHz | 66.0 deg |

tt and ff now sit inside the window. ss stays under it from N = 12 to 16, lowest at 4 GHz,
where the point lands in band 0 near its top.

## Next step
The ring change that note proposes (a fast band with headroom at ss, a smaller offset current
at ff). Until then the kp_low row stands in the pending list with these figures.
