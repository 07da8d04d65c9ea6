# Pump current sources too soft for the VINT window

## Cause
A single nmos_lvt at l=40n mirrored from VBN lost about 10% of its current between 0.45 V and 0.2 V on its drain at ss, and the PMOS source did the same at the other end of the window. That alone would give an up/down mismatch of about 10%. Longer devices (100n, 200n) did not help with the kit's models, and a real cascode needs more headroom than the 0.2 V left at the window's edges.

## Fix
Every source is a self-cascode: a bottom device under a top device with four times its fins, sharing the gate. The reference diodes are built the same way, with replica switches. The pump bench gives a static mismatch of 4.3% worst over the window at ss (schematic, wire_scale 1).
