package require tcltest
namespace import ::tcltest::test
source [file join $::project_root scripts model_fit.tcl]

proc read_case {name} {
    set channel [open [file join $::project_root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# pin-pair admittances of a known arm: the body star seen from the pins, plus the channel and overlaps
proc known_arm {omega values} {
    dict with values {}
    set leg(d) [list 0.0 [expr {$omega * $c_db}]]
    set leg(s) [list 0.0 [expr {$omega * $c_sb}]]
    set leg(g) [list 0.0 [expr {$omega * $c_gb}]]
    set leg(b) [list [expr {1.0 / $r_body}] 0.0]
    set total [model_fit::sum $leg(d) $leg(s) $leg(g) $leg(b)]
    set own(ds) [list [expr {1.0 / $r_ch}] [expr {$omega * $c_ds}]]
    set own(gd) [list 0.0 [expr {$omega * $c_gd}]]
    set own(gs) [list 0.0 [expr {$omega * $c_gs}]]
    set own(gb) {0.0 0.0}
    set own(db) {0.0 0.0}
    set own(sb) {0.0 0.0}
    set branch [dict create omega $omega]
    foreach {pair i j} {ds d s gd g d gs g s gb g b db d b sb s b} {
        set star [model_fit::quotient [model_fit::product $leg($i) $leg($j)] $total]
        dict set branch $pair [model_fit::sum $own($pair) $star]
    }
    return $branch
}

set omega [expr {2 * acos(-1) * 2.45e9}]
set off_arm {r_ch 4000.0 c_ds 2e-15 c_gd 250e-15 c_gs 240e-15 c_db 310e-15 c_sb 300e-15 c_gb 370e-15 r_body 16.7}
set on_arm {r_ch 1.7 c_ds -240e-15 c_gd 730e-15 c_gs 670e-15 c_db 970e-15 c_sb 610e-15 c_gb 78e-15 r_body 16.7}

test fit-off-arm {an off arm's star and channel come back from its pin admittances} -body {
    set fit [model_fit::fit_arm [known_arm $omega $off_arm]]
    set result {}
    foreach name {r_ch r_body} {
        lappend result $name [format %.4g [dict get $fit $name]]
    }
    foreach name {c_ds c_gd c_gs c_db c_sb c_gb} {
        lappend result $name [format %.4g [expr {1e15 * [dict get $fit $name]}]]
    }
    set result
} -result {r_ch 4000 r_body 16.7 c_ds 2 c_gd 250 c_gs 240 c_db 310 c_sb 300 c_gb 370}

test fit-on-arm {an on arm's channel resistance and junctions come back, drain and source kept apart} -body {
    set fit [model_fit::fit_arm [known_arm $omega $on_arm]]
    list [format %.4g [dict get $fit r_ch]] [format %.4g [expr {1e15 * [dict get $fit c_db]}]] \
        [format %.4g [expr {1e15 * [dict get $fit c_sb]}]] [format %.4g [expr {1e15 * [dict get $fit c_ds]}]]
} -result {1.7 970 610 -240}

test off-capacitance {drain to source through the floating gate and body} -body {
    set fit {c_ds 2e-15 c_gd 200e-15 c_gs 200e-15 c_db 300e-15 c_sb 600e-15}
    format %.1f [expr {1e15 * [model_fit::off_capacitance $fit]}]
} -result 302.0

test fit-lossless-body {a body pin with no loss fails} -body {
    set branch [known_arm $omega $off_arm]
    dict set branch db {0.0 1e-3}
    dict set branch sb {0.0 1e-3}
    dict set branch gb {0.0 1e-3}
    model_fit::fit_arm $branch
} -returnCodes error -match glob -result {*no lossy capacitance}

# ngspice's printed currents: source i's current with j driven is -Y(i,j)
proc printed {name values frequency} {
    set text ""
    foreach terminal {d g s b} {
        foreach drive {d g s b} {
            lassign [dict get $values $terminal$drive] re im
            append text "current_${name}_${terminal}_${drive}_re = $re\n"
            append text "current_${name}_${terminal}_${drive}_im = $im\n"
        }
    }
    return "${text}frequency_hz = $frequency\n"
}

# a 100 ohm resistor from d to s and 1 pF from g to b at 1 GHz
set resistor_and_capacitor {}
foreach terminal {d g s b} {
    foreach drive {d g s b} {
        dict set resistor_and_capacitor $terminal$drive {0 0}
    }
}
set susceptance [expr {2 * acos(-1) * 1e9 * 1e-12}]
dict set resistor_and_capacitor dd {-0.01 0}
dict set resistor_and_capacitor ss {-0.01 0}
dict set resistor_and_capacitor ds {0.01 0}
dict set resistor_and_capacitor sd {0.01 0}
dict set resistor_and_capacitor gg [list 0 -$susceptance]
dict set resistor_and_capacitor bb [list 0 -$susceptance]
dict set resistor_and_capacitor gb [list 0 $susceptance]
dict set resistor_and_capacitor bg [list 0 $susceptance]

test branches-known {a resistor and a capacitor read back as their branches, with the right sign} -body {
    set branch [dict get [model_fit::read_branches [printed arm $resistor_and_capacitor 1e9] arm] arm]
    list [format %.4g [lindex [dict get $branch ds] 0]] [format %.4g [expr {[lindex [dict get $branch gb] 1] / [dict get $branch omega]}]] \
        [dict get $branch gd]
} -result {0.01 1e-12 {0.0 0.0}}

test branches-missing {a current left out of the log fails} -body {
    set text [printed arm $resistor_and_capacitor 1e9]
    regsub -line {^current_arm_s_g_im = .*$} $text {} text
    model_fit::read_branches $text arm
} -returnCodes error -match glob -result {*no current_arm_s_g_im}

test branches-garbled {a garbled current fails} -body {
    set text [printed arm $resistor_and_capacitor 1e9]
    regsub -line {^current_arm_d_d_re = .*$} $text {current_arm_d_d_re = -1.0e-0x} text
    model_fit::read_branches $text arm
} -returnCodes error -match glob -result {*no current_arm_d_d_re}

test branches-no-frequency {a log without its frequency fails} -body {
    set text [printed arm $resistor_and_capacitor 1e9]
    regsub -line {^frequency_hz = .*$} $text {} text
    model_fit::read_branches $text arm
} -returnCodes error -match glob -result {*no frequency}

test arms-found {the four arms by their gate nets, a continued line joined} -body {
    set arms [model_fit::core_arms [read_case model_core_case.spice]]
    list [dict get $arms txs nets] [dict get $arms rxs nets] [dict get $arms rxh nets] \
        [string match {*ps=1087.16} [dict get $arms rxs device]]
} -result {{ant_i gate_txs tx_i body_txs} {rx_i gate_rxs ant_i body_rxs} {rx gate_rxh vss body_rxh} 1}

test arms-unmerged {an arm with two transistors fails} -body {
    set text [read_case model_core_case.spice]
    set text [string map {"X13 rx gate_rxh" "X14 rx gate_txs ant_i body_txs sky130_fd_pr__nfet_01v8 w=5 l=0.15\nX13 rx gate_rxh"} $text]
    model_fit::core_arms $text
} -returnCodes error -match glob -result {*txs has more than one transistor*}

test arms-missing {a core without its RX shunt fails} -body {
    set text [read_case model_core_case.spice]
    regsub -line {^X13 .*$} $text {} text
    model_fit::core_arms $text
} -returnCodes error -match glob -result {*gate_rxh*}

test model-core {the swapped core keeps every other line and takes the new name} -body {
    set text [read_case model_core_case.spice]
    set arms [model_fit::core_arms $text]
    set core [model_fit::model_core $text $arms {txs a rxs b txh c rxh d} switch_model_t]
    list [lindex [split $core \n] 0] [regexp -all -line {^N} $core] [regexp -all -line {^X} $core] \
        [regexp -line {^Nrxs rx_i gate_rxs ant_i body_rxs b$} $core] [lindex [split [string trim $core] \n] end]
} -result {{.subckt switch_model_t ant tx rx g_txs g_rxs g_txh g_rxh b_txs b_rxs b_txh vb vdd vss} 4 2 1 {.ends switch_model_t}}

test fixture-gates {in receive the boosted arms hang on the rail at its low edge, the rx shunt's gate is pulled down, and every gate keeps 1 Gohm to its other rail} -body {
    set text [model_fit::fixture receive r switch_core]
    regexp -all -inline -line {^(?:vrail|rg)_\S+ .*$} $text
} -result {{vrail_r vg_r 0 dc 2.15} {rg_txs_up_r vg_r g_txs_r 1g} {rg_txs_down_r g_txs_r 0 150} {rg_rxs_up_r vg_r g_rxs_r 150} {rg_rxs_down_r g_rxs_r 0 1g} {rg_txh_up_r vg_r g_txh_r 150} {rg_txh_down_r g_txh_r 0 1g} {rg_rxh_up_r vdd g_rxh_r 1g} {rg_rxh_down_r g_rxh_r 0 90}}

test fixture-isolate {in isolate both shunts are on, the rx shunt from vdd through the driver's pull-up} -body {
    set text [model_fit::fixture isolate i switch_core]
    concat [regexp -line -inline {^rg_txh_up_i .*$} $text] [regexp -line -inline {^rg_rxh_up_i .*$} $text]
} -result {{rg_txh_up_i vg_i g_txh_i 150} {rg_rxh_up_i vdd g_rxh_i 1.1k}}

proc write_loss {path rows} {
    set channel [open $path w]
    puts $channel " frequency tx_loss rx_loss isolation"
    foreach row $rows {
        puts $channel " [join $row]"
    }
    close $channel
    return $path
}

test worst-both-orders {the largest difference is found whichever run is the larger} -body {
    set one [model_fit::read_loss [write_loss [file join [::tcltest::temporaryDirectory] one.dat] {{2.4e9 1.2 1.3 38} {2.5e9 1.25 1.1 37}}]]
    set two [model_fit::read_loss [write_loss [file join [::tcltest::temporaryDirectory] two.dat] {{2.4e9 1.1 1.35 30} {2.5e9 1.45 1.12 37}}]]
    list [format %.3f [model_fit::worst_error $one $two {tx_loss rx_loss}]] [format %.3f [model_fit::worst_error $two $one {tx_loss rx_loss}]]
} -result {0.200 0.200}

test worst-grids {runs on different frequencies fail} -body {
    set one [model_fit::read_loss [write_loss [file join [::tcltest::temporaryDirectory] one.dat] {{2.4e9 1.2 1.3 38} {2.5e9 1.25 1.1 37}}]]
    set two [model_fit::read_loss [write_loss [file join [::tcltest::temporaryDirectory] two.dat] {{2.4e9 1.2 1.3 38} {2.6e9 1.25 1.1 37}}]]
    model_fit::worst_error $one $two {tx_loss rx_loss}
} -returnCodes error -match glob -result {*different frequency grids}

test loss-garbled {a loss table with a bad number fails} -body {
    model_fit::read_loss [write_loss [file join [::tcltest::temporaryDirectory] bad.dat] {{2.4e9 1.2 nan? 38}}]
} -returnCodes error -match glob -result {*is no number}

test loss-missing {a missing loss table fails} -body {
    model_fit::read_loss [file join [::tcltest::temporaryDirectory] absent.dat]
} -returnCodes error -match glob -result {no data file*}

test touchstone-rows {a 3-port's matrix is written a row to a line, the frequency on the first} -body {
    set stem [file join [::tcltest::temporaryDirectory] sp]
    foreach k {1 2 3} {
        set channel [open ${stem}_$k.dat w]
        set names frequency
        set values 1.0e9
        foreach i {1 2 3} {
            lappend names s_t_${i}${k}_re s_t_${i}${k}_im
            lappend values [expr {$i * 10 + $k}].0 -0.5
        }
        puts $channel [join $names]
        puts $channel [join $values]
        close $channel
    }
    set path [file join [::tcltest::temporaryDirectory] case.s3p]
    model_fit::write_touchstone $stem t $path "case"
    set channel [open $path]
    set lines [lrange [split [string trim [read $channel]] \n] 2 end]
    close $channel
    set lines
} -result {{# Hz S RI R 50} {1.000000e+09 1.100000e+01 -5.000000e-01 1.200000e+01 -5.000000e-01 1.300000e+01 -5.000000e-01} {2.100000e+01 -5.000000e-01 2.200000e+01 -5.000000e-01 2.300000e+01 -5.000000e-01} {3.100000e+01 -5.000000e-01 3.200000e+01 -5.000000e-01 3.300000e+01 -5.000000e-01}}

test touchstone-missing-run {a missing drive's table fails} -body {
    model_fit::write_touchstone [file join [::tcltest::temporaryDirectory] none] t [file join [::tcltest::temporaryDirectory] none.s3p] case
} -returnCodes error -match glob -result {no data file*}

foreach path [glob -nocomplain -directory [::tcltest::temporaryDirectory] *.dat *.s3p] {
    file delete $path
}
