# Branch model of the switch core: arm extraction, fixtures, fit and Touchstone output.

namespace eval model_fit {
    variable arms {txs rxs txh rxh}
    variable terminals {d g s b}
    variable pi [expr {acos(-1)}]
    variable wide_sweep "lin 119 0.1g 6g"
    variable gate_rail 2.15
}

# switch_core's lines, continuations joined
proc model_fit::core_lines {netlist} {
    set lines {}
    set inside 0
    foreach line [split $netlist \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+switch_core\s} $line]} {
            set inside 1
        }
        if {!$inside} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
        if {[regexp -nocase {^\.ends} $line]} {
            return $lines
        }
    }
    error "no complete subcircuit switch_core in the netlist"
}

proc model_fit::core_ports {netlist} {
    return [lrange [lindex [core_lines $netlist] 0] 2 end]
}

# each arm is the nfet_01v8 whose gate is the labelled net gate_<arm>
proc model_fit::core_arms {netlist} {
    variable arms
    set found [dict create]
    foreach line [core_lines $netlist] {
        if {![regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__nfet_01v8\s.*)$} $line -> d g s b device]} {
            continue
        }
        if {![regexp {^gate_(\w+)$} $g -> arm] || $arm ni $arms} {
            continue
        }
        if {[dict exists $found $arm]} {
            error "arm $arm has more than one transistor; merge the fingers first"
        }
        dict set found $arm [dict create nets [list $d $g $s $b] device $device line $line]
    }
    foreach arm $arms {
        if {![dict exists $found $arm]} {
            error "no transistor with gate gate_$arm in switch_core"
        }
    }
    return $found
}

# a core net as seen from the top of fixture copy x
proc model_fit::node {net x ports} {
    if {$net eq "vss"} {
        return 0
    }
    if {$net eq "vdd"} {
        return vdd
    }
    if {$net in $ports} {
        return ${net}_$x
    }
    return xcore_$x.$net
}

# the core bench's drives: a boosted arm's gate at the low edge of the vg window through
# the level shifter's 150 ohm, the rx shunt's at vdd through the driver's lvt pull-up,
# an off gate at 0 V through its pull-down, bodies from vbody
# Each gate keeps 1 Gohm to its other rail, as in the core bench. An off rx shunt with every
# terminal at exactly 0 V sits on a singular point of the device model and loses 0.005 dB less.
proc model_fit::fixture {mode x core} {
    variable gate_rail
    switch -- $mode {
        transmit { set on {txs rxh} }
        receive { set on {rxs txh} }
        isolate { set on {txh rxh} }
        default { error "unknown mode $mode" }
    }
    set text "* $mode\nvrail_$x vg_$x 0 dc $gate_rail\n"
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
        if {$arm in $on} {
            append text "rb_${arm}_$x vbody_$x b_${arm}_$x 1.1k\n"
        } else {
            append text "rb_${arm}_$x b_${arm}_$x 0 90\n"
        }
    }
    append text "vbias_$x vb_drive_$x 0 dc 0.8
rbias_$x vb_drive_$x vb_$x 100
xcvb_$x vb_$x 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=2
xbody_bias_$x vbody_$x vb_$x vdd 0 body_bias
xcbody_$x vbody_$x 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4
"
    foreach port {ant tx rx} {
        append text "vs_${port}_$x ${port}_src_$x 0 dc 0 ac 0\nrs_${port}_$x ${port}_src_$x ${port}_$x 50\n"
    }
    append text "xcore_$x ant_$x tx_$x rx_$x g_txs_$x g_rxs_$x g_txh_$x g_rxh_$x b_txs_$x b_rxs_$x b_txh_$x vb_$x vdd 0 $core\n"
    return $text
}

# loss of transmit (tx to ant), receive (ant to rx) and isolation (tx to rx in transmit),
# over the band, or over a wide sweep given as its ac arguments
proc model_fit::loss_control {path {sweep "lin 11 2.4g 2.5g"}} {
    return "alter vs_tx_t acmag = 1
alter vs_ant_r acmag = 1
ac $sweep
let tx_loss = -db(2 * v(ant_t))
let rx_loss = -db(2 * v(rx_r))
let isolation = -db(2 * v(rx_t))
set wr_singlescale
set wr_vecnames
wrdata $path tx_loss rx_loss isolation
alter vs_tx_t acmag = 0
alter vs_ant_r acmag = 0"
}

# one ac run a terminal, every other terminal held at ac ground
proc model_fit::admittance_control {names frequency} {
    variable terminals
    set text ""
    foreach drive $terminals {
        foreach name $names {
            foreach terminal $terminals {
                set magnitude [expr {$terminal eq $drive}]
                append text "alter v${name}_$terminal acmag = $magnitude\n"
            }
        }
        append text "ac lin 1 $frequency $frequency\n"
        foreach name $names {
            foreach terminal $terminals {
                set vector current_${name}_${terminal}_$drive
                append text "let ${vector}_re = real(i(v${name}_$terminal))\n"
                append text "let ${vector}_im = imag(i(v${name}_$terminal))\n"
                append text "print ${vector}_re ${vector}_im\n"
            }
        }
    }
    append text "let frequency_hz = real(frequency)\nprint frequency_hz\n"
    return $text
}

