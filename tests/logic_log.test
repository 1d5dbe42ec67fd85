package require tcltest
namespace import ::tcltest::test
source [file join $::project_root benches logic_log.tcl]

proc read_case {name} {
    set channel [open [file join $::project_root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# a copy of the bench's files in a scratch tree, with the rtl replaced
proc bench_tree {rtl} {
    set tree [file join [::tcltest::temporaryDirectory] logic_tree_[pid]]
    file delete -force $tree
    file mkdir [file join $tree benches] [file join $tree rtl] [file join $tree build logic]
    foreach name {logic.tcl logic_log.tcl logic_tb.sv} {
        file copy [file join $::project_root benches $name] [file join $tree benches]
    }
    foreach {path text} [list rtl/arundo_ctrl.sv $rtl build/logic/arundo_ctrl.v "module arundo_ctrl;\nendmodule"] {
        set channel [open [file join $tree $path] w]
        puts $channel $text
        close $channel
    }
    return $tree
}

proc run_bench {tree path} {
    set saved $::env(PATH)
    set ::env(SIGNOFF_DIR) [file join $tree run]
    set ::env(PATH) $path
    set failed [catch {exec [info nameofexecutable] [file join $tree benches logic.tcl] 2>@1} text]
    set ::env(PATH) $saved
    unset ::env(SIGNOFF_DIR)
    file delete -force $tree
    list $failed [regexp -line {^failures = } $text] [lindex [split [string trim $text] \n] 0]
}

test totals-known {counts of a log with failures, a join and an unknown output} -body {
    logic_totals [read_case logic_gate.log]
} -result {checks 720 joins 1 response_min_ps 700 failures 2 unknown_outputs 1}

test totals-truncated {a log cut off before its totals fails} -body {
    logic_totals [read_case logic_truncated.log]
} -returnCodes error -result {the simulation did not reach its end}

test totals-garbled {a total that is no count fails} -body {
    logic_totals [read_case logic_garbled.log]
} -returnCodes error -result {failures is not a count: two}

test totals-sdf-error {a delay file that Icarus could not read fails} -body {
    logic_totals [read_case logic_sdf_error.log]
} -returnCodes error -match glob -result {simulator error: SDF ERROR*}

test totals-missing {an empty log fails} -body {
    logic_totals ""
} -returnCodes error -result {the simulation did not reach its end}

test totals-twice {a total printed twice fails} -body {
    set text [read_case logic_gate.log]
    logic_totals "failures = 0\n$text"
} -returnCodes error -result {expected one line "failures = N", found 2}

test bench-no-iverilog {the bench fails and prints no totals when Icarus is not on PATH} -body {
    set empty [file join [::tcltest::temporaryDirectory] empty_path_[pid]]
    file mkdir $empty
    set result [run_bench [bench_tree "module arundo_ctrl;\nendmodule"] $empty]
    file delete -force $empty
    return $result
} -result {1 0 {logic: iverilog is not on PATH}}

test bench-compile-error {the bench fails and prints no totals when the rtl does not compile} -body {
    run_bench [bench_tree "module arundo_ctrl (input logic tx_en"] $::env(PATH)
} -result {1 0 {logic: iverilog failed:}}
