# Worst setup and hold slack of the routed counter: slow corner with max RC, fast with min RC, 5% derate (in the SDC)
set results $::env(COUNTER_RESULTS)
set work $::env(COUNTER_TIMING)
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane

# design
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(COUNTER_SDC)

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules/rules.openrcx.sky130A.max.calibre
write_spef $work/max.spef
extract_parasitics -ext_model_file $rules/rules.openrcx.sky130A.min.calibre
write_spef $work/min.spef
read_spef -corner slow $work/max.spef
read_spef -corner fast $work/min.spef

# constraints complete
check_setup -verbose > $work/check_setup.rpt
if {[file size $work/check_setup.rpt] > 0} {
    puts "Error: check_setup is not clean: see $work/check_setup.rpt"
    exit 1
}

# paths
foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -group_path_count 3 -format full_clock_expanded > $work/setup_$corner.rpt
    report_checks -path_delay min -corner $corner -group_path_count 3 -format full_clock_expanded > $work/hold_$corner.rpt
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > $work/electrical.rpt

# figures
set setup {}
set hold {}
foreach corner {slow fast} {
    set corner_setup [sta::worst_slack -max -corner $corner]
    set corner_hold [sta::worst_slack -min -corner $corner]
    puts [format "setup_slack_%s_ns = %.3f" $corner $corner_setup]
    puts [format "hold_slack_%s_ns = %.3f" $corner $corner_hold]
    lappend setup $corner_setup
    lappend hold $corner_hold
}
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
exit 0
