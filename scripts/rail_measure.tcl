# Readings of a supply rail from transient data: when it entered its window for good,
# its extremes over a window, and its level a fixed time after each event.

namespace eval rail_measure {}

# time of the first sample from which the rail stays inside [low, high] up to 'until'
proc rail_measure::entry_time {times values low high until} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "rail data: [llength $times] times against [llength $values] values"
    }
    if {$until > [lindex $times end]} {
        error "rail data end at [lindex $times end], before $until"
    }
    set entry ""
    foreach time $times value $values {
        if {$time > $until} {
            break
        }
        if {$value < $low || $value > $high} {
            set entry ""
        } elseif {$entry eq ""} {
            set entry $time
        }
    }
    if {$entry eq ""} {
        error "the rail is outside $low to $high V at $until"
    }
    return $entry
}

# first time a signal rises through a level
proc rail_measure::rising_through {times values level} {
    set last_time ""
    foreach time $times value $values {
        if {$last_time ne "" && $last_value < $level && $value >= $level} {
            return [expr {$last_time + ($time - $last_time) * ($level - $last_value) / ($value - $last_value)}]
        }
        set last_time $time
        set last_value $value
    }
    error "the signal never rises through $level"
}

# {minimum maximum} of the samples inside [from, to]
proc rail_measure::extremes {times values from to} {
    set low inf
    set high -inf
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    if {$low == inf} {
        error "no samples from $from to $to"
    }
    return [list $low $high]
}

# level at a time, interpolated between samples
proc rail_measure::level_at {times values at} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "$at lies outside the data"
    }
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $at} {
            if {$time == $last_time} {
                return $value
            }
            return [expr {$last_value + ($value - $last_value) * ($at - $last_time) / ($time - $last_time)}]
        }
        set last_time $time
        set last_value $value
    }
}
