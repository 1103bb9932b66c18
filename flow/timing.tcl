source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(LACE_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]

# the flow's own extraction serves both corners
read_spef $::env(RESULTS_DIR)/6_final.spef

foreach corner $::env(CORNERS) {
    puts "figure $corner setup_slack_ns [format %.3f [worst_slack -max -corner $corner]]"
    puts "figure $corner hold_slack_ns [format %.3f [worst_slack -min -corner $corner]]"
}
