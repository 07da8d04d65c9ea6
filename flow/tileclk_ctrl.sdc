# Control logic constraints, ps and fF
current_design tileclk_ctrl

set ref_period 4000

# DIV is the ring over 2M, M = 4 to 8. We bound it by band 0 at the search's top code 55
# (4.418 GHz at ff, reach_high in the datasheet), 25.3% faster at 100 C (drift bench) and
# divided by the smallest ratio, 8: 692 MHz, so 1.4 ns leaves a little over that.
set div_period 1400

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]

# The only crossings are the two-flop synchronisers and a count read while it stands still.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks div_clk]

# Reset and the hop request enter through their own two-flop synchronisers.
set_false_path -from [get_ports {rst_n hop_req hop_point[*]}]

# outputs into the analog blocks
set_output_delay [expr {0.2 * $ref_period}] -clock ref_clk [all_outputs]

# on-chip variation
set_timing_derate -late 1.05
set_timing_derate -early 0.95