# branch admittance between i and j: the symmetric part of -Y(i,j), where the
# current of source i with j driven is -Y(i,j); returned as {re im} with omega
proc model_fit::read_branches {text names} {
    variable terminals
    variable pi
    if {![regexp -line {^frequency_hz = (\S+)} $text -> frequency] || ![string is double -strict $frequency] || $frequency <= 0} {
        error "the arm run printed no frequency"
    }
    set result [dict create]
    foreach name $names {
        foreach terminal $terminals {
            foreach drive $terminals {
                foreach part {re im} {
                    set key current_${name}_${terminal}_${drive}_$part
                    if {![regexp -line "^$key = (\\S+)" $text -> value] || ![string is double -strict $value]} {
                        error "the arm run printed no $key"
                    }
                    set current($terminal,$drive,$part) $value
                }
            }
        }
        set branch [dict create omega [expr {2 * $pi * $frequency}]]
        foreach {pair i j} {ds d s gd g d gs g s gb g b db d b sb s b} {
            dict set branch $pair [list \
                [expr {($current($i,$j,re) + $current($j,$i,re)) / 2.0}] \
                [expr {($current($i,$j,im) + $current($j,$i,im)) / 2.0}]]
        }
        dict set result $name $branch
    }
    return $result
}

proc model_fit::product {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc model_fit::quotient {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by a zero admittance"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc model_fit::sum {args} {
    set re 0.0
    set im 0.0
    foreach value $args {
        set re [expr {$re + [lindex $value 0]}]
        set im [expr {$im + [lindex $value 1]}]
    }
    return [list $re $im]
}

# The junctions and the gate's body capacitance meet at an inner body node p,
# tied to the body pin by r_body. Seen from the pins, that star adds
# y(i,p) y(j,p) / S to every pair, S being the sum of its legs. The body
# pin's own admittance (sum of the b branches) is the series r_body and
# capacitance, which gives r_body; the legs are then y(k,b) y_b / (y_b - sum),
# and what is left between d, g and s is the channel and the gate overlap.
proc model_fit::fit_arm {branch} {
    set omega [dict get $branch omega]
    set body [sum [dict get $branch db] [dict get $branch sb] [dict get $branch gb]]
    lassign $body body_re body_im
    if {$body_re <= 0 || $body_im <= 0} {
        error "the body pin's admittance ($body_re, $body_im) is no lossy capacitance"
    }
    set r_body [expr {$body_re / ($body_re * $body_re + $body_im * $body_im)}]
    set y_b [list [expr {1.0 / $r_body}] 0.0]
    set scale [quotient $y_b [sum $y_b [list [expr {-$body_re}] [expr {-$body_im}]]]]
    foreach k {d s g} pair {db sb gb} {
        set leg($k) [product [dict get $branch $pair] $scale]
    }
    set total [sum $leg(d) $leg(s) $leg(g) $y_b]
    set fit [dict create r_body $r_body]
    foreach k {d s g} pair {db sb gb} {
        dict set fit c_$pair [expr {[lindex $leg($k) 1] / $omega}]
    }
    foreach {pair i j} {ds d s gd g d gs g s} {
        set star [quotient [product $leg($i) $leg($j)] $total]
        set own [sum [dict get $branch $pair] [list [expr {-[lindex $star 0]}] [expr {-[lindex $star 1]}]]]
        dict set fit g_$pair [lindex $own 0]
        dict set fit c_$pair [expr {[lindex $own 1] / $omega}]
    }
    if {[dict get $fit g_ds] <= 0} {
        error "the channel's conductance is [dict get $fit g_ds] after the body star is taken out"
    }
    dict set fit r_ch [expr {1.0 / [dict get $fit g_ds]}]
    return $fit
}

# drain to source with the gate and the body floating
proc model_fit::off_capacitance {fit} {
    set series_gate [expr {[dict get $fit c_gd] * [dict get $fit c_gs] / ([dict get $fit c_gd] + [dict get $fit c_gs])}]
    set series_body [expr {[dict get $fit c_db] * [dict get $fit c_sb] / ([dict get $fit c_db] + [dict get $fit c_sb])}]
    return [expr {[dict get $fit c_ds] + $series_gate + $series_body}]
}

proc model_fit::model_card {name fit} {
    set card ".model $name switch_arm r_ch=[dict get $fit r_ch] c_ch=[dict get $fit c_ds]"
    foreach pair {gd gs db sb gb} {
        append card " c_$pair=[dict get $fit c_$pair]"
    }
    append card " r_body=[dict get $fit r_body]"
    return $card
}

# the core's own netlist under a new name, each arm's transistor line swapped for an osdi instance
proc model_fit::model_core {netlist arms instances name} {
    set text ""
    foreach line [core_lines $netlist] {
        set swapped 0
        dict for {arm info} $arms {
            if {$line eq [dict get $info line]} {
                append text "N$arm [join [dict get $info nets]] [dict get $instances $arm]\n"
                set swapped 1
            }
        }
        if {$swapped} {
            continue
        }
        if {[regexp -nocase {^\.subckt\s+switch_core(\s.*)$} $line -> rest]} {
            set line ".subckt $name$rest"
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set line ".ends $name"
        }
        append text $line \n
    }
    return $text
}

# three runs, port k driven in every copy: S(i,k) = 2 v(i) - [i = k] with 50 ohm ports
proc model_fit::sparam_control {stem} {
    set ports {ant tx rx}
    set text "set wr_singlescale\nset wr_vecnames\n"
    foreach drive $ports k {1 2 3} {
        foreach copy {t r i} {
            append text "alter vs_${drive}_$copy acmag = 1\n"
        }
        append text "ac $::model_fit::wide_sweep\n"
        set vectors {}
        foreach copy {t r i} {
            foreach port $ports i {1 2 3} {
                set incident [expr {$i == $k}]
                append text "let s_${copy}_${i}${k}_re = real(2 * v(${port}_$copy)) - $incident\n"
                append text "let s_${copy}_${i}${k}_im = imag(2 * v(${port}_$copy))\n"
                lappend vectors s_${copy}_${i}${k}_re s_${copy}_${i}${k}_im
            }
        }
        append text "wrdata ${stem}_$k.dat [join $vectors]\n"
        foreach copy {t r i} {
            append text "alter vs_${drive}_$copy acmag = 0\n"
        }
    }
    return $text
}

# a wrdata file with one frequency column and named vectors
proc model_fit::read_table {path} {
    if {![file exists $path]} {
        error "no data file $path"
    }
    set channel [open $path]
    set header [regexp -all -inline {\S+} [gets $channel]]
    set rest [read $channel]
    close $channel
    if {[llength $header] < 2} {
        error "$path has no vector names"
    }
    set table [dict create]
    foreach name $header {
        dict set table $name {}
    }
    foreach line [split $rest \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$words eq ""} {
            continue
        }
        if {[llength $words] != [llength $header]} {
            error "$path: line '$line' has [llength $words] columns, not [llength $header]"
        }
        foreach name $header word $words {
            if {![string is double -strict $word]} {
                error "$path: '$word' is no number"
            }
            dict lappend table $name $word
        }
    }
    if {[llength [dict get $table [lindex $header 0]]] < 1} {
        error "$path holds no rows"
    }
    return $table
}

