package require tcltest
namespace import ::tcltest::test
source [file join $::project_root scripts rail_measure.tcl]

# a rail that rises as 2.3 (1 - exp(-t / 1 us)) from 0, every 10 ns up to 10 us
set times {}
set rising {}
for {set index 0} {$index <= 1000} {incr index} {
    set time [expr {$index * 10e-9}]
    lappend times $time
    lappend rising [expr {2.3 * (1 - exp(-$time / 1e-6))}]
}

# 2.15 V is reached at ln(2.3 / 0.15) = 2.730 us
test rail-entry {entry into a window once for good} -body {
    set entry [rail_measure::entry_time $times $rising 2.15 2.40 10e-6]
    expr {abs($entry - 2.730e-6) < 10e-9}
} -result 1

test rail-entry-overshoot {an overshoot out of the window restarts the entry} -body {
    set bumped [lmap time $times value $rising {expr {$time >= 5e-6 && $time < 5.5e-6 ? 2.45 : $value}}]
    set entry [rail_measure::entry_time $times $bumped 2.15 2.40 10e-6]
    expr {abs($entry - 5.5e-6) < 1e-12}
} -result 1

test rail-entry-never {a rail under its window at the end gives no time} -body {
    rail_measure::entry_time $times $rising 2.35 2.40 10e-6
} -returnCodes error -match glob -result {*outside 2.35 to 2.40 V*}

test rail-entry-short {data that end before the window's end fail} -body {
    rail_measure::entry_time $times $rising 2.15 2.40 12e-6
} -returnCodes error -match glob -result {*before*}

test rail-rising {rising through a level, interpolated} -body {
    set time [rail_measure::rising_through $times $rising 1.15]
    expr {abs($time - 1e-6 * log(2)) < 1e-9}
} -result 1

test rail-extremes {lowest and highest in a window, in both orders} -body {
    set ripple [lmap time $times {expr {2.25 + 0.01 * sin(2 * acos(-1) * $time / 200e-9)}}]
    set falling [lmap value $ripple {expr {4.5 - $value}}]
    list {*}[lmap value [rail_measure::extremes $times $ripple 1e-6 2e-6] {format %.4f $value}] \
        {*}[lmap value [rail_measure::extremes $times $falling 1e-6 2e-6] {format %.4f $value}]
} -result {2.2400 2.2600 2.2400 2.2600}

test rail-extremes-empty {a window with no samples fails} -body {
    rail_measure::extremes $times $rising 20e-6 30e-6
} -returnCodes error -match glob -result {*no samples*}

test rail-level {level between samples} -body {
    format %.4f [rail_measure::level_at {0 1e-6 2e-6} {2.0 2.2 2.1} 1.5e-6]
} -result 2.1500

test rail-level-outside {a time past the data fails} -body {
    rail_measure::level_at {0 1e-6} {2.0 2.2} 3e-6
} -returnCodes error -match glob -result {*outside the data*}
