# Logic: a lock window spans the hop's counter hold

## Cause
In the first cut hop_req and hop_point fed the hop decision straight from the inputs. The cocotb bench wrote hop_req in the same time step as the rising REF edge, so the window engine saw the old request and started a lock window while the main sequence saw the new one and began the hop. That window ran through the cycle in which the divider is held, lost the DIV edges of the hold and counted 254 instead of 256. After a second hop the total stood at −4, and locked fell with band search following. The logic bench showed it at nominal model figures: back_to_back_hops lost lock 164 cycles after a hop, the third hop of all_hops_shortest_period never finished, and drift_between_extremes ended 47% off target.

## Fix
hop_req and hop_point now cross into REF on two flops each, so every block of the logic sees a request on the same edge, and a hop from the closed loop always drops the open window. The bench drives hop_req and hop_point on the falling REF edge, as a source on another clock would appear. Every window after a hop then counts 256 and all 17 cases pass.