proc model_fit::read_loss {path} {
    set table [read_table $path]
    foreach name {frequency tx_loss rx_loss isolation} {
        if {![dict exists $table $name]} {
            error "$path has no column $name"
        }
    }
    return $table
}

# largest difference over the band and the named figures; both runs on one frequency grid
proc model_fit::worst_error {reference model figures} {
    set frequencies [dict get $reference frequency]
    if {[llength $frequencies] != [llength [dict get $model frequency]]} {
        error "the runs have different frequency grids"
    }
    foreach one $frequencies other [dict get $model frequency] {
        if {abs($one - $other) > 1e-6 * abs($one)} {
            error "the runs have different frequency grids"
        }
    }
    set worst -1
    foreach figure $figures {
        foreach one [dict get $reference $figure] other [dict get $model $figure] {
            set worst [expr {max($worst, abs($one - $other))}]
        }
    }
    return $worst
}

# Touchstone 1.0, real and imaginary parts, a 3-port's matrix a row to a line
proc model_fit::write_touchstone {stem copy path comment} {
    set tables {}
    foreach k {1 2 3} {
        lappend tables [read_table ${stem}_$k.dat]
    }
    set frequencies [dict get [lindex $tables 0] frequency]
    set channel [open $path w]
    puts $channel "! $comment"
    puts $channel "! ports: 1 ant, 2 tx, 3 rx"
    puts $channel "# Hz S RI R 50"
    set index 0
    foreach frequency $frequencies {
        foreach i {1 2 3} {
            set line ""
            if {$i == 1} {
                set line [format %.6e $frequency]
            }
            foreach k {1 2 3} {
                set table [lindex $tables [expr {$k - 1}]]
                foreach part {re im} {
                    set name s_${copy}_${i}${k}_$part
                    if {![dict exists $table $name]} {
                        close $channel
                        error "${stem}_$k.dat has no column $name"
                    }
                    append line [format " %.6e" [lindex [dict get $table $name] $index]]
                }
            }
            puts $channel [string trimleft $line]
        }
        incr index
    }
    close $channel
}
