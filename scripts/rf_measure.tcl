# Tone measurements on transient data written by ngspice's wrdata.

namespace eval rf_measure {}

# wrdata writes a time and a value column for each vector
proc rf_measure::read_columns {path count} {
    if {![file exists $path]} {
        error "no data file $path"
    }
    set channel [open $path]
    set columns [lrepeat $count {}]
    set rows 0
    while {[gets $channel line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {$words eq ""} {
            continue
        }
        if {[llength $words] != $count} {
            close $channel
            error "$path: line '$line' has [llength $words] columns, not $count"
        }
        for {set index 0} {$index < $count} {incr index} {
            set word [lindex $words $index]
            if {![string is double -strict $word]} {
                close $channel
                error "$path: '$word' is no number"
            }
            lset columns $index end+1 $word
        }
        incr rows
    }
    close $channel
    if {$rows < 2} {
        error "$path holds $rows rows"
    }
    return $columns
}

proc rf_measure::check_times {times values} {
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times against [llength $values] values"
    }
    set previous -inf
    foreach time $times {
        if {$time < $previous} {
            error "time runs backwards at $time"
        }
        set previous $time
    }
}

# index of the first time past 'time', by bisection
proc rf_measure::first_after {times time} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# Amplitude of the tone at frequency, from the whole periods inside [from, to].
# Trapezoids on the simulator's own time points, so uneven steps are fine.
proc rf_measure::tone_amplitude {times values frequency from to {checked 0}} {
    if {!$checked} {
        check_times $times $values
    }
    set periods [expr {floor(($to - $from) * $frequency + 1e-9)}]
    if {$periods < 1} {
        error "window from $from to $to holds no whole period"
    }
    if {$from < [lindex $times 0] || $from + $periods / $frequency > [lindex $times end] * (1 + 1e-12)} {
        error "window from $from to $to lies outside the data"
    }
    set stop [expr {$from + $periods / $frequency}]
    set omega [expr {2 * acos(-1) * $frequency}]
    set in_phase 0.0
    set quadrature 0.0
    set points 0
    set index [expr {max([first_after $times $from] - 1, 0)}]
    set last_time [lindex $times $index]
    set last_value [lindex $values $index]
    set count [llength $times]
    for {incr index} {$index < $count && $last_time < $stop} {incr index} {
        set time [lindex $times $index]
        set value [lindex $values $index]
        set start [expr {min(max($last_time, $from), $stop)}]
        set clipped [expr {min(max($time, $from), $stop)}]
        if {$clipped > $start} {
            set step [expr {$time - $last_time}]
            set v0 [expr {$last_value + ($value - $last_value) * ($start - $last_time) / $step}]
            set v1 [expr {$last_value + ($value - $last_value) * ($clipped - $last_time) / $step}]
            set width [expr {$clipped - $start}]
            set in_phase [expr {$in_phase + 0.5 * $width * ($v0 * sin($omega * $start) + $v1 * sin($omega * $clipped))}]
            set quadrature [expr {$quadrature + 0.5 * $width * ($v0 * cos($omega * $start) + $v1 * cos($omega * $clipped))}]
            incr points
        }
        set last_time $time
        set last_value $value
    }
    if {$points < 8 * $periods} {
        error "only $points time steps in $periods periods; the tone is undersampled"
    }
    set length [expr {$stop - $from}]
    return [expr {2.0 / $length * hypot($in_phase, $quadrature)}]
}

# One amplitude for each whole period from 'from' to 'to', as {time amplitude}
# pairs, the time being the end of that period.
proc rf_measure::envelope {times values frequency from to} {
    check_times $times $values
    set period [expr {1.0 / $frequency}]
    set count [expr {int(floor(($to - $from) * $frequency + 1e-9))}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set start [expr {$from + $index * $period}]
        lappend result [expr {$start + $period}] [tone_amplitude $times $values $frequency $start [expr {$start + $period}] 1]
    }
    return $result
}

