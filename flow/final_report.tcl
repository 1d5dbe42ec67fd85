source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl

set results $::env(RESULTS_DIR)
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $results/6_final.spef

# Set the derate here as well, so the figures keep it whatever the SDC says.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# every port timed
foreach port [concat [all_inputs] [all_outputs]] {
    foreach property {slack_max slack_min} {
        set slack [get_property $port $property]
        if {![string is double -strict $slack] || abs($slack) > 1000} {
            error "[get_full_name $port] has no $property ($slack)"
        }
    }
}

foreach corner $::env(CORNERS) {
    puts [format "setup_%s_ns = %.4f" $corner [sta::worst_slack -corner $corner -max]]
    puts [format "hold_%s_ns = %.4f" $corner [sta::worst_slack -corner $corner -min]]
}

set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/6_final_antennas.log]
puts "antenna_violations = $antenna_nets"

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        incr unrouted
    }
}
if {$unrouted == 0 && ![design_is_routed]} {
    error "design_is_routed finds an open net that the wire count missed"
}
puts "unrouted_nets = $unrouted"

drt::check_drc -output_file $::env(REPORTS_DIR)/6_final_drc.rpt
