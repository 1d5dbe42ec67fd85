#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches logic_log.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc run {log args} {
    if {[catch {exec timeout 300 {*}$args >& $log}]} {
        set channel [open $log]
        set text [read $channel]
        close $channel
        fail "[lindex $args 0] failed:\n[string range $text end-2000 end]"
    }
}

# tools and inputs
foreach tool {iverilog vvp sta timeout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set work [file normalize $env(SIGNOFF_DIR)]
file mkdir $work
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set cells [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd]
set testbench [file join $root benches logic_tb.sv]
set rtl [file join $root rtl arundo_ctrl.sv]
set netlist [file join $root build logic arundo_ctrl.v]
set models [list [file join $cells verilog primitives.v] [file join $cells verilog sky130_fd_sc_hd.v]]
set corners {tt_025C_1v80 ss_n40C_1v60 ff_n40C_1v95}
set inputs [concat $testbench $rtl $netlist $models]
foreach corner $corners {
    lappend inputs [file join $cells lib sky130_fd_sc_hd__$corner.lib]
}
foreach file $inputs {
    if {![file isfile $file]} {
        fail "missing $file"
    }
}

# compile
run [file join $work rtl_compile.log] iverilog -g2012 -s logic_tb \
    -o [file join $work rtl.vvp] $testbench $rtl
run [file join $work gate_compile.log] iverilog -g2012 -gspecify -ginterconnect -DGATE -s logic_tb \
    -o [file join $work gate.vvp] $testbench $netlist {*}$models

# gate delays from the kit's Liberty
# The enables are loaded with the drivers' inputs, measured in ngspice as charge
# over swing at tt: 0.144 pF for a boost driver and a body driver, 0.17 pF for the
# rx shunt's gate driver alone. Icarus reads only the typical value of an SDF triple, and
# OpenSTA writes none for the voltage and temperature lines, so those are dropped.
foreach corner $corners {
    set sdf [file join $work $corner.sdf]
    set script [file join $work sdf_$corner.tcl]
    set channel [open $script w]
    puts $channel "read_liberty [file join $cells lib sky130_fd_sc_hd__$corner.lib]
read_verilog $netlist
link_design arundo_ctrl
set_load 0.144 \[get_ports {series_tx_n series_rx_n shunt_tx_n}\]
set_load 0.17 \[get_ports shunt_rx_n\]
set_input_transition 1.0 \[all_inputs\]
write_sdf -include_typ -no_timestamp -no_version $sdf"
    close $channel
    run [file join $work sdf_$corner.log] sta -no_init -exit $script
    if {![file isfile $sdf]} {
        fail "OpenSTA wrote no $sdf"
    }
    set channel [open $sdf]
    set text [read $channel]
    close $channel
    if {![regexp {IOPATH} $text]} {
        fail "$sdf has no cell delays"
    }
    regsub -all -line {^\s*\((VOLTAGE|TEMPERATURE) .*$\n} $text {} text
    set channel [open $sdf w]
    puts -nonewline $channel $text
    close $channel
}

# simulate
set runs [list rtl [list [file join $work rtl.vvp]]]
foreach corner $corners {
    lappend runs gate_$corner [list [file join $work gate.vvp] +sdf=[file join $work $corner.sdf]]
}
set sums {checks 0 failures 0 unknown_outputs 0}
foreach {view command} $runs {
    set log [file join $work $view.log]
    run $log vvp -n {*}$command
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[catch {logic_totals $text} totals]} {
        fail "$view: $totals"
    }
    puts [format "%-20s %4d checks  %3d failures  %3d joins  %2d unknown outputs  fastest response %d ps" \
        $view [dict get $totals checks] [dict get $totals failures] [dict get $totals joins] \
        [dict get $totals unknown_outputs] [dict get $totals response_min_ps]]
    foreach name {checks failures unknown_outputs} {
        dict incr sums $name [dict get $totals $name]
    }
}

foreach name {checks failures unknown_outputs} {
    puts "$name = [dict get $sums $name]"
}
