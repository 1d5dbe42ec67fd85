#!/usr/bin/env tclsh
# The reduced switch core against Magic's full resistance extraction, with the core bench's
# drives, both netlists and both modes in one ngspice run.

set root [file dirname [file dirname [file normalize [info script]]]]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "agreement: $name is not set"
        exit 2
    }
}
set work $env(SIGNOFF_DIR)
set reduced [file join $root build extracted switch_core_reduced.spice]
set body_bias [file join $root build xschem body_bias.spice]
foreach path [list $reduced $body_bias] {
    if {![file exists $path]} {
        puts stderr "agreement: $path is missing (make netlists extract)"
        exit 2
    }
}

# signoff drops a deck's own copy of a listed cell, so the reduced core runs under another name
set channel [open $reduced]
set text [read $channel]
close $channel
set opened [regsub -all -line -nocase {^\.subckt\s+switch_core(\s)} $text ".subckt switch_core_reduced\\1" text]
set closed [regsub -all -line -nocase {^\.ends\s+switch_core\s*$} $text ".ends switch_core_reduced" text]
if {$opened != 1 || $closed != 1} {
    puts stderr "agreement: $reduced holds $opened subcircuits switch_core and $closed ends"
    exit 1
}
set copy [file join $work switch_core_reduced.spice]
set channel [open $copy w]
puts -nonewline $channel $text
close $channel

# the core bench's fixture: a boosted arm's gate at the low edge of the vg window through
# 150 ohm, the rx shunt's at the supply through 1.1 kohm, off gates at 0 V, bodies from vbody,
# and 1 Gohm to the other rail, which keeps an off rx shunt off the model's singular point at 0 V
proc fixture {x mode core} {
    set on [expr {$mode eq "transmit" ? {txs rxh} : {rxs txh}}]
    set text "* $x\nvrail_$x vg_$x 0 dc 2.15\n"
    foreach arm {txs rxs txh rxh} {
        if {$arm eq "rxh"} {
            lassign {vdd 1.1k 90} rail up down
        } else {
            lassign [list vg_$x 150 150] rail up down
        }
        if {$arm in $on} {
            set down 1g
        } else {
            set up 1g
        }
        append text "rg_${arm}_up_$x $rail g_${arm}_$x $up\nrg_${arm}_down_$x g_${arm}_$x 0 $down\n"
    }
    foreach arm {txs rxs txh} {
        lassign [expr {$arm in $on ? {1.1k 1g} : {1g 90}}] up down
        append text "rb_${arm}_up_$x vbody_$x b_${arm}_$x $up\nrb_${arm}_down_$x b_${arm}_$x 0 $down\n"
    }
    lassign [expr {$mode eq "transmit" ? {1 0} : {0 1}}] tx_drive ant_drive
    append text "vbias_$x vb_drive_$x 0 dc 0.8
rbias_$x vb_drive_$x vb_$x 100
xcvb_$x vb_$x 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=2
xbody_bias_$x vbody_$x vb_$x vdd 0 body_bias
xcbody_$x vbody_$x 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4
vs_tx_$x tx_src_$x 0 dc 0 ac $tx_drive
vs_ant_$x ant_src_$x 0 dc 0 ac $ant_drive
rs_tx_$x tx_src_$x tx_$x 50
rs_ant_$x ant_src_$x ant_$x 50
rl_rx_$x rx_$x 0 50
xdut_$x ant_$x tx_$x rx_$x g_txs_$x g_rxs_$x g_txh_$x g_rxh_$x b_txs_$x b_rxs_$x b_txh_$x vb_$x vdd 0 $core
"
    return $text
}

# loss is taken at the driven path's far port, isolation at the other one
set paths {transmit {tx_loss ant tx_isolation rx} receive {rx_loss rx rx_isolation tx}}
set netlists {full switch_core reduced switch_core_reduced}
set circuit ""
set measures ""
dict for {mode path} $paths {
    lassign $path loss_name loss_port isolation_name isolation_port
    foreach {netlist core} $netlists {
        set x ${netlist}_[string index $mode 0]
        append circuit [fixture $x $mode $core]
    }
    foreach {name port} [list $loss_name $loss_port $isolation_name $isolation_port] {
        foreach {netlist -} $netlists {
            append measures "let ${name}_$netlist = -db(2 * v(${port}_${netlist}_[string index $mode 0]))\n"
        }
        append measures "let ${name}_gap = abs(${name}_full - ${name}_reduced)\n"
        append measures "meas ac ${name}_difference max ${name}_gap\n"
        foreach {netlist -} $netlists {
            set extreme [expr {[string match *loss $name] ? "max" : "min"}]
            append measures "meas ac ${name}_${netlist}_db $extreme ${name}_$netlist\n"
        }
    }
}

set deck [file join $work agreement.sp]
set channel [open $deck w]
puts $channel "arundo-switch reduced switch core against the full extraction, transmit and receive
.include \"$env(SIGNOFF_HEADER)\"
.include \"$env(SIGNOFF_NETLIST)\"
.include \"$copy\"
.include \"$body_bias\"

vsup vdd 0 dc {vdd}
$circuit
.control
set num_threads=1
ac lin 11 2.4g 2.5g
$measures
.endc
.end"
close $channel

set log [file join $work agreement.log]
if {[catch {exec ngspice -b $deck >& $log} message]} {
    puts stderr "agreement: ngspice failed: $message"
    exit 1
}
set channel [open $log]
set output [read $channel]
close $channel
if {[regexp -line -nocase {^\s*error.*$} $output line]} {
    puts stderr "agreement: $line"
    exit 1
}

proc measured {output name} {
    if {![regexp -line "^${name}\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
        puts stderr "agreement: no $name in the log"
        exit 1
    }
    return $value
}

set loss_difference 0
set isolation_difference 0
dict for {mode path} $paths {
    lassign $path loss_name - isolation_name
    foreach name [list $loss_name $isolation_name] {
        foreach {netlist -} $netlists {
            puts [format "%s_%s_db = %.4f" $name $netlist [measured $output ${name}_${netlist}_db]]
        }
        set difference [measured $output ${name}_difference]
        puts [format "%s_difference_db = %.4f" $name $difference]
        if {[string match *loss $name]} {
            set loss_difference [expr {max($loss_difference, $difference)}]
        } else {
            set isolation_difference [expr {max($isolation_difference, $difference)}]
        }
    }
}
puts [format "loss_difference_db = %.4f" $loss_difference]
puts [format "isolation_difference_db = %.4f" $isolation_difference]
