# Routed control logic timed on its extracted wires and on a copy with every capacitance doubled
set here [file dirname [file normalize [info script]]]
set out $::env(WIRES_OUT)

# The flow's variables come from its vars target, which names the scripts folder relative to
# FLOW_HOME, and nothing may be written into the run's own folders.
source $out/vars.tcl
set ::env(SCRIPTS_DIR) $::env(FLOW_HOME)/scripts
set ::env(LOG_DIR) $out
set ::env(REPORTS_DIR) $out

# design, libraries and SDC as the final report loads them
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]

foreach {name spef} [list nominal $::env(RESULTS_DIR)/6_final.spef doubled $out/6_final_2x.spef] {
  read_spef $spef
  report_net -digits 6 div_clk > $out/$name.net

  set ::env(REPORTS_DIR) $out/$name
  file mkdir $::env(REPORTS_DIR)
  source $here/corners.tcl
}
