# divm: counter stalls at long clock periods at ss

## Cause
The load register's output latch (loadn) droops during a long clk-low phase at ss and 100 °C, and it dips at every rising clk edge until its precharged stage has discharged. The static inverter after it turned that dip into a pulse on load, which discharged the clocked inverter ldn while the counter bits were evaluating. The count path of all three bits was cut, the counter fell into the unused Johnson states and DIV stopped. This was seen in a direct transient of divm alone at ss (schematic, wire_scale = 1) with a 2 ns CK period, and the shared foot at nfin 6 made it worse by slowing every evaluation.

## Fix
A weak keeper (pmos_lvt, l=40n, nfin=1, gate on load) holds loadn high between loads, and the shared foot was widened to nfin 10. The same transient now counts correctly with a 4 ns CK period at ss, four times the slowest CK period of the loop.
