package require tcltest
namespace import ::tcltest::test
source [file join $::project_root scripts records.tcl]
source [file join $::project_root scripts trim_procedure.tcl]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a stand-in part: level = untrimmed * units(code) / 44 * (1 + bow * (code - 8)^2), readings of 1 mV
proc stand_in {untrimmed bow code} {
    lappend ::measured $code
    set level [expr {$untrimmed * [trim::units $code] / 44.0 * (1 + $bow * ($code - 8) ** 2)}]
    trim::quantise $level
}

proc part {sample untrimmed low high trimmed code search vbias} {
    list $sample [dict create untrimmed_reading_v $untrimmed range_low_reading_v $low \
        range_high_reading_v $high trimmed_reading_v $trimmed predicted_code $code \
        trim_code $code search_code $search vbias_v $vbias]
}

test table-schematic {the design table matches the mirror units of the trim_dac schematic} -body {
    set text [read_file [file join $::project_root xschem trim_dac.sch]]
    foreach name {MPB MPW0 MPW1 MPW2 MPW3} {
        regexp "name=$name\\n(?:\[^\\n\]*\\n)\{0,3\}nf=1 mult=(\\d+)\\n" $text - units($name)
    }
    list [expr {$units(MPB) == $trim::base_units}] \
        [expr {[list $units(MPW0) $units(MPW1) $units(MPW2) $units(MPW3)] eq $trim::bit_units}]
} -result {1 1}

test table-units {code 8 conducts 44 units, code 0 all 52 and code 15 the base alone} -body {
    list [trim::units 8] [trim::units 0] [trim::units 15] [trim::units 7]
} -result {44 52 37 45}

test table-no-code {a code outside 0 to 15 fails} -body {
    trim::units 16
} -returnCodes error -result {no trim code 16}

test quantise-known {readings round to the nearest millivolt} -body {
    list [trim::quantise 0.7988045] [trim::quantise 0.79849] [trim::quantise 0.8] [trim::quantise 0.00751 0.01]
} -result {0.799 0.798 0.8 0.01}

test quantise-garbled {a reading that is no number fails} -body {
    trim::quantise 0.79e
} -returnCodes error -result {reading '0.79e' is no number}

test predict-known {the table gives the code nearest 0.80 V from the untrimmed reading} -body {
    # 0.88 V * (52 - 12) / 44 is 0.80 V exactly; 0.72 V needs 48.9 units
    list [trim::predicted_code 0.88] [trim::predicted_code 0.8] [trim::predicted_code 0.72]
} -result {12 8 3}

test predict-ends {a reading beyond the range picks the end code} -body {
    list [trim::predicted_code 1.0] [trim::predicted_code 0.6]
} -result {15 0}

test predict-garbled {a missing or negative untrimmed reading fails} -body {
    list [catch {trim::predicted_code ""}] [catch {trim::predicted_code -0.8}]
} -result {1 1}

test toward-known {a high reading steps up a code, a low one down, and none at the ends} -body {
    list [trim::toward 8 0.81] [trim::toward 8 0.79] [trim::toward 8 0.8] [trim::toward 15 0.81] [trim::toward 0 0.79]
} -result {9 7 {} {} {}}

test nearer-both-orders {the reading nearer 0.80 V wins in either order, and a tie is not nearer} -body {
    list [trim::nearer 0.797 0.805] [trim::nearer 0.805 0.797] [trim::nearer 0.791 0.809]
} -result {1 0 0}

test pick-table {a part that follows the table keeps the predicted code} -body {
    # code 12 reads 0.791 V and code 11 0.811 V, which is farther
    set ::measured {}
    set result [trim::pick [stand_in 0.87 0 8] {stand_in 0.87 0}]
    list $result [lrange $::measured 1 end]
} -result {{12 0.791 12 0} {12 11}}

test pick-neighbour {a bowed DAC is corrected by a step to the neighbour} -body {
    # the bow lifts code 12 to 0.813 V and code 13 to 0.800 V
    set ::measured {}
    set result [trim::pick [stand_in 0.88 0 8] {stand_in 0.88 0.001}]
    list $result [lrange $::measured 1 end]
} -result {{13 0.8 12 1} {12 13}}

test pick-bounded {the neighbour steps stop after their bound} -body {
    # 0.8186 V predicts code 9, and every step after it reads nearer
    set levels {9 0.88 10 0.86 11 0.84 12 0.82 13 0.805}
    set ::measured {}
    proc fixed {code} { lappend ::measured $code; dict get $::levels $code }
    list [trim::pick 0.8186 fixed] $::measured
} -result {{11 0.84 9 2} {9 10 11}}

test pick-garbled {a garbled reading from the part fails the pick} -body {
    proc broken {code} { return "0.8x" }
    trim::pick 0.88 broken
} -returnCodes error -match glob -result {*is no number*}

test margin-known {the margin is to the nearer end of the range} -body {
    list [format %.2f [trim::range_margin_pct 0.7 0.95]] [format %.2f [trim::range_margin_pct 0.6 0.84]] \
        [format %.2f [trim::range_margin_pct 0.82 0.95]]
} -result {12.50 5.00 -2.50}

test printed-known {a value that ngspice printed is read by name} -body {
    trim::printed_value {{Note: gmin stepping} {probe = 7.988045e-01} {}} probe
} -result 7.988045e-01

test printed-missing {a reply without the value fails} -body {
    trim::printed_value {{Note: gmin stepping} {probex = 0.8}} probe
} -returnCodes error -result {ngspice printed no probe}

test printed-garbled {a value that is no number fails} -body {
    list [catch {trim::printed_value {{probe = nan}} probe}] [catch {trim::printed_value {{probe = 0.8V}} probe}]
} -result {1 1}

