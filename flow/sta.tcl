# sta.tcl: worst setup and hold slack of the routed test_ctrl at one corner (one Liberty loaded), with the
# parasitics that OpenRCX extracted from the routed design, the project's SDC (clocks, crossings, 5 %
# derate) and propagated clocks. Run by flow/run_flow.py: openroad -exit sta.tcl with LIB, ODB, SPEF, SDC,
# CORNER and REPORT set.
read_liberty $::env(LIB)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

set corner $::env(CORNER)
set rpt $::env(REPORT)
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 >> $rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $rpt
report_checks -unconstrained -path_delay min_max -group_path_count 100 -format end >> $rpt
puts "sta $corner setup_ns [format %.4f [sta::worst_slack -max]]"
puts "sta $corner hold_ns [format %.4f [sta::worst_slack -min]]"
puts "sta $corner slew_violations [sta::max_slew_violation_count]"
puts "sta $corner cap_violations [sta::max_capacitance_violation_count]"
