#!/usr/bin/env tclsh
# usage: plots.tcl PYTHON ?JOBS?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts records.tcl]
source [file join $root scripts plot_data.tcl]
cd $root

lassign $argv python jobs
if {$jobs eq ""} {
    set jobs 2
}
if {$python eq "" || ![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "usage: plots.tcl PYTHON ?JOBS?"
    exit 2
}

set config signoff/arundo.toml
set folder build/plots
set corners {tt slow_cold fast_hot}
set sparams build/sparams
set frequency 2.45e9

# data file of each mode change that turns an output on in the switching bench
set edges {
    isolate_to_transmit tswitch_tx.dat
    receive_to_transmit tswitch_tx.dat
    isolate_to_receive tswitch_rx.dat
    transmit_to_receive tswitch_rx.dat
}

set commit [run_commit $root doc]
file delete -force $folder
file mkdir $folder
set failures {}
set captions {}

proc simulate {name arguments} {
    global config folder failures captions commit
    set command [list signoff sim $config {*}$arguments --out $folder/$name]
    puts [join $command]
    if {[catch {exec {*}$command >& $folder/$name.log} message options]} {
        lappend failures "$name: signoff exited with [exit_status $options] (see $folder/$name.log)"
    }
    lappend captions "$name: [join $command] on commit $commit"
}

proc write_csv {name header rows} {
    set lines [list [join $header ,]]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    write_text $::folder/$name.csv [join $lines \n]\n
}

proc attempt {what script} {
    if {[catch {uplevel 1 $script} message]} {
        lappend ::failures "$what: $message"
        return 0
    }
    return 1
}

simulate corners [list p1db trim --corner [join $corners ,] --samples 0 -j $jobs]
simulate tswitch [list tswitch --corner tt -j 1]

set marks {}
set plots {}

# gain against available input power
set ready [attempt compression {
    set rows {}
    foreach corner $corners {
        set run [plot_data::run_folder $folder/corners p1db $corner]
        lassign [plot_data::compression [plot_data::read_text $run/post.log]] gains p1db
        foreach {power gain} $gains {
            lappend rows [list $corner $power $gain]
        }
        lappend marks [list p1db_$corner $p1db]
    }
    write_csv compression {corner power_dbm gain_db} $rows
}]
if {$ready} {
    lappend plots compression
}

# trim staircase at the trim condition
set ready [attempt staircase {
    set rows {}
    foreach corner $corners {
        set run [plot_data::run_folder $folder/corners trim $corner]
        foreach {code level} [plot_data::staircase $run/staircase.dat] {
            lappend rows [list $corner $code $level]
        }
    }
    foreach row [config_tables $root $config spec] {
        if {[dict get $row name] eq "bias_trim"} {
            lappend marks [list trim_min [dict get $row min]] [list trim_max [dict get $row max]]
        }
    }
    lappend marks [list trim_target $trim::target]
    write_csv trim_staircase {corner code vbias_test_v} $rows
}]
if {$ready} {
    lappend plots trim_staircase
}

# the slowest mode change at tt
set ready [attempt switching {
    set run [plot_data::run_folder $folder/tswitch tswitch tt]
    set post [plot_data::read_text $run/post.log]
    set supply [plot_data::run_supply $run/run.sp]
    set slowest_time ""
    foreach {name file} $edges {
        set time [dict get [log_figures $post ${name}_ns] ${name}_ns]
        if {$slowest_time eq "" || $time > $slowest_time} {
            set slowest_time $time
            set slowest [list $name $file]
        }
    }
    lassign $slowest name file
    lassign [plot_data::edge_envelope $run/$file $name $supply $frequency] points time
    if {abs(1e9 * $time - $slowest_time) > 0.01} {
        error "the envelope gives [format %.2f [expr {1e9 * $time}]] ns against the bench's $slowest_time ns"
    }
    set rows {}
    foreach {at level} $points {
        lappend rows [list [format %.4f [expr {1e9 * $at}]] [format %.4f $level]]
    }
    write_csv switching {time_ns envelope_db} $rows
    lappend marks [list switch_edge $name] [list switch_time_ns $slowest_time] [list switch_band_db 0.5]
}]
if {$ready} {
    lappend plots switching
}

# insertion loss and isolation from the S-parameter files of make sparams
set missing {}
foreach corner $corners {
    foreach mode {transmit receive isolate} {
        if {![file exists $sparams/${corner}_$mode.s3p]} {
            lappend missing $sparams/${corner}_$mode.s3p
        }
    }
}
if {[llength $missing]} {
    lappend failures "sparameters: no plot, because [join $missing {, }] [expr {[llength $missing] > 1 ? "are" : "is"}] missing; run make sparams first"
} else {
    set ready [attempt sparameters {
        set rows {}
        foreach corner $corners {
            foreach {ghz tx rx isolation} [plot_data::sparam_losses $sparams $corner] {
                lappend rows [list $corner $ghz $tx $rx $isolation]
            }
        }
        write_csv sparameters {corner frequency_ghz tx_loss_db rx_loss_db isolation_db} $rows
        set stamp [clock format [file mtime $sparams/tt_transmit.s3p] -gmt 1 -format "%Y-%m-%d %H:%M UTC"]
        lappend captions "sparameters: $sparams/*.s3p of make sparams, written $stamp"
    }]
    if {$ready} {
        lappend plots sparameters
    }
}

write_csv marks {key value} $marks
write_text $folder/runs.txt [join $captions \n]\n

if {[llength $plots]} {
    puts "drawing [join $plots {, }]"
    if {[catch {exec $python [file join $root doc plots.py] $folder doc {*}$plots >@ stdout 2>@ stderr} message]} {
        lappend failures "drawing: $message"
    }
}
puts [join $captions \n]
foreach failure $failures {
    puts stderr "plots: $failure"
}
exit [expr {[llength $failures] > 0}]
