#!/usr/bin/env tclsh
# Production trim: vbias_test at every code (code 8 untrimmed), the range,
# the picked code re-measured, and the drift from -40 to 85 C with that code.
# Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "trim: $name is not set"
        exit 2
    }
}
set kit_cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

set deck [file join $env(SIGNOFF_DIR) trim.sp]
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

.control
.include \"$root/benches/trim_search.inc\"

* untrimmed is code 8, the ninth entry of the search's table
echo \"untrimmed_v = \$trim_table\[9\]\"

* range of the codes around 0.80 V
let range_low = 10
let range_high = 0
foreach level \$trim_table
  if \$level < range_low
    let range_low = \$level
  end
  if \$level > range_high
    let range_high = \$level
  end
end
let range_margin_pct = 100 * (range_high - 0.8) / 0.8
if 0.8 - range_low < range_high - 0.8
  let range_margin_pct = 100 * (0.8 - range_low) / 0.8
end
print range_low range_high range_margin_pct

* trimmed, re-measured at the trim condition
let vbias_v = corner_vb
print vbias_v

* the rf nodes sit above vb by the forward-biased junctions' current through r_b
let offset_ant = abs(v(xdut.xopen.xcore.ant_i) - v(xdut.vb))
let offset_tx = abs(v(xdut.xopen.xcore.tx_i) - v(xdut.vb))
let offset_rx = abs(v(xdut.xopen.xcore.rx_i) - v(xdut.vb))
let rf_node_offset_mv = 1000 * offset_ant
if offset_tx > offset_ant
  let rf_node_offset_mv = 1000 * offset_tx
end
if offset_rx > rf_node_offset_mv / 1000
  let rf_node_offset_mv = 1000 * offset_rx
end
print rf_node_offset_mv

* drift with the picked code
option temp = -40
op
let cold_v = v(vbias_test)
set cold_v = \"\$&cold_v\"
option temp = 85
op
let hot_v = v(vbias_test)
let drift_pct = 100 * (hot_v - \$cold_v) / 0.8
print hot_v drift_pct
echo \"cold_v = \$cold_v\"
echo \"trim_live = \$bias_live\"
.endc
.end"
close $channel

set log [file join $env(SIGNOFF_DIR) trim.log]
if {[catch {exec ngspice -b $deck >& $log} message]} {
    puts stderr "trim: ngspice failed: $message"
    exit 1
}
set text [read [set channel [open $log]]]
close $channel
puts $text

foreach figure {untrimmed_v range_margin_pct vbias_v rf_node_offset_mv drift_pct trim_code} {
    if {![regexp -line "^$figure = \\S+" $text]} {
        puts stderr "trim: ngspice printed no $figure"
        exit 1
    }
}
if {![regexp -line {^trim_live = 1$} $text]} {
    puts stderr "trim: the bias is dead at the trim condition"
    exit 1
}