test settle-known {an exponential step settles to 0.5 mV after tau times ln(step / 0.5 mV)} -body {
    # 0.2 V step at 1 us with a 2 us time constant: 2 us * ln(400) = 11.98 us
    set times {}
    set values {}
    for {set index 0} {$index <= 30000} {incr index} {
        set time [expr {$index * 2e-9}]
        lappend times $time
        lappend values [expr {$time < 1e-6 ? 0.7 : 0.9 - 0.2 * exp(-($time - 1e-6) / 2e-6)}]
    }
    format %.2f [expr {1e6 * [trim::settle_time $times $values 1e-6 0.9 0.0005]}]
} -result 11.98

test settle-unsettled {data that end outside the band fail} -body {
    trim::settle_time {0 1e-6 2e-6} {0.7 0.8 0.85} 1e-6 0.9 0.0005
} -returnCodes error -match glob -result {*not within*}

test settle-garbled {unequal lists fail} -body {
    trim::settle_time {0 1e-6 2e-6} {0.7 0.9} 1e-6 0.9 0.0005
} -returnCodes error -result {need equal lists of at least two times and values}

test place-known {corner and sample come from the header's first line} -body {
    list [trim::run_place "* tt temp=27 vdd=1.62 sample 3\n.param vdd=1.62"] \
        [trim::run_place "* slow_cold temp=27 vdd=1.62\n"]
} -result {{tt 3} {slow_cold 0}}

test place-garbled {a header of another shape fails} -body {
    trim::run_place "arundo-switch production trim\n"
} -returnCodes error -match glob -result {unread header line*}

test figures-known {the tester's figures are read from a part's log} -body {
    set log "code 8 reads 0.799 V\nuntrimmed_reading_v = 0.799\nrange_low_reading_v = 0.673\n\
range_high_reading_v = 0.943\ntrimmed_reading_v = 0.799\npredicted_code = 8\ntrim_code = 8\n\
search_code = 8\nvbias_v = 0.7988045\n"
    dict get [trim::part_figures [string map {"\n " "\n"} $log]] range_high_reading_v
} -result 0.943

test figures-missing {a log without a figure fails} -body {
    trim::part_figures "untrimmed_reading_v = 0.799\n"
} -returnCodes error -result {no range_low_reading_v in the log}

test figures-garbled {a figure that is no number fails} -body {
    set log "untrimmed_reading_v = 0.799\nrange_low_reading_v = 0.673\nrange_high_reading_v = 0.9x\n\
trimmed_reading_v = 0.799\npredicted_code = 8\ntrim_code = 8\nsearch_code = 8\nvbias_v = 0.7988\n"
    trim::part_figures [string map {"\n " "\n"} $log]
} -returnCodes error -result {range_high_reading_v is not a number: 0.9x}

test spread-both-orders {extremes and the narrowest range are found in either order} -body {
    set parts [concat [part 0 0.799 0.673 0.943 0.799 8 8 0.7988] [part 1 0.823 0.692 0.971 0.809 9 9 0.809] \
        [part 2 0.771 0.656 0.911 0.792 6 7 0.7925]]
    set reversed [concat [lrange $parts 4 5] [lrange $parts 2 3] [lrange $parts 0 1]]
    lmap list [list $parts $reversed] {
        set spread [trim::corner_spread $list]
        list [dict get $spread untrimmed_lowest] [dict get $spread untrimmed_highest] \
            [dict get $spread range_low_highest] [dict get $spread range_high_lowest] \
            [dict get $spread inside] [format %.3f [dict get $spread margin_pct]] \
            [dict get $spread differ_from_search] [dict get $spread parts]
    }
} -result [lrepeat 2 {{2 0.771} {1 0.823} {1 0.692} {2 0.911} 1 13.500 2 3}]

test spread-outside {a part whose code 15 reads above 0.80 V puts the spread outside} -body {
    set spread [trim::corner_spread [concat [part 0 0.799 0.673 0.943 0.799 8 8 0.7988] \
        [part 1 0.951 0.801 1.12 0.83 15 15 0.83]]]
    list [dict get $spread inside] [format %.3f [dict get $spread margin_pct]]
} -result {0 -0.125}

test spread-empty {no parts fail} -body {
    trim::corner_spread {}
} -returnCodes error -result {no parts}

test session-known {a reading through the ngspice session} -setup {
    set folder [file join [::tcltest::temporaryDirectory] trim_session_[pid]]
    file mkdir $folder
    set channel [open [file join $folder divider.sp] w]
    puts $channel "divider\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 3k\n.end"
    close $channel
} -body {
    trim::session::start [file join $folder divider.sp] [file join $folder session.log]
    trim::session::send op
    set first [trim::session::probe {v(b)}]
    trim::session::send "alter v1 dc = 2"
    trim::session::send op
    list [format %.4f $first] [format %.4f [trim::session::probe {v(b)}]]
} -cleanup {
    trim::session::stop
    file delete -force $folder
} -result {0.7500 1.5000}

test session-error {an ngspice error in a reply fails} -setup {
    set folder [file join [::tcltest::temporaryDirectory] trim_session_[pid]]
    file mkdir $folder
    set channel [open [file join $folder divider.sp] w]
    puts $channel "divider\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 3k\n.end"
    close $channel
} -body {
    trim::session::start [file join $folder divider.sp] [file join $folder session.log]
    trim::session::send op
    trim::session::probe {v(nowhere)}
} -cleanup {
    trim::session::stop
    file delete -force $folder
} -returnCodes error -match glob -result {ngspice failed on *}
