#!/usr/bin/env tclsh
# The gate rail VG from power-up, in regulation and over every mode change, and the largest
# voltage across any terminal pair of the 1.8 V devices of gate_boost and the drivers.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts device_probe.tcl]
source [file join $root scripts rail_measure.tcl]
source [file join $root scripts rf_measure.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "boost: $name is not set"
        exit 2
    }
}
set work $env(SIGNOFF_DIR)
set kit_cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set top [file join $root spice arundo_switch.spice]

# window and schedule
set vg_low 2.15
set vg_high 2.40
set steady_from 12e-6
set steady_to 14e-6
set changes {14.0e-6 14.8e-6 15.6e-6 16.4e-6 17.2e-6 18.0e-6}
set stop 18.8e-6
set after_change 100e-9

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set instance {xdut ant tx rx tx_en rx_en trim0 trim1 trim2 trim3 vbias_test vdd 0 arundo_switch}
if {[catch {
    set cells [device_probe::subcircuits "[read_file $top]\n[read_file $env(SIGNOFF_NETLIST)]"]
    set devices [device_probe::devices $cells $instance {gate_boost boost_driver arm_driver}]
    set core_devices [device_probe::devices $cells $instance {switch_core}]
} message]} {
    puts stderr "boost: $message"
    exit 1
}
if {[llength $devices] == 0 || [llength $core_devices] == 0} {
    puts stderr "boost: no 1.8 V device found in gate_boost and the drivers, or in the switch core"
    exit 1
}
set all_devices [concat $devices $core_devices]

# transmit, then receive, isolate, transmit, isolate, receive, transmit
set tx_pwl "0 0 1u {vdd}"
set rx_pwl "0 0"
set tx 1
set rx 0
set modes {{0 1} {0 0} {1 0} {0 0} {0 1} {1 0}}
foreach change $changes mode $modes {
    lassign $mode tx_next rx_next
    set edge [format %.6gu [expr {$change * 1e6}]]
    set end [format %.6gu [expr {$change * 1e6 + 0.001}]]
    append tx_pwl " $edge [expr {$tx ? "{vdd}" : 0}] $end [expr {$tx_next ? "{vdd}" : 0}]"
    append rx_pwl " $edge [expr {$rx ? "{vdd}" : 0}] $end [expr {$rx_next ? "{vdd}" : 0}]"
    set tx $tx_next
    set rx $rx_next
}

set saves [concat vdd tx_en rx_en xdut.xopen.vg [device_probe::nodes $all_devices]]
set deck [file join $work boost.sp]
set channel [open $deck w]
puts $channel "arundo-switch gate rail from power-up and over every mode change
.include \"$env(SIGNOFF_HEADER)\"
.include \"$env(SIGNOFF_NETLIST)\"
.include \"$kit_cells\"
.include \"$top\"
.include \"$root/benches/macro_fixture.inc\"

vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vtx_en tx_en_drive 0 dc {vdd} pwl($tx_pwl)
vrx_en rx_en_drive 0 dc 0 pwl($rx_pwl)
rtx_en tx_en_drive tx_en 1k
rrx_en rx_en_drive rx_en 1k
rl_tx tx 0 50
rl_ant ant 0 50
rl_rx rx 0 50
[join $instance]

.control
set num_threads=1
.include $root/benches/trim_search.inc
if \$bias_live = 1
  save [join $saves]
  * Gear integration: under the trapezoidal rule the gates' nodes rang from step to step after
  * each edge (gate_a read 1.49, 1.95, 1.68 and 1.87 V in four steps at tt), which the device
  * voltages took for kicks past the rails
  option method=gear
  tran 100p [format %.6gu [expr {$stop * 1e6}]] 0 2n
  let time_points = length(time)
  print time_points
  wrdata [file join $work boost.dat] v(vdd) v(xdut.xopen.vg) v(tx_en) v(rx_en)
[join [device_probe::peak_lines $all_devices] \n]
end
.endc
.end"
close $channel

set log [file join $work boost.log]
if {[catch {exec ngspice -b $deck >& $log} message]} {
    puts stderr "boost: ngspice failed: $message"
    exit 1
}
set text [read_file $log]
if {[regexp -line {^Error.*$} $text line]} {
    puts stderr "boost: $line"
    exit 1
}
if {![regexp -line {^corner_vb = (\S+)} $text - corner_vb] || [string first "bias is dead" $text] >= 0} {
    puts stderr "boost: the trim search found no live bias"
    exit 1
}

if {[catch {
    lassign [rf_measure::read_columns [file join $work boost.dat] 8] times supply - vg - tx_en - rx_en
    set supply_final [lindex $supply end]
    set powered [rail_measure::rising_through $times $supply [expr {0.9 * $supply_final}]]
    # a rail that has not entered its window gives no time, and the other figures still print
    if {[catch {rail_measure::entry_time $times $vg $vg_low $vg_high $steady_to} entry]} {
        puts "no vg_ready_us: $entry"
        set entry ""
    }
    lassign [rail_measure::extremes $times $vg $steady_from $steady_to] steady_min steady_max

    # each change as the decode's inputs see it, read 100 ns after its edge; the enables
    # rising with the supply count as no change
    set after_min inf
    set seen 0
    foreach {edge from_mode to_mode} [rf_measure::mode_changes $times $tx_en $rx_en $supply_final] {
        if {$edge < [lindex $changes 0] - 10e-9} {
            continue
        }
        set level [rail_measure::level_at $times $vg [expr {$edge + $after_change}]]
        puts [format "vg %.0f ns after %s to %s: %.4f V" [expr {$after_change * 1e9}] $from_mode $to_mode $level]
        set after_min [expr {min($after_min, $level)}]
        incr seen
    }
    if {$seen != [llength $changes]} {
        error "found $seen mode changes, not [llength $changes]"
    }
    lassign [rail_measure::extremes $times $vg [lindex $changes 0] $stop] change_min change_max
    lassign [device_probe::worst $devices $text] worst_device worst_v
    lassign [device_probe::worst $core_devices $text [llength $devices]] core_device core_v
} message]} {
    puts stderr "boost: $message"
    exit 1
}

if {$entry ne ""} {
    puts [format "vg_ready_us = %.3f" [expr {($entry - $powered) * 1e6}]]
}
puts [format "vg_steady_min_v = %.4f" $steady_min]
puts [format "vg_steady_max_v = %.4f" $steady_max]
puts [format "vg_ripple_mv = %.2f" [expr {1000 * ($steady_max - $steady_min)}]]
puts [format "vg_after_change_v = %.4f" $after_min]
puts [format "vg over the changes: %.4f to %.4f V" $change_min $change_max]
puts "largest 1.8 V device voltage at $worst_device"
puts [format "device_v = %.4f" $worst_v]
puts "largest switch core device voltage at $core_device"
puts [format "core_device_v = %.4f" $core_v]
