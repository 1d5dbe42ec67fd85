namespace eval trim {
    variable target 0.8
    variable resolution 0.001
    variable untrimmed_code 8
    variable codes 16
    variable neighbour_steps 2

    # trim_dac design: the base mirror of 37 units, and branches of 1, 2, 4 and 8 units
    # that conduct while their trim bit is low, all into the set-voltage load
    variable base_units 37
    variable bit_units {1 2 4 8}
}

# a finite number; Tcl takes nan and inf for doubles
proc trim::is_number {word} {
    expr {[string is double -strict $word] && ![regexp -nocase {nan|inf} $word]}
}

# mirror units that feed the load at a code
proc trim::units {code} {
    variable base_units
    variable bit_units
    variable codes
    if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
        error "no trim code $code"
    }
    set units $base_units
    foreach weight $bit_units {
        if {!($code & $weight)} {
            incr units $weight
        }
    }
    return $units
}

# a voltmeter's reading, rounded to its resolution
proc trim::quantise {value {resolution ""}} {
    if {$resolution eq ""} {
        set resolution $::trim::resolution
    }
    if {![is_number $value]} {
        error "reading '$value' is no number"
    }
    set steps [expr {round($value / $resolution)}]
    return [format %.6g [expr {$steps * $resolution}]]
}

# the code whose level, scaled from the untrimmed reading by the design table, lies
# nearest the target; on a tie the lower code is kept, as in the trim search
proc trim::predicted_code {reading {target ""}} {
    variable untrimmed_code
    variable codes
    if {$target eq ""} {
        set target $::trim::target
    }
    if {![is_number $reading] || $reading <= 0} {
        error "untrimmed reading '$reading' is no positive number"
    }
    set best ""
    for {set code 0} {$code < $codes} {incr code} {
        set level [expr {$reading * [units $code] / double([units $untrimmed_code])}]
        set error [expr {abs($level - $target)}]
        if {$best eq "" || $error < $best_error} {
            set best $code
            set best_error $error
        }
    }
    return $best
}

# the next code toward the target, or "" at the target or the end of the range;
# the level falls as the code rises
proc trim::toward {code reading {target ""}} {
    variable codes
    if {$target eq ""} {
        set target $::trim::target
    }
    if {![is_number $reading]} {
        error "reading '$reading' is no number"
    }
    if {$reading > $target} {
        set next [expr {$code + 1}]
    } elseif {$reading < $target} {
        set next [expr {$code - 1}]
    } else {
        return ""
    }
    if {$next < 0 || $next >= $codes} {
        return ""
    }
    return $next
}

# true when reading lies strictly nearer the target than other
proc trim::nearer {reading other {target ""}} {
    if {$target eq ""} {
        set target $::trim::target
    }
    expr {abs($reading - $target) < abs($other - $target)}
}

# Picks the code from the untrimmed reading, then steps to a neighbour while its
# reading is nearer the target. measure is a command prefix that applies a code and
# returns its reading. Returns {code reading predicted steps}.
proc trim::pick {untrimmed_reading measure} {
    variable neighbour_steps
    set predicted [predicted_code $untrimmed_reading]
    set code $predicted
    set reading [{*}$measure $code]
    set steps 0
    while {$steps < $neighbour_steps} {
        set next [toward $code $reading]
        if {$next eq ""} {
            break
        }
        set next_reading [{*}$measure $next]
        if {![nearer $next_reading $reading]} {
            break
        }
        set code $next
        set reading $next_reading
        incr steps
    }
    return [list $code $reading $predicted $steps]
}

# 0.80 V must lie inside the trim range, between the code 15 and code 0 levels;
# the margin is to the nearer end, in percent of the target
proc trim::range_margin_pct {low high {target ""}} {
    if {$target eq ""} {
        set target $::trim::target
    }
    foreach value [list $low $high] {
        if {![is_number $value]} {
            error "range end '$value' is no number"
        }
    }
    expr {100.0 * min($high - $target, $target - $low) / $target}
}

# supply level of each trim pin, trim0 first
proc trim::pin_levels {code supply} {
    units $code
    set levels {}
    foreach weight $::trim::bit_units {
        lappend levels [expr {($code & $weight) ? $supply : 0}]
    }
    return $levels
}

# the value of "name = number" in lines that ngspice printed
proc trim::printed_value {lines name} {
    if {![regexp {^\w+$} $name]} {
        error "no plain vector name: $name"
    }
    set found {}
    foreach line $lines {
        regexp "^\\s*$name = (\\S+)\\s*$" $line - found
    }
    if {$found eq ""} {
        error "ngspice printed no $name"
    }
    if {![is_number $found]} {
        error "$name is not a number: $found"
    }
    return $found
}

