#!/usr/bin/env tclsh
# ngspice stands in for the part on the tester. It is driven through its pipe mode, so
# every reading comes from one process and a mismatch sample stays the same part.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_procedure.tcl]
source [file join $root scripts rf_measure.tcl]
namespace import trim::session::send trim::session::probe

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "trim: $name is not set"
        exit 2
    }
}
set kit_cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set folder $env(SIGNOFF_DIR)

# the trim condition
set trim_supply 1.62
set trim_temp 27

set iref_nominal_ua 0.95
set iref_probe {@m.xdut.xopen.xref.xmn8c.msky130_fd_pr__nfet_01v8_lvt[id]}

# the part on its load board, with the 100 pF probe of macro_fixture.inc
set deck [file join $folder trim.sp]
set channel [open $deck w]
puts $channel "arundo-switch production trim
.include \"$env(SIGNOFF_HEADER)\"
.include \"$env(SIGNOFF_NETLIST)\"
.include \"$kit_cells\"
.include \"$root/spice/arundo_switch.spice\"
.include \"$root/benches/macro_fixture.inc\"

vsup vdd 0 dc {vdd}
vtx_en tx_en 0 dc 0
vrx_en rx_en 0 dc 0
rl_tx tx 0 50
rl_ant ant 0 50
rl_rx rx 0 50
xdut ant tx rx tx_en rx_en trim0 trim1 trim2 trim3 vbias_test vdd 0 arundo_switch
.end"
close $channel

proc set_code {code supply} {
    foreach pin {0 1 2 3} level [trim::pin_levels $code $supply] {
        send "alter vtrim$pin dc = $level"
    }
}

# the tester's reading at a code, after the settling wait
proc read_code {code} {
    global trim_supply exact
    set_code $code $trim_supply
    send op
    set value [probe {v(vbias_test)}]
    dict set exact $code $value
    set reading [trim::quantise $value]
    puts "code $code reads $reading V"
    return $reading
}

proc live {vb iref_ua} {
    expr {$vb > 0.5 && $vb < 1.1 && $iref_ua > 0.5 * $::iref_nominal_ua}
}

proc run_part {} {
    global trim_supply trim_temp iref_probe exact figures

    send "set num_threads=1"
    send op
    set corner_supply [probe {v(vdd)}]
    set corner_temp [probe {v(temp_sense)}]

    # untrimmed reading and the trim range
    send "alter vsup dc = $trim_supply"
    send "option temp = $trim_temp"
    set exact [dict create]
    set untrimmed_reading [read_code $trim::untrimmed_code]
    set untrimmed_iref_ua [expr {1e6 * [probe $iref_probe]}]
    if {![live [dict get $exact $trim::untrimmed_code] $untrimmed_iref_ua]} {
        error "the bias is dead at code $trim::untrimmed_code (vb outside 0.5 to 1.1 V or iref under half its nominal)"
    }
    set range_low_reading [read_code 15]
    set range_high_reading [read_code 0]
    puts "untrimmed_reading_v = $untrimmed_reading"
    puts "range_low_reading_v = $range_low_reading"
    puts "range_high_reading_v = $range_high_reading"
    puts [format "range_margin_reading_pct = %.3f" [trim::range_margin_pct $range_low_reading $range_high_reading]]

    # pick, step to a nearer neighbour, then re-measure
    lassign [trim::pick $untrimmed_reading read_code] trim_code - predicted_code trim_steps
    set trimmed_reading [read_code $trim_code]
    set trim_vb [dict get $exact $trim_code]
    set trim_iref_ua [expr {1e6 * [probe $iref_probe]}]
    set trim_live [live $trim_vb $trim_iref_ua]

    # every code, for the search's nearest code and the staircase
    set search_code ""
    set staircase {}
    for {set code 0} {$code < $trim::codes} {incr code} {
        set_code $code $trim_supply
        send op
        set level [probe {v(vbias_test)}]
        lappend staircase $code $level
        if {$search_code eq "" || abs($level - $trim::target) < $search_error} {
            set search_code $code
            set search_error [expr {abs($level - $trim::target)}]
        }
    }
    set channel [open staircase.dat w]
    foreach {code level} $staircase {
        puts $channel "$code $level"
    }
    close $channel

    # vbias_test through r_t and the probe after full-scale code steps
    set edge 1e-6
    set settle_us 0
    foreach {from to name} {0 15 falling 15 0 rising} {
        foreach pin {0 1 2 3} start [trim::pin_levels $from $trim_supply] end [trim::pin_levels $to $trim_supply] {
            send "alter vtrim$pin dc = $start"
            send "alter @vtrim$pin\[pwl\] = \[ 0 $start $edge $start [expr {$edge + 1e-9}] $end \]"
        }
        send "tran 50n 61u"
        send "wrdata settle_$name.dat v(vbias_test)"
        lassign [rf_measure::read_columns settle_$name.dat 2] times values
        set time [trim::settle_time $times $values $edge [dict get $staircase $to] [expr {$trim::resolution / 2}]]
        puts [format "settle_${name}_us = %.2f" [expr {1e6 * $time}]]
        set settle_us [expr {max($settle_us, 1e6 * $time)}]
    }

    # back to the corner's own supply and temperature with the code applied
    send "alter vsup dc = $corner_supply"
    send "option temp = $corner_temp"
    set_code $trim_code $corner_supply
    send op
    set corner_vb [probe {v(vbias_test)}]
    set corner_iref_ua [expr {1e6 * [probe $iref_probe]}]

    # the rf nodes sit above vb by the forward-biased junctions' current through r_b
    set vb [probe {v(xdut.vb)}]
    set rf_node_offset_mv 0
    foreach node {ant_i tx_i rx_i} {
        set offset [expr {1000 * abs([probe "v(xdut.xopen.xcore.$node)"] - $vb)}]
        set rf_node_offset_mv [expr {max($rf_node_offset_mv, $offset)}]
    }

    # drift with the picked code
    send "option temp = -40"
    send op
    set cold_v [probe {v(vbias_test)}]
    send "option temp = 85"
    send op
    set hot_v [probe {v(vbias_test)}]

    set range_low [dict get $exact 15]
    set range_high [dict get $exact 0]
    set figures [list \
        untrimmed_v [dict get $exact $trim::untrimmed_code] \
        range_low $range_low \
        range_high $range_high \
        range_margin_pct [trim::range_margin_pct $range_low $range_high] \
        predicted_code $predicted_code \
        trim_steps $trim_steps \
        trim_code $trim_code \
        search_code $search_code \
        trimmed_reading_v $trimmed_reading \
        trim_vb $trim_vb \
        trim_iref_ua $trim_iref_ua \
        corner_vb $corner_vb \
        corner_iref_ua $corner_iref_ua \
        vbias_v $corner_vb \
        rf_node_offset_mv $rf_node_offset_mv \
        settle_us $settle_us \
        cold_v $cold_v \
        hot_v $hot_v \
        drift_pct [expr {100 * ($hot_v - $cold_v) / $trim::target}] \
        trim_live $trim_live \
    ]
    return [expr {$trim_live && [live $corner_vb $corner_iref_ua]}]
}

cd $folder
set failed [catch {
    trim::session::start $deck trim_session.log
    set bias_live [run_part]
} message]
trim::session::stop
if {$failed} {
    puts stderr "trim: $message"
    exit 1
}
foreach {name value} $figures {
    puts [format "%s = %.7g" $name $value]
}
if {!$bias_live} {
    puts stderr "trim: the bias is dead at the trim condition or the corner (vb outside 0.5 to 1.1 V or iref under half its nominal)"
    exit 1
}
