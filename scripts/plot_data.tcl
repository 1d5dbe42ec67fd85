source [file join [file dirname [info script]] rf_measure.tcl]
source [file join [file dirname [info script]] touchstone.tcl]
source [file join [file dirname [info script]] trim_procedure.tcl]

namespace eval plot_data {}

proc plot_data::read_text {path} {
    if {![file exists $path]} {
        error "$path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the folder of a bench's nominal run at a corner, under the --out folder of signoff sim;
# a command's header.spice starts "* CORNER ...", and a deck's folder is named
# CORNER, then the "at" settings (tt_vdd_1.62), then any sample (tt_vdd_1.62_sample_3)
proc plot_data::run_folder {out bench corner} {
    set found {}
    foreach folder [glob -nocomplain -type d -directory [file join $out spec $bench] *] {
        if {[file exists $folder/header.spice]} {
            lassign [trim::run_place [read_text $folder/header.spice]] place sample
            if {$place eq $corner && $sample == 0} {
                lappend found $folder
            }
            continue
        }
        set name [file tail $folder]
        if {[string first $corner $name] != 0} {
            continue
        }
        if {[regexp {^(_(temp|vdd)_-?[0-9.]+)*$} [string range $name [string length $corner] end]]} {
            lappend found $folder
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] runs of $bench at $corner under $out"
    }
    return [lindex $found 0]
}

# the supply of a deck's run, from its .param line
proc plot_data::run_supply {path} {
    if {![regexp -line {^\.param vdd=(\S+)\s*$} [read_text $path] - supply] || ![trim::is_number $supply]} {
        error "$path gives no supply"
    }
    return $supply
}

# {power gain ...} in rising power from the "gain_P_dbm_db = G" lines of the
# compression bench's post script, and its p1db_dbm
proc plot_data::compression {text} {
    set gains {}
    foreach {- power gain} [regexp -all -inline -line {^gain_(-?\d+)_dbm_db = (\S+)$} $text] {
        if {![trim::is_number $gain]} {
            error "gain at $power dBm is no number: $gain"
        }
        lappend gains [list $power $gain]
    }
    if {[llength $gains] < 2} {
        error "fewer than two gain steps in the log"
    }
    if {![regexp -line {^p1db_dbm = (\S+)$} $text - p1db] || ![trim::is_number $p1db]} {
        error "no p1db_dbm in the log"
    }
    return [list [concat {*}[lsort -integer -index 0 $gains]] $p1db]
}

# {code level ...} of a staircase file with every trim code once
proc plot_data::staircase {path} {
    set levels [dict create]
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\d+)\s+(\S+)\s*$} $line - code level] || ![trim::is_number $level]} {
            error "$path: unread line: $line"
        }
        dict set levels $code $level
    }
    set result {}
    for {set code 0} {$code < $trim::codes} {incr code} {
        if {![dict exists $levels $code]} {
            error "$path: no level at code $code"
        }
        lappend result $code [dict get $levels $code]
    }
    return $result
}

# envelope of one mode change relative to its final value, as {time_after_edge dB ...},
# with its switching time; the same windows as the switching-time bench
proc plot_data::edge_envelope {path name supply frequency} {
    lassign [rf_measure::read_columns $path 8] times tx_en - rx_en - output
    foreach {edge from to envelope final_from final_to} [rf_measure::change_windows $times $tx_en $rx_en $output $supply $frequency] {
        if {"${from}_to_$to" ne $name} {
            continue
        }
        set time [rf_measure::switch_time $envelope $edge $final_from $final_to]
        set mean [lindex [rf_measure::final_level $envelope $final_from $final_to] 0]
        set points {}
        foreach {at amplitude} $envelope {
            lappend points [expr {$at - $edge}] [expr {$amplitude > 0 ? 20 * log10($amplitude / $mean) : -200.0}]
        }
        return [list $points $time]
    }
    error "$path: no $name change"
}

# {GHz tx_loss rx_loss isolation ...} from the transmit and receive files of a corner:
# TX to antenna is S12 in transmit, antenna to RX S31 in receive, TX to RX S32 in transmit
proc plot_data::sparam_losses {folder corner} {
    set transmit [touchstone::read [file join $folder ${corner}_transmit.s3p]]
    set receive [touchstone::read [file join $folder ${corner}_receive.s3p]]
    set frequencies [dict get $transmit frequencies]
    if {$frequencies ne [dict get $receive frequencies]} {
        error "$corner: the transmit and receive files have other frequencies"
    }
    set rows {}
    foreach frequency $frequencies tx [touchstone::magnitude_db $transmit 1 2] \
            rx [touchstone::magnitude_db $receive 3 1] isolation [touchstone::magnitude_db $transmit 3 2] {
        lappend rows [expr {$frequency / 1e9}] [expr {-$tx}] [expr {-$rx}] [expr {-$isolation}]
    }
    return $rows
}
