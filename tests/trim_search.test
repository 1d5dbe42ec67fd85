package require tcltest
namespace import ::tcltest::test

# Runs the shared trim search on the stand-in macro and returns {code live corner_vb}.
proc run_search {sense offset iref} {
    set template [read [set channel [open [file join $::project_root tests cases trim_search_mock.sp]]]]
    close $channel
    set deck [string map [list @PDK_ROOT@ $::env(PDK_ROOT) @ROOT@ $::project_root \
        @SENSE@ $sense @OFFSET@ $offset @IREF@ $iref] $template]
    set folder [file join [::tcltest::temporaryDirectory] trim_search_[pid]]
    file mkdir $folder
    set path [file join $folder mock.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $init
    set old [pwd]
    cd $folder
    set failed [catch {exec timeout 300 ngspice -b mock.sp 2>@1} text]
    cd $old
    file delete -force $folder
    if {$failed || ![regexp -line {^search_done = 1$} $text]} {
        error "ngspice failed: [string range $text end-400 end]"
    }
    regexp -line {^trim_code = (\S+)$} $text - code
    regexp -line {^bias_live = (\S+)$} $text - live
    regexp -line {^corner_vb = (\S+)$} $text - corner
    return [list $code $live [format %.4f $corner]]
}

# the code nearest to 0.80 V, worked out apart from the search
proc nearest_code {sense offset} {
    set best {}
    for {set code 0} {$code < 16} {incr code} {
        set error [expr {abs(0.8 * (1 + $offset) * (1 + $sense * 0.0226 * ($code - 8)) - 0.8)}]
        if {$best eq "" || $error < $best_error} {
            lassign [list $code $error] best best_error
        }
    }
    return $best
}

test search-falling-high {VB 10% high with a falling DAC picks code 12} -body {
    lassign [run_search -1 0.10 1u] code live
    list $code $live [nearest_code -1 0.10]
} -result {12 1 12}

test search-rising-high {the same error with a rising DAC picks code 4} -body {
    lassign [run_search 1 0.10 1u] code live
    list $code $live [nearest_code 1 0.10]
} -result {4 1 4}

test search-falling-low {VB 6% low with a falling DAC picks code 5} -body {
    lassign [run_search -1 -0.06 1u] code live
    list $code $live [nearest_code -1 -0.06]
} -result {5 1 5}

test search-applies-code {the picked code is applied at the bench's own corner} -body {
    lassign [run_search -1 0.10 1u] code live corner
    # 0.88 * (1 - 0.0226 * 4) = 0.80045
    set corner
} -result 0.8004

test search-dead-reference {a reference current under half its nominal gives no live bias} -body {
    lassign [run_search -1 0.0 0.3u] code live
    set live
} -result 0