# time from edge until values stay within tolerance of final; the data must end
# inside that band, or the step has not settled
proc trim::settle_time {times values edge final tolerance} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "need equal lists of at least two times and values"
    }
    if {[lindex $times end] <= $edge} {
        error "the data end before the edge at $edge"
    }
    if {abs([lindex $values end] - $final) > $tolerance} {
        error [format "%.4g V at the end, not within %.4g V of %.4g V" [lindex $values end] $tolerance $final]
    }
    set last_outside $edge
    foreach time $times value $values {
        if {$time > $edge && abs($value - $final) > $tolerance} {
            set last_outside $time
        }
    }
    return [expr {$last_outside - $edge}]
}

# corner and sample of a run folder, from the first line of its header.spice
# ("* tt temp=27 vdd=1.62 sample 3"); the nominal part is sample 0
proc trim::run_place {header} {
    set line [lindex [split $header \n] 0]
    if {![regexp {^\* (\w+)((?: \w+=\S+)*)(?: sample (\d+))?$} $line - corner - sample]} {
        error "unread header line: $line"
    }
    if {$sample eq ""} {
        set sample 0
    }
    return [list $corner $sample]
}

# the tester's figures of one part from its log, with log_figures of records.tcl
proc trim::part_figures {text} {
    log_figures $text {untrimmed_reading_v range_low_reading_v range_high_reading_v
        trimmed_reading_v predicted_code trim_code search_code vbias_v}
}

# Spread of the parts of one corner, parts being {sample figures ...}. The
# untrimmed spread lies inside the trim range when 0.80 V lies between the code 15
# and code 0 readings of every part, so between the highest code 15 reading and the
# lowest code 0 reading. Each extreme is {sample value}.
proc trim::corner_spread {parts {target ""}} {
    if {$target eq ""} {
        set target $::trim::target
    }
    if {![llength $parts]} {
        error "no parts"
    }
    set spread [dict create]
    foreach {key name rule} {
        untrimmed_lowest untrimmed_reading_v least
        untrimmed_highest untrimmed_reading_v greatest
        range_low_highest range_low_reading_v greatest
        range_high_lowest range_high_reading_v least
        trimmed_lowest trimmed_reading_v least
        trimmed_highest trimmed_reading_v greatest
        code_lowest trim_code least
        code_highest trim_code greatest
        vbias_lowest vbias_v least
        vbias_highest vbias_v greatest
    } {
        set best ""
        foreach {sample figures} $parts {
            set value [dict get $figures $name]
            if {$best eq "" || ($rule eq "least" ? $value < [lindex $best 1] : $value > [lindex $best 1])} {
                set best [list $sample $value]
            }
        }
        dict set spread $key $best
    }
    set low [lindex [dict get $spread range_low_highest] 1]
    set high [lindex [dict get $spread range_high_lowest] 1]
    dict set spread inside [expr {$low < $target && $target < $high}]
    dict set spread margin_pct [range_margin_pct $low $high $target]
    set differ {}
    foreach {sample figures} $parts {
        if {[dict get $figures trim_code] != [dict get $figures search_code]} {
            lappend differ $sample
        }
    }
    dict set spread differ_from_search $differ
    dict set spread parts [expr {[llength $parts] / 2}]
    return $spread
}

# ngspice in pipe mode, one process for the part

namespace eval trim::session {
    variable channel ""
    variable transcript ""
    variable count 0
    namespace export send probe
}

proc trim::session::start {deck log} {
    variable channel
    variable transcript
    set transcript [open $log w]
    set here [pwd]
    cd [file dirname [file normalize $deck]]
    set failed [catch {open [list | stdbuf -oL -eL ngspice -p [file tail $deck] 2>@1] r+} channel]
    cd $here
    if {$failed} {
        set message $channel
        set channel ""
        error "ngspice did not start: $message"
    }
    fconfigure $channel -buffering line
}

# one command and what ngspice printed in reply; an error in the reply raises one
# here, because ngspice itself carries on after it
proc trim::session::send {command} {
    variable channel
    variable transcript
    variable count
    if {$channel eq ""} {
        error "no ngspice session"
    }
    set marker "trim_reply_done_[incr count]"
    puts $transcript "> $command"
    if {[catch {puts $channel $command; puts $channel "echo $marker"; flush $channel} message]} {
        error "ngspice stopped: $message"
    }
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "ngspice ended while running '$command'"
        }
        if {$line eq $marker} {
            break
        }
        if {[regexp {^ngspice \d+ ->} $line]} {
            continue
        }
        puts $transcript $line
        lappend lines $line
    }
    foreach line $lines {
        if {[regexp -nocase {\merror\M|aborted|timestep too small|iteration limit|singular matrix|no such vector|unknown parameter} $line]} {
            error "ngspice failed on '$command': $line"
        }
    }
    return $lines
}

proc trim::session::probe {expression} {
    send "let probe = $expression"
    trim::printed_value [send "print probe"] probe
}

proc trim::session::stop {} {
    variable channel
    variable transcript
    if {$channel ne ""} {
        catch {puts $channel "quit"; flush $channel}
        catch {close $channel}
        set channel ""
    }
    if {$transcript ne ""} {
        close $transcript
        set transcript ""
    }
}