# Time of the first crossing of level after 'after', in direction rise or fall.
proc rf_measure::crossing {times values level direction {after -inf}} {
    check_times $times $values
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set last_time {}
    foreach time $times value $values {
        if {$last_time ne "" && $time > $after} {
            set up [expr {$last_value < $level && $value >= $level}]
            set down [expr {$last_value > $level && $value <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                return [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
            }
        }
        set last_time $time
        set last_value $value
    }
    error "no $direction through $level after $after"
}

# Time from edge until the envelope stays within band_db of its final value.
# The final value is the mean over [final_from, final_to], which must start at
# least settle_after past the edge and move less than flat_db across.
proc rf_measure::switch_time {envelope edge final_from final_to {band_db 0.5} {flat_db 0.05} {settle_after 300e-9}} {
    if {$final_from - $edge < $settle_after * (1 - 1e-9)} {
        error [format "final window starts %.0f ns after the edge, under %.0f ns" [expr {($final_from - $edge) * 1e9}] [expr {$settle_after * 1e9}]]
    }
    set final {}
    foreach {time amplitude} $envelope {
        if {$time > $final_from && $time <= $final_to} {
            lappend final $amplitude
        }
    }
    if {[llength $final] < 2} {
        error "no envelope inside the final window"
    }
    if {[::tcl::mathfunc::min {*}$final] <= 0} {
        error "the output has no tone in the final window"
    }
    set spread [expr {20 * log10([::tcl::mathfunc::max {*}$final] / [::tcl::mathfunc::min {*}$final])}]
    if {$spread >= $flat_db} {
        error [format "envelope moves %.3f dB across the final window, not settled" $spread]
    }
    set mean [expr {[::tcl::mathop::+ {*}$final] / [llength $final]}]
    set last_outside $edge
    foreach {time amplitude} $envelope {
        if {$time <= $edge || $time > $final_to} {
            continue
        }
        if {$amplitude <= 0 || abs(20 * log10($amplitude / $mean)) > $band_db} {
            set last_outside $time
        }
    }
    return [expr {$last_outside - $edge}]
}

# Input power where gain has fallen drop_db under the first (small-signal) step,
# interpolated between steps. A sweep that never falls that far has no answer.
proc rf_measure::compression_point {powers gains {drop_db 1.0}} {
    check_steps $powers $gains
    set reference [lindex $gains 0]
    for {set index 1} {$index < [llength $powers]} {incr index} {
        set drop [expr {$reference - [lindex $gains $index]}]
        if {$drop >= $drop_db} {
            set previous_drop [expr {$reference - [lindex $gains [expr {$index - 1}]]}]
            set low [lindex $powers [expr {$index - 1}]]
            set high [lindex $powers $index]
            return [expr {$low + ($high - $low) * ($drop_db - $previous_drop) / ($drop - $previous_drop)}]
        }
    }
    set largest [expr {$reference - [::tcl::mathfunc::min {*}$gains]}]
    error [format "gain fell %.3f dB at most up to %s dBm, under %s dB" $largest [lindex $powers end] $drop_db]
}

proc rf_measure::check_steps {powers values} {
    if {[llength $powers] != [llength $values] || [llength $powers] < 2} {
        error "need equal lists of at least two powers and values"
    }
    for {set index 1} {$index < [llength $powers]} {incr index} {
        if {[lindex $powers $index] <= [lindex $powers [expr {$index - 1}]]} {
            error "powers must rise step by step"
        }
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is no number"
        }
    }
}

# Largest value inside each step of a stepped sweep, steps of equal length from 0.
proc rf_measure::step_peaks {times values step count} {
    check_times $times $values
    if {[lindex $times end] < $step * $count * (1 - 1e-9)} {
        error "data end at [lindex $times end] s, before the last of $count steps"
    }
    set peaks [lrepeat $count {}]
    foreach time $times value $values {
        set index [expr {min(int(floor($time / $step * (1 + 1e-12))), $count - 1)}]
        if {$index < 0} {
            continue
        }
        set peak [lindex $peaks $index]
        if {$peak eq "" || $value > $peak} {
            lset peaks $index $value
        }
    }
    foreach peak $peaks {
        if {$peak eq ""} {
            error "a step holds no data"
        }
    }
    return $peaks
}

# Power at which a positive level that grows with power first reaches limit,
# interpolated between steps in dB of the level.
proc rf_measure::power_reaching {powers levels limit} {
    check_steps $powers $levels
    if {[lindex $levels 0] >= $limit} {
        error "the first step at [lindex $powers 0] dBm already reaches $limit"
    }
    for {set index 1} {$index < [llength $powers]} {incr index} {
        set level [lindex $levels $index]
        if {$level >= $limit} {
            set previous [lindex $levels [expr {$index - 1}]]
            if {$previous <= 0} {
                error "levels must be positive"
            }
            set low [lindex $powers [expr {$index - 1}]]
            set high [lindex $powers $index]
            set share [expr {log($limit / $previous) / log($level / $previous)}]
            return [expr {$low + ($high - $low) * $share}]
        }
    }
    error "no step up to [lindex $powers end] dBm reaches $limit"
}

# Largest level of the steps below power, and of the level there, interpolated
# between the steps around it in dB of the level.
proc rf_measure::largest_up_to {powers levels power} {
    check_steps $powers $levels
    if {$power < [lindex $powers 0] || $power > [lindex $powers end]} {
        error "$power dBm lies outside the sweep"
    }
    set largest [lindex $levels 0]
    for {set index 1} {$index < [llength $powers]} {incr index} {
        set high [lindex $powers $index]
        set level [lindex $levels $index]
        if {$high <= $power} {
            set largest [expr {max($largest, $level)}]
            continue
        }
        set low [lindex $powers [expr {$index - 1}]]
        set previous [lindex $levels [expr {$index - 1}]]
        if {$previous <= 0 || $level <= 0} {
            error "levels must be positive"
        }
        set there [expr {$previous * ($level / $previous) ** (double($power - $low) / ($high - $low))}]
        return [expr {max($largest, $there)}]
    }
    return $largest
}
