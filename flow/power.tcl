# typical library (tt, 25 C, 1.8 V) with the 10 ns clock of 100 MS/s, which run.sh sets
read_liberty $::env(TYPICAL_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(LACE_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# every therm bit toggles once in ten cycles, and the reset and the enable stay high
set_power_activity -input -activity 0.1
set_power_activity -input_ports rst_n -activity 0
set_power_activity -input_ports en -activity 0

set report $::env(LACE_POWER_REPORT)
set file [open $report w]
puts $file "library [file tail $::env(TYPICAL_LIB_FILES)]"
puts $file "clock period [format %.2f [get_property [get_clocks clk] period]] ns"
puts $file "input activity 0.1 transitions a cycle on therm, none on rst_n and en"
puts $file ""
close $file
report_power -digits 4 >> $report
