# PFD never reset

## Cause
The series pull-up of the NOR that detects UP and DN both high had its second PMOS written with gate and drain swapped, so the gate sat on the internal series node. The NOR output never rose, and UP and DN both stayed high for the rest of the transient after the first pair of edges.

## Fix
The device was rewired with its gate on the DIV flop node and its source on the series node. A direct transient of the PFD alone (tt, schematic, wire_scale 1) then showed one reset pulse for every REF and DIV pair.
