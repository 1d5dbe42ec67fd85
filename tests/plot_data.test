package require tcltest
namespace import ::tcltest::test
source [file join $::project_root scripts plot_data.tcl]

set cases [file join $::project_root tests cases]

proc scratch {name text} {
    set path [file join [::tcltest::temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    lappend ::scratch_files $path
    return $path
}

set scratch_files {}

proc rounded {values} {
    lmap value $values {format %.4f $value}
}

test touchstone-known {the hand-written case reads its frequencies, |S12| and |S32|} -body {
    set data [touchstone::read [file join $cases touchstone_case_transmit.s3p]]
    list [dict get $data ports] [dict get $data reference] [dict get $data frequencies] \
        [rounded [touchstone::magnitude_db $data 1 2]] [rounded [touchstone::magnitude_db $data 3 2]]
} -result {3 50 {100000000.0 2450000000.0 6000000000.0} {-0.9151 -1.4267 -3.0103} {-40.0000 -33.9794 -26.0206}}

test touchstone-two-port {a two-port file lists S21 before S12} -body {
    set data [touchstone::read [scratch pair.s2p "# GHz S MA R 50\n2.45 0.1 0 0.5 0 0.25 90 0.1 0\n"]]
    rounded [list {*}[touchstone::magnitude_db $data 2 1] {*}[touchstone::magnitude_db $data 1 2]]
} -result {-6.0206 -12.0412}

test touchstone-db {a DB file and its unit are read} -body {
    set data [touchstone::read [scratch single.s1p "! one port\n# MHz S DB R 50\n100 -20 45\n200 -10 0\n"]]
    list [dict get $data frequencies] [rounded [touchstone::magnitude_db $data 1 1]]
} -result {{100000000.0 200000000.0} {-20.0000 -10.0000}}

test touchstone-missing {a missing file fails} -body {
    touchstone::read [file join $cases nothing_transmit.s3p]
} -returnCodes error -match glob -result {*does not exist}

test touchstone-short {a frequency with too few numbers fails} -body {
    touchstone::read [scratch short.s3p "# Hz S RI R 50\n1e8 0 0 1 0 0 0\n0 0 0 0 0 0\n"]
} -returnCodes error -match glob -result {*do not make whole rows of 19}

test touchstone-garbled {a word that is no number fails} -body {
    touchstone::read [scratch garbled.s1p "# Hz S RI R 50\n1e8 0.5 0,1\n"]
} -returnCodes error -match glob -result {*'0,1' is no number}

test touchstone-no-options {a file without its option line fails} -body {
    touchstone::read [scratch bare.s1p "1e8 0.5 0.1\n"]
} -returnCodes error -match glob -result {*data before the option line}

test touchstone-falling {frequencies that do not rise fail} -body {
    touchstone::read [scratch falling.s1p "# Hz S RI R 50\n2e8 0.5 0.1\n1e8 0.5 0.1\n"]
} -returnCodes error -match glob -result {*does not rise}

test losses-known {loss and isolation of each frequency from the transmit and receive cases} -body {
    rounded [plot_data::sparam_losses $cases touchstone_case]
} -result {0.1000 0.9151 0.9151 40.0000 2.4500 1.4267 1.9382 33.9794 6.0000 3.0103 4.4370 26.0206}

test losses-missing {a corner without its receive file fails} -body {
    set lone [file join [::tcltest::temporaryDirectory] lone_transmit.s3p]
    file copy -force [file join $cases touchstone_case_transmit.s3p] $lone
    lappend ::scratch_files $lone
    plot_data::sparam_losses [::tcltest::temporaryDirectory] lone
} -returnCodes error -match glob -result {*lone_receive.s3p does not exist}

test compression-known {gain steps are read in rising power, with P1dB} -body {
    plot_data::compression "gain_10_dbm_db = -1.3000\ngain_0_dbm_db = -1.2000\ngain_11_dbm_db = -1.4000\np1db_dbm = 22.40\n"
} -result {{0 -1.2000 10 -1.3000 11 -1.4000} 22.40}

test compression-garbled {a gain that is no number fails} -body {
    plot_data::compression "gain_0_dbm_db = -1.2\ngain_10_dbm_db = nan\np1db_dbm = 22.4\n"
} -returnCodes error -result {gain at 10 dBm is no number: nan}

test compression-missing {a log without P1dB fails} -body {
    plot_data::compression "gain_0_dbm_db = -1.2\ngain_10_dbm_db = -1.3\n"
} -returnCodes error -result {no p1db_dbm in the log}

test staircase-known {every code is read once, in order} -body {
    set text ""
    for {set code 15} {$code >= 0} {incr code -1} {
        append text "$code [expr {0.8 * (52 - $code) / 44.0}]\n"
    }
    set levels [plot_data::staircase [scratch staircase.dat $text]]
    list [llength $levels] [lindex $levels 0] [format %.4f [lindex $levels 1]] [format %.4f [lindex $levels end]]
} -result {32 0 0.9455 0.6727}

test staircase-gap {a staircase without code 7 fails} -body {
    set text ""
    foreach code {0 1 2 3 4 5 6 8 9 10 11 12 13 14 15} {
        append text "$code 0.8\n"
    }
    plot_data::staircase [scratch gap.dat $text]
} -returnCodes error -match glob -result {*no level at code 7}

test run-folder {the nominal run of a bench at a corner is found among samples and corners} -body {
    set out [file join [::tcltest::temporaryDirectory] out_[pid]]
    foreach name {tt_vdd_1.62 slow_cold_vdd_1.62 tt_vdd_1.62_sample_2 tt_extra_vdd_1.62} {
        file mkdir $out/spec/p1db/$name
    }
    file mkdir $out/spec/trim/tt_temp_27_vdd_1.62 $out/spec/trim/tt_temp_27_vdd_1.62_sample_1
    scratch out_[pid]/spec/trim/tt_temp_27_vdd_1.62/header.spice "* tt temp=27 vdd=1.62\n"
    scratch out_[pid]/spec/trim/tt_temp_27_vdd_1.62_sample_1/header.spice "* tt temp=27 vdd=1.62 sample 1\n"
    set found [list [file tail [plot_data::run_folder $out p1db tt]] [file tail [plot_data::run_folder $out p1db slow_cold]] \
        [file tail [plot_data::run_folder $out trim tt]]]
    file delete -force $out
    set found
} -result {tt_vdd_1.62 slow_cold_vdd_1.62 tt_temp_27_vdd_1.62}

test run-folder-none {a corner that did not run fails} -body {
    plot_data::run_folder [::tcltest::temporaryDirectory] p1db fast_hot
} -returnCodes error -match glob -result {0 runs of p1db at fast_hot*}

test run-supply {the supply of a run comes from its parameter line} -body {
    list [plot_data::run_supply [scratch supply.sp "* run at tt\n.param vdd=1.8\n"]] \
        [catch {plot_data::run_supply [scratch nosupply.sp "* run at tt\n"]}]
} -result {1.8 1}

test envelope-known {a tone that settles with a 5 ns time constant switches in 5 ns times ln(1 / (1 - 10^(-0.5/20)))} -body {
    # tx_en rises at 20 ns, from isolate to transmit; the output is a 2.45 GHz tone, 0 before the
    # edge, and the last column the bench's device voltage
    set lines {}
    set frequency 2.45e9
    for {set index 0} {$index <= 52000} {incr index} {
        set time [expr {$index * 10e-12}]
        set control [expr {$time < 20e-9 ? 0.0 : 1.8}]
        set amplitude [expr {$time < 20e-9 ? 0.0 : 0.1 * (1 - exp(-($time - 20e-9) / 5e-9))}]
        lappend lines "$time $control $time 0 $time [expr {$amplitude * sin(2 * acos(-1) * $frequency * $time)}] $time 1.2"
    }
    set path [scratch edge.dat [join $lines \n]\n]
    lassign [plot_data::edge_envelope $path isolate_to_transmit 1.8 $frequency] points time
    # the envelope ends each period, so the time is known to within one
    list [expr {abs($time - 14.42e-9) < 1 / $frequency}] [expr {abs([lindex $points end]) < 0.01}]
} -result {1 1}

test envelope-columns {a switching file without the device voltage column fails} -body {
    set path [scratch short.dat "0 0 0 0 0 0\n1e-9 0 1e-9 0 1e-9 0\n"]
    plot_data::edge_envelope $path isolate_to_transmit 1.8 2.45e9
} -returnCodes error -match glob -result {*has 6 columns, not 8*}

foreach path $scratch_files {
    file delete $path
}
