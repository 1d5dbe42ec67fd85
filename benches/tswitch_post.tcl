# Switching times of every mode change from the two runs of the switching bench, and
# the largest device voltage over each change.
source [file join [file dirname [info script]] .. scripts rf_measure.tcl]
source [file join [file dirname [info script]] .. scripts rail_measure.tcl]

set frequency 2.45e9
set supply $env(SIGNOFF_VDD)
set band_db 0.5
set depth_db 25
set customary_db 20

# data file, its output, and the mode in which that output's path is on
set runs {
    tswitch_tx.dat ant transmit
    tswitch_rx.dat rx receive
}

set worst_on -inf
set never_customary {}
set worst_off -inf
set worst_deep -inf
set shallow {}
set worst_customary -inf
set worst_spread 0
set timed {}
set devices {}
set rail_low inf
set overlap_high -inf
foreach {file output on_mode} $runs {
    lassign [rf_measure::read_columns [file join $env(SIGNOFF_DIR) $file] 12] times tx_en - rx_en - signal - device - rail - overlap
    set changes [rf_measure::change_windows $times $tx_en $rx_en $signal $supply $frequency]
    if {![llength $changes]} {
        error "$file: the enables never change the mode"
    }

    set on_level {}
    foreach {edge from to envelope final_from final_to} $changes {
        set name ${from}_to_$to
        lassign [rf_measure::final_level $envelope $final_from $final_to] final spread
        set worst_spread [expr {max($worst_spread, $spread)}]
        set time [rf_measure::switch_time $envelope $edge $final_from $final_to $band_db]
        set peak [rf_measure::largest_in $times $device $edge $final_to]
        if {![dict exists $devices $name] || $peak > [dict get $devices $name]} {
            dict set devices $name $peak
        }
        lassign [rail_measure::extremes $times $rail $edge $final_to] rail_min -
        lassign [rail_measure::extremes $times $overlap $edge $final_to] - overlap_max
        puts [format "%s: vg %.4f V at least, series gates over ant_i %.3f V at most" $name $rail_min $overlap_max]
        set rail_low [expr {min($rail_low, $rail_min)}]
        set overlap_high [expr {max($overlap_high, $overlap_max)}]

        # output turning on
        if {$to eq $on_mode} {
            puts [format "%s_ns = %.2f" $name [expr {$time * 1e9}]]
            set worst_on [expr {max($worst_on, $time)}]
            lappend timed $name
        }

        # output turning off, against its level while on
        if {$from eq $on_mode} {
            if {$on_level eq ""} {
                error "$file: $name turns $output off before it was ever on"
            }
            set depth [expr {20 * log10($on_level / $final)}]
            puts [format "%s_%s_off_ns = %.2f" $name $output [expr {$time * 1e9}]]
            puts [format "%s_%s_off_depth_db = %.2f" $name $output $depth]
            set worst_off [expr {max($worst_off, $time)}]
            # an output that settles right at the depth reaches it only after its hold
            if {$depth > $customary_db + 0.1} {
                set level [expr {$on_level * 10 ** (-$customary_db / 20.0)}]
                set under [rf_measure::time_under $envelope $edge $level $final_to]
                puts [format "%s_%s_off_%sdb_ns = %.2f" $name $output $customary_db [expr {$under * 1e9}]]
                set worst_customary [expr {max($worst_customary, $under)}]
            } else {
                lappend never_customary ${name}_$output
            }
            if {$depth > $depth_db} {
                set level [expr {$on_level * 10 ** (-$depth_db / 20.0)}]
                set under [rf_measure::time_under $envelope $edge $level $final_to]
                puts [format "%s_%s_off_%sdb_ns = %.2f" $name $output $depth_db [expr {$under * 1e9}]]
                set worst_deep [expr {max($worst_deep, $under)}]
            } else {
                puts [format "%s: %s settles %.2f dB under its on level, never %s dB" $name $output $depth $depth_db]
                lappend shallow ${name}_$output
            }
            lappend timed ${name}_$output
        }
        set on_level [expr {$to eq $on_mode ? $final : ""}]
    }
}

# every change among the three modes, with each output that turns on or off
foreach name {
    isolate_to_transmit receive_to_transmit isolate_to_receive transmit_to_receive
    transmit_to_receive_ant transmit_to_isolate_ant receive_to_transmit_rx receive_to_isolate_rx
} {
    if {$name ni $timed} {
        error "no $name edge in the data"
    }
}

dict for {name peak} $devices {
    puts [format "device_%s_v = %.3f" $name $peak]
}
puts [format "device_switching_v = %.3f" [::tcl::mathfunc::max {*}[dict values $devices]]]
puts [format "final_window_db = %.4f" $worst_spread]
puts [format "turn_off_ns = %.2f" [expr {$worst_off * 1e9}]]
if {[llength $never_customary]} {
    puts "turn_off_${customary_db}db_ns: [join $never_customary {, }] never got $customary_db dB under its on level"
} else {
    puts [format "turn_off_%sdb_ns = %.2f" $customary_db [expr {$worst_customary * 1e9}]]
}
puts [format "vg_switching_min_v = %.4f" $rail_low]
puts [format "series_overlap_v = %.3f" $overlap_high]

# no worst time to the depth when any output stops short of it
if {[llength $shallow]} {
    puts "turn_off_${depth_db}db_ns: [join $shallow {, }] never got $depth_db dB under its on level"
} else {
    puts [format "turn_off_%sdb_ns = %.2f" $depth_db [expr {$worst_deep * 1e9}]]
}
puts [format "switch_time_ns = %.2f" [expr {$worst_on * 1e9}]]
