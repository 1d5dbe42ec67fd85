namespace eval touchstone {}

# Reads a Touchstone version 1 file of S-parameters. The port count comes from the
# .sNp extension and the option line is required. Returns a dict of ports,
# reference (ohm), frequencies (Hz) and matrices, one flat list of {re im} pairs
# for each frequency in row order (S11 S12 ... Snn).
proc touchstone::read {path} {
    if {![regexp -nocase {\.s(\d+)p$} $path - ports] || $ports < 1} {
        error "$path: no .sNp extension"
    }
    if {![file exists $path]} {
        error "$path does not exist"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set options ""
    set numbers {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim [lindex [split $line !] 0]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {$options ne ""} {
                continue
            }
            set options [string toupper [string range $line 1 end]]
            continue
        }
        if {$options eq ""} {
            error "$path:$line_number: data before the option line"
        }
        foreach word [regexp -all -inline {\S+} $line] {
            if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
                error "$path:$line_number: '$word' is no number"
            }
            lappend numbers $word
        }
    }
    if {$options eq ""} {
        error "$path: no option line"
    }

    set scale 1e9
    set format MA
    set reference 50.0
    set words [regexp -all -inline {\S+} $options]
    for {set index 0} {$index < [llength $words]} {incr index} {
        set word [lindex $words $index]
        switch -- $word {
            HZ { set scale 1.0 }
            KHZ { set scale 1e3 }
            MHZ { set scale 1e6 }
            GHZ { set scale 1e9 }
            S { }
            Y - Z - H - G { error "$path: $word parameters are not read, only S" }
            RI - MA - DB { set format $word }
            R {
                set reference [lindex $words [incr index]]
                if {![string is double -strict $reference] || $reference <= 0} {
                    error "$path: reference '$reference' is no resistance"
                }
            }
            default { error "$path: unknown option '$word'" }
        }
    }

    set width [expr {1 + 2 * $ports * $ports}]
    if {![llength $numbers] || [llength $numbers] % $width} {
        error "$path: [llength $numbers] numbers do not make whole rows of $width"
    }
    set frequencies {}
    set matrices {}
    for {set row 0} {$row < [llength $numbers]} {incr row $width} {
        set frequency [expr {[lindex $numbers $row] * $scale}]
        if {[llength $frequencies] && $frequency <= [lindex $frequencies end]} {
            error "$path: frequency [lindex $numbers $row] does not rise"
        }
        lappend frequencies $frequency
        set pairs {}
        foreach {first second} [lrange $numbers [expr {$row + 1}] [expr {$row + $width - 1}]] {
            lappend pairs [to_complex $format $first $second]
        }
        # two-port files list S11 S21 S12 S22
        if {$ports == 2} {
            set pairs [list [lindex $pairs 0] [lindex $pairs 2] [lindex $pairs 1] [lindex $pairs 3]]
        }
        lappend matrices $pairs
    }
    return [dict create ports $ports reference $reference frequencies $frequencies matrices $matrices]
}

proc touchstone::to_complex {format first second} {
    switch -- $format {
        RI { return [list [expr {double($first)}] [expr {double($second)}]] }
        MA { set magnitude $first }
        DB { set magnitude [expr {10 ** ($first / 20.0)}] }
    }
    set angle [expr {$second * acos(-1) / 180.0}]
    return [list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
}

# |Sij| in dB at every frequency
proc touchstone::magnitude_db {data i j} {
    set ports [dict get $data ports]
    if {$i < 1 || $i > $ports || $j < 1 || $j > $ports} {
        error "no S$i$j in a $ports-port file"
    }
    set index [expr {($i - 1) * $ports + $j - 1}]
    lmap matrix [dict get $data matrices] {
        lassign [lindex $matrix $index] real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude <= 0} {
            error "S$i$j is zero"
        }
        expr {20 * log10($magnitude)}
    }
}
