# one corner per session: TIMING_CORNER is slow (setup and recovery) or fast (hold and removal)
set corner $::env(TIMING_CORNER)
set variable [string toupper $corner]_LIB_FILES
if {![info exists ::env($variable)]} {
    error "no Liberty files for the corner '$corner', $variable is unset"
}
set side [dict get {slow max fast min} $corner]

foreach file $::env($variable) { read_liberty $file }
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# parasitics from the kit's interconnect rules at the corner's own extreme,
# maximum RC at the slow corner and minimum at the fast one, where the flow's
# own SPEF holds nominal RC; read after the SDC, because a later set_load is
# timed wrongly until the SPEF is read again
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.$side.calibre
if {![file exists $rules]} {
    error "no interconnect rules $rules"
}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $::env(RESULTS_DIR)/6_final_$corner.spef
read_spef $::env(RESULTS_DIR)/6_final_$corner.spef

report_parasitic_annotation -report_unannotated
check_setup -verbose

report_checks -path_delay $side -group_path_count 5 -fields {slew cap input_pins} -digits 3
if {$side eq "max"} {
    report_check_types -max_delay -recovery -violators
} else {
    report_check_types -min_delay -removal -violators
}
report_worst_slack -$side -digits 4
