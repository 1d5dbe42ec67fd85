package require tcltest
namespace import ::tcltest::test
source [file join $::project_root scripts records.tcl]

set printed {pm tt: trim_code=8, phase_margin_deg=76.06
row bias_trim_mismatch, met on the schematic: 0.8039896 V (at least 0.776, at most 0.824) at tt temp=27 vdd=1.62 sample 4; 3 values from 0.799 to 0.80399
row static_current, missed on the schematic: 61.5 uA (at most 60) at tt
row bias_drift, measured on the schematic: 4.587594 % (no limit) at tt temp=27 vdd=1.62
row logic_bench, met: 0 (at most 0) at tt
row reference_startup, not measured: 1 of 1 runs gave no value: at tt, no line 'bias_ready_us = number' was printed
Not a sign-off.}

proc field {rows index key} {
    dict get [lindex $rows $index] $key
}

test rows-measured {value, unit, limit and place of a sampled row} -body {
    set rows [parse_rows $printed]
    list [llength $rows] [field $rows 0 name] [field $rows 0 value] [field $rows 0 unit] \
        [field $rows 0 limit] [field $rows 0 where]
} -result {5 bias_trim_mismatch 0.8039896 V {at least 0.776, at most 0.824} {tt temp=27 vdd=1.62 sample 4}}

test rows-status {missed and measured keep their own status} -body {
    set rows [parse_rows $printed]
    list [field $rows 1 status] [field $rows 1 value] [field $rows 2 limit]
} -result {{missed on the schematic} 61.5 {no limit}}

test rows-no-unit {a row with no unit reads its limit} -body {
    set rows [parse_rows $printed]
    list [field $rows 3 value] [field $rows 3 unit] [field $rows 3 limit] [field $rows 3 where]
} -result {0 {} {at most 0} tt}

test rows-unmeasured {a row with no figure keeps no value and gives the reason} -body {
    set rows [parse_rows $printed]
    list [field $rows 4 status] [field $rows 4 value] [string match "*bias_ready_us*" [field $rows 4 note]]
} -result {{not measured} {} 1}

test rows-garbled-value {a row whose value is no number fails} -body {
    parse_rows "row pm, met on the schematic: nan deg (at least 55) at tt"
} -returnCodes error -match glob -result {row pm has no number*}

test rows-garbled-line {a row line of another shape fails} -body {
    parse_rows "row pm met 76 deg"
} -returnCodes error -match glob -result {unread row line*}

test figures-known {figures are read by name from a bench's log} -body {
    log_figures "Note: gmin stepping\nvbias_v = 8.0398959319e-01\ntrim_code = 6\n" {trim_code vbias_v}
} -result {trim_code 6 vbias_v 8.0398959319e-01}

test figures-missing {a figure that the log lacks fails} -body {
    log_figures "vbias_v = 0.8\n" {vbias_v drift_pct}
} -returnCodes error -result {no drift_pct in the log}

test figures-garbled {a figure that is no number fails} -body {
    log_figures "drift_pct = 4.5e\n" {drift_pct}
} -returnCodes error -match glob -result {drift_pct is not a number*}

test spread-least {the least value is the worst margin, in either order} -body {
    list [spread {1 13.5 2 15.9 3 12.7} least] [spread {3 12.7 2 15.9 1 13.5} least]
} -result {{{3 12.7} {2 15.9} {3 12.7}} {{3 12.7} {2 15.9} {3 12.7}}}

test spread-target-high {a high bias farther from 0.80 V is the worst, in either order} -body {
    list [lindex [spread {1 0.795 2 0.812} {target 0.8}] 2] [lindex [spread {2 0.812 1 0.795} {target 0.8}] 2]
} -result {{2 0.812} {2 0.812}}

test spread-target-low {a low bias farther from 0.80 V is the worst, in either order} -body {
    list [lindex [spread {1 0.781 2 0.806} {target 0.8}] 2] [lindex [spread {2 0.806 1 0.781} {target 0.8}] 2]
} -result {{1 0.781} {1 0.781}}

test spread-magnitude {a negative drift of larger size is the worst, in either order} -body {
    list [lindex [spread {1 4.6 2 -5.1} magnitude] 2] [lindex [spread {2 -5.1 1 4.6} magnitude] 2]
} -result {{2 -5.1} {2 -5.1}}

test spread-none {no rule gives least and greatest but no worst} -body {
    spread {1 7 2 6 3 9} none
} -result {{2 6} {3 9} {}}

test spread-empty {no samples fail} -body {
    spread {} least
} -returnCodes error -result {no values}

test config-include {benches and rows are read through an include} -setup {
    set folder [file join [::tcltest::temporaryDirectory] records_config]
    file mkdir [file join $folder signoff]
    write_text [file join $folder signoff limits.toml] {kind = "models"

[models]
name = "not a row"

[[spec]]
name = "gain"
figure = "ac.gain_db"
samples = 20
}
    write_text [file join $folder signoff top.toml] {include = "signoff/limits.toml"

[library]
cells = ["a"]

[[bench]]
name = "ac"
deck = "benches/ac.sp"
minutes = 7

[[bench]]
name = "logic"
command = "make logic"
no_corners = "no corner bears on it"
}
} -body {
    list [lmap bench [config_tables $folder signoff/top.toml bench] {dict get $bench name}] \
        [config_tables $folder signoff/top.toml spec]
} -cleanup {
    file delete -force $folder
} -result {{ac logic} {{name gain figure ac.gain_db samples 20}}}

test table-shape {a list table has its header and one item for each cell} -body {
    rst_table {10 20} {Row Value} {{gain 12} {loss ""}}
} -result {.. list-table::
   :header-rows: 1
   :widths: 10 20

   * - Row
     - Value
   * - gain
     - 12
   * - loss
     -}

test words-list {corners are listed with a final and} -body {
    list [words {tt}] [words {tt fast_hot}] [words {tt slow_cold fast_hot}]
} -result {tt {tt and fast_hot} {tt, slow_cold and fast_hot}}
