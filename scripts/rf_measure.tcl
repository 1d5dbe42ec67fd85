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

# Integrals of a signal over the whole periods of the tone inside [from, to], as
# {length mean in_phase quadrature}. Trapezoids on the simulator's own time points,
# so uneven steps are fine.
proc rf_measure::period_integrals {times values frequency from to checked} {
    if {!$checked} {
        check_times $times $values
    }
    set periods [expr {floor(($to - $from) * $frequency + 1e-9)}]
    if {$periods < 1} {
        error "window from $from to $to holds no whole period"
    }
    set stop [expr {$from + $periods / $frequency}]
    if {$from < [lindex $times 0] || $stop > [lindex $times end] * (1 + 1e-12)} {
        error "window from $from to $to lies outside the data"
    }
    set omega [expr {2 * acos(-1) * $frequency}]
    set sum 0.0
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
            set sum [expr {$sum + 0.5 * $width * ($v0 + $v1)}]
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
    return [list $length [expr {$sum / $length}] $in_phase $quadrature]
}

# Amplitude of the tone at frequency, from the whole periods inside [from, to].
proc rf_measure::tone_amplitude {times values frequency from to {checked 0}} {
    lassign [period_integrals $times $values $frequency $from $to $checked] length - in_phase quadrature
    return [expr {2.0 / $length * hypot($in_phase, $quadrature)}]
}

# Mean of a signal over the whole periods of the tone inside [from, to], which
# takes the tone out and leaves its DC level.
proc rf_measure::mean_level {times values frequency from to {checked 0}} {
    return [lindex [period_integrals $times $values $frequency $from $to $checked] 1]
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

# Mean of the envelope over (from, to] and how far it moves there in dB, as the
# change from the mean of its first half to that of its second. The halves take out
# the ripple of single periods, which the simulator's time grid puts on the
# envelope. A window that moves flat_db or more has not settled and gives no value.
proc rf_measure::final_level {envelope from to {flat_db 0.05}} {
    set final {}
    foreach {time amplitude} $envelope {
        if {$time > $from && $time <= $to} {
            lappend final $amplitude
        }
    }
    if {[llength $final] < 4} {
        error "no envelope inside the final window"
    }
    if {[::tcl::mathfunc::min {*}$final] <= 0} {
        error "the output has no tone in the final window"
    }
    set half [expr {[llength $final] / 2}]
    set first [lrange $final 0 [expr {$half - 1}]]
    set second [lrange $final end-[expr {$half - 1}] end]
    set ratio [expr {([::tcl::mathop::+ {*}$second] / $half) / ([::tcl::mathop::+ {*}$first] / $half)}]
    set drift [expr {abs(20 * log10($ratio))}]
    if {$drift >= $flat_db} {
        error [format "envelope moves %.3f dB across the final window, not settled" $drift]
    }
    return [list [expr {[::tcl::mathop::+ {*}$final] / [llength $final]}] $drift]
}

# Time from edge until the envelope stays within band_db of its final value.
# The final value is the mean over [final_from, final_to], which must start at
# least settle_after past the edge and move less than flat_db across.
proc rf_measure::switch_time {envelope edge final_from final_to {band_db 0.5} {flat_db 0.05} {settle_after 300e-9}} {
    if {$final_from - $edge < $settle_after * (1 - 1e-9)} {
        error [format "final window starts %.0f ns after the edge, under %.0f ns" [expr {($final_from - $edge) * 1e9}] [expr {$settle_after * 1e9}]]
    }
    set mean [lindex [final_level $envelope $final_from $final_to $flat_db] 0]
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

# Time from edge until the envelope stays at or under level, up to until. An
# envelope that is still over level at until never got there and gives no value.
proc rf_measure::time_under {envelope edge level until} {
    set last_over $edge
    set seen {}
    foreach {time amplitude} $envelope {
        if {$time <= $edge || $time > $until} {
            continue
        }
        lappend seen $time
        if {$amplitude > $level} {
            set last_over $time
        }
    }
    if {[llength $seen] < 2} {
        error "no envelope between the edge and [format %.0f [expr {$until * 1e9}]] ns"
    }
    if {$last_over == [lindex $seen end]} {
        error [format "the envelope is still over %.4g V at %.0f ns" $level [expr {$until * 1e9}]]
    }
    return [expr {$last_over - $edge}]
}

# Mode of the two enables: tx_en alone is transmit, rx_en alone receive, and both
# or neither isolate.
proc rf_measure::mode {tx_en rx_en threshold} {
    set transmit [expr {$tx_en > $threshold}]
    set receive [expr {$rx_en > $threshold}]
    if {$transmit && !$receive} {
        return transmit
    }
    if {$receive && !$transmit} {
        return receive
    }
    return isolate
}

# Mode changes of the enables as {time from to ...}, the time being where the first
# enable crosses half the supply. Crossings closer than gather make one change, so
# both enables moving together pass through no mode of their own.
proc rf_measure::mode_changes {times tx_en rx_en supply {gather 5e-9}} {
    check_times $times $tx_en
    check_times $times $rx_en
    set threshold [expr {$supply / 2.0}]
    set raw {}
    set last_time {}
    foreach time $times tx $tx_en rx $rx_en {
        set mode [mode $tx $rx $threshold]
        if {$last_time ne "" && $mode ne $last_mode} {
            set crossings {}
            foreach {before after} [list $last_tx $tx $last_rx $rx] {
                if {($before - $threshold) * ($after - $threshold) <= 0 && $before != $after} {
                    lappend crossings [expr {$last_time + ($threshold - $before) * ($time - $last_time) / ($after - $before)}]
                }
            }
            lappend raw [::tcl::mathfunc::min {*}$crossings] $last_mode $mode
        }
        set last_time $time
        set last_tx $tx
        set last_rx $rx
        set last_mode $mode
    }
    set changes {}
    foreach {time from to} $raw {
        if {[llength $changes] && $time - [lindex $changes end-2] < $gather} {
            lset changes end $to
        } else {
            lappend changes $time $from $to
        }
    }
    set result {}
    foreach {time from to} $changes {
        if {$from ne $to} {
            lappend result $time $from $to
        }
    }
    return $result
}

# Every mode change of the enables, with the envelope of signal from 10 ns before
# it to the end of its final window, the last window before the next change or
# the end of the data, as {edge from to envelope final_from final_to ...}.
proc rf_measure::change_windows {times tx_en rx_en signal supply frequency {window 100e-9} {margin 5e-9}} {
    set changes [mode_changes $times $tx_en $rx_en $supply]
    set ends [lrange [lmap {time from to} $changes {set time}] 1 end]
    lappend ends [lindex $times end]
    set result {}
    foreach {edge from to} $changes next $ends {
        set final_to [expr {$next - $margin}]
        set final_from [expr {$final_to - $window}]
        set envelope [envelope $times $signal $frequency [expr {$edge - 10e-9}] $final_to]
        lappend result $edge $from $to $envelope $final_from $final_to
    }
    return $result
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

# Largest value at the time points inside [from, to].
proc rf_measure::largest_in {times values from to} {
    check_times $times $values
    set largest {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to && ($largest eq "" || $value > $largest)} {
            set largest $value
        }
    }
    if {$largest eq ""} {
        error "no data from $from to $to"
    }
    return $largest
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
