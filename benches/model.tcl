#!/usr/bin/env tclsh
# Branch model against the extracted switch core, at the signoff corner.
# With SPARAMS_DIR set it also writes the model's three-port S-parameters there.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model: $name is not set"
        exit 2
    }
}
set osdi [file join $root build model switch_arm.osdi]
if {![file exists $osdi]} {
    puts stderr "model: $osdi is missing (make model)"
    exit 2
}
set work $env(SIGNOFF_DIR)

proc run_deck {name text} {
    set deck [file join $::work $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set log [file join $::work $name.log]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        puts stderr "model: ngspice failed on $name: $message"
        exit 1
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^Error.*$} $text line]} {
        puts stderr "model: $name: $line"
        exit 1
    }
    return $text
}

# extracted core and its arms
set channel [open $env(SIGNOFF_NETLIST)]
set netlist [read $channel]
close $channel
if {[catch {model_fit::core_arms $netlist} arms]} {
    puts stderr "model: $arms"
    exit 1
}
set ports [model_fit::core_ports $netlist]

set modes {transmit receive isolate}
set wide [expr {[info exists env(SPARAMS_DIR)] && $env(SPARAMS_DIR) ne ""}]
array set suffix {transmit t receive r isolate i}

# transistors: dc levels of every arm terminal and the loss across the band
set body ""
foreach mode $modes {
    append body [model_fit::fixture $mode $suffix($mode) switch_core] \n
}
set levels ""
foreach mode $modes {
    set x $suffix($mode)
    foreach arm {txs rxs txh rxh} {
        foreach terminal {d g s b} net [dict get $arms $arm nets] {
            set node [model_fit::node $net $x $ports]
            set probe [expr {$node eq "0" ? "0" : "v($node)"}]
            append levels "let level_${x}_${arm}_$terminal = $probe\nprint level_${x}_${arm}_$terminal\n"
        }
    }
}
set text [run_deck transistors "arundo-switch extracted core, dc levels of the arms and loss in each mode
.include \"$env(SIGNOFF_HEADER)\"
.include \"$env(SIGNOFF_NETLIST)\"
vsup vdd 0 dc {vdd}
$body
.control
set num_threads=1
op
$levels
[model_fit::loss_control [file join $work transistor_loss.dat]]
[expr {$wide ? [model_fit::loss_control [file join $work transistor_wide.dat] $model_fit::wide_sweep] : ""}]
.endc
.end"]

array set level {}
foreach mode $modes {
    set x $suffix($mode)
    foreach arm {txs rxs txh rxh} {
        foreach terminal {d g s b} {
            set key level_${x}_${arm}_$terminal
            if {![regexp -line "^$key = (\\S+)" $text -> value] || ![string is double -strict $value]} {
                puts stderr "model: no $key in the transistor run"
                exit 1
            }
            set level($x,$arm,$terminal) $value
        }
    }
}

# each arm alone at its levels, four terminal drives at 2.45 GHz
set devices ""
set drives {}
foreach mode $modes {
    set x $suffix($mode)
    foreach arm {txs rxs txh rxh} {
        set name ${x}_$arm
        append devices "xarm_$name ${name}_d ${name}_g ${name}_s ${name}_b [dict get $arms $arm device]\n"
        foreach terminal {d g s b} {
            append devices "v${name}_$terminal ${name}_$terminal 0 dc $level($x,$arm,$terminal) ac 0\n"
        }
        lappend drives $name
    }
}
set text [run_deck arms "arundo-switch arms of the extracted core, admittances at their levels
.include \"$env(SIGNOFF_HEADER)\"
$devices
.control
set num_threads=1
[model_fit::admittance_control $drives 2.45e9]
.endc
.end"]

if {[catch {
    set branches [dict create]
    dict for {name branch} [model_fit::read_branches $text $drives] {
        dict set branches $name [model_fit::fit_arm $branch]
    }
} message]} {
    puts stderr "model: $message"
    exit 1
}

# the model: the same core with each arm's transistor swapped for its branch model
set cores ""
set cards ""
foreach mode $modes {
    set x $suffix($mode)
    set instances {}
    foreach arm {txs rxs txh rxh} {
        set name ${x}_$arm
        append cards [model_fit::model_card arm_$name [dict get $branches $name]] \n
        dict set instances $arm arm_$name
    }
    append cores [model_fit::model_core $netlist $arms $instances switch_model_$x] \n
}
set body ""
foreach mode $modes {
    append body [model_fit::fixture $mode $suffix($mode) switch_model_$suffix($mode)] \n
}
set sparams ""
if {$wide} {
    set sparams [model_fit::sparam_control [file join $work sparams]]
    append sparams \n[model_fit::loss_control [file join $work model_wide.dat] $model_fit::wide_sweep]
}
set text [run_deck model "arundo-switch branch model in the extracted core's netlist
.include \"$env(SIGNOFF_HEADER)\"
.include \"$env(SIGNOFF_NETLIST)\"
$cards
$cores
vsup vdd 0 dc {vdd}
$body
.control
pre_osdi $osdi
set num_threads=1
[model_fit::loss_control [file join $work model_loss.dat]]
$sparams
.endc
.end"]

# branch parameters, then the agreement over the band and both modes
foreach {arm on off} {txs t r rxs r t txh r t rxh t r} {
    set on_branch [dict get $branches ${on}_$arm]
    set off_branch [dict get $branches ${off}_$arm]
    puts [format "ron_%s_ohm = %.4g" $arm [dict get $on_branch r_ch]]
    puts [format "coff_%s_ff = %.4g" $arm [expr {1e15 * [model_fit::off_capacitance $off_branch]}]]
}
if {[catch {
    set transistors [model_fit::read_loss [file join $work transistor_loss.dat]]
    set model [model_fit::read_loss [file join $work model_loss.dat]]
    set worst [model_fit::worst_error $transistors $model {tx_loss rx_loss}]
} message]} {
    puts stderr "model: $message"
    exit 1
}
foreach figure {tx_loss rx_loss isolation} {
    puts [format "transistor_%s_db = %.4f" $figure [tcl::mathfunc::max {*}[dict get $transistors $figure]]]
    puts [format "model_%s_db = %.4f" $figure [tcl::mathfunc::max {*}[dict get $model $figure]]]
}
puts [format "il_error_db = %.4f" $worst]

if {$wide} {
    if {[catch {
        set worst [model_fit::worst_error [model_fit::read_loss [file join $work transistor_wide.dat]] \
            [model_fit::read_loss [file join $work model_wide.dat]] {tx_loss rx_loss}]
    } message]} {
        puts stderr "model: $message"
        exit 1
    }
    puts [format "wideband_error_db = %.4f" $worst]
    file mkdir $env(SPARAMS_DIR)
    foreach mode $modes {
        set path [file join $env(SPARAMS_DIR) $env(SIGNOFF_CORNER)_$mode.s3p]
        if {[catch {model_fit::write_touchstone [file join $work sparams] $suffix($mode) $path \
            "arundo-switch $mode mode, branch model at corner $env(SIGNOFF_CORNER)"} message]} {
            puts stderr "model: $message"
            exit 1
        }
        puts "touchstone: $path"
    }
}
