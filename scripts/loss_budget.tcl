#!/usr/bin/env tclsh
# Loss budget at the worst il corner, each element made ideal in its own copy of the bench.

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build loss_budget]

# configuration's corners

proc corner_blocks {paths} {
    set blocks {}
    foreach path $paths {
        set channel [open $path]
        set lines [split [read $channel] \n]
        close $channel
        set block {}
        foreach line $lines {
            if {[string trim $line] eq {[[corner]]}} {
                set block [list $line]
                continue
            }
            if {$block ne "" && ([string trim $line] eq "" || [string match {\[*} [string trim $line]])} {
                lappend blocks $block
                set block {}
            }
            if {$block ne ""} {
                lappend block $line
            }
        }
        if {$block ne ""} {
            lappend blocks $block
        }
    }
    set corners {}
    foreach block $blocks {
        if {![regexp -line {^\s*name\s*=\s*"([^"]+)"} [join $block \n] - name]} {
            error "a corner without a name: $block"
        }
        dict set corners $name [join $block \n]
    }
    if {[dict size $corners] == 0} {
        error "no corner in $paths"
    }
    return $corners
}

proc run_il {config corners folder} {
    file delete -force $folder
    set command [list signoff sim $config il --corner [join $corners ,] -j 1 --out $folder]
    if {[catch {exec {*}$command 2>@1} text]} {
        error "[join $command] failed:\n$text"
    }
    return [il_figures $text $corners]
}

# figures of every 'il CORNER: name=value, ...' line that signoff sim prints
proc il_figures {text corners} {
    set figures {}
    foreach corner $corners {
        if {![regexp -line "^il [string map {. \\.} $corner]: (.*)\$" $text - line]} {
            error "no figures of il at $corner:\n$text"
        }
        foreach pair [split $line ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair - name value]} {
                dict set figures $corner $name $value
            }
        }
        foreach name {tx_loss_db rx_loss_db} {
            if {![dict exists $figures $corner $name] || ![string is double -strict [dict get $figures $corner $name]]} {
                error "il at $corner gave no $name:\n$text"
            }
        }
    }
    return $figures
}

# {corner path loss} of the largest loss
proc worst_loss {figures} {
    set worst {}
    dict for {corner values} $figures {
        foreach path {tx rx} {
            set loss [dict get $values ${path}_loss_db]
            if {$worst eq "" || $loss > [lindex $worst 2]} {
                set worst [list $corner $path $loss]
            }
        }
    }
    return $worst
}

# netlist lines with their continuations joined
proc read_netlist {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# kind and nets of one netlist line: mos, mim, resistor, capacitor, other, or nothing for a comment
proc device {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    switch -glob -nocase -- $name {
        C* { return [list capacitor [lrange $words 1 2]] }
        R* { return [list resistor [lrange $words 1 2]] }
        X* {
            set model [lsearch -inline -regexp [lrange $words 1 end] {^sky130_fd_pr__}]
            if {$model eq ""} {
                return [list other [lrange $words 1 end]]
            }
            set nets [lrange $words 1 [expr {[lsearch -exact $words $model] - 1}]]
            if {[regexp {__[np]fet_} $model]} {
                return [list mos $nets]
            }
            if {[regexp {__cap_mim} $model]} {
                return [list mim $nets]
            }
            if {[regexp {__res_} $model]} {
                return [list resistor [lrange $nets 0 1]]
            }
            return [list other $nets]
        }
        {} - {\**} - {.*} { return {} }
    }
    error "a netlist line of no known kind: $line"
}

proc ports {lines} {
    set index [lsearch -regexp -nocase $lines {^\s*\.subckt\s}]
    if {$index < 0} {
        error "no .subckt line in the netlist"
    }
    return [lrange [regexp -all -inline {\S+} [lindex $lines $index]] 2 end]
}

# the schematic as the map from each instance to its nets, model and count
proc schematic_map {lines} {
    set map {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
        if {![string match -nocase x* [lindex $words 0]] || $model eq ""} {
            continue
        }
        set count 1
        regexp -nocase {\sm=(\d+)} $line - count
        dict set map [lindex $words 0] [dict create \
            nets [lrange $words 1 [expr {[lsearch -exact $words $model] - 1}]] model $model count $count]
    }
    return $map
}

proc find_arm {lines gate} {
    set found {}
    set index 0
    foreach line $lines {
        lassign [device $line] kind nets
        if {$kind eq "mos" && [lindex $nets 1] eq $gate} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] != 1} {
        error "the extraction has [llength $found] transistors with gate $gate, not one"
    }
    return [lindex $found 0]
}

proc find_mims {lines first second} {
    set found {}
    set index 0
    foreach line $lines {
        lassign [device $line] kind nets
        if {$kind eq "mim" && [lsort $nets] eq [lsort [list $first $second]]} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] == 0} {
        error "the extraction has no MIM between $first and $second"
    }
    return $found
}

# Magic splits a long resistor into segments joined by nets of its own, each
# touched by exactly two segment ends and nothing else but capacitors.
proc find_chain {lines from to} {
    set ends {}
    set taken {}
    set index 0
    foreach line $lines {
        lassign [device $line] kind nets
        if {$kind eq "resistor"} {
            foreach net $nets {
                dict lappend ends $net $index
            }
        } elseif {$kind in {mos mim other}} {
            foreach net $nets {
                dict set taken $net 1
            }
        }
        incr index
    }
    foreach net [ports $lines] {
        dict set taken $net 1
    }

    set chains {}
    foreach first [expr {[dict exists $ends $from] ? [dict get $ends $from] : {}}] {
        set chain [list $first]
        set net $from
        set segment $first
        while 1 {
            set net [lindex [lsearch -inline -all -exact -not [lindex [device [lindex $lines $segment]] 1] $net] 0]
            if {$net eq $to || $net eq "" || [dict exists $taken $net] || [llength [dict get $ends $net]] != 2} {
                break
            }
            set segment [lsearch -inline -exact -not [dict get $ends $net] $segment]
            if {$segment in $chain} {
                break
            }
            lappend chain $segment
        }
        if {$net eq $to} {
            lappend chains $chain
        }
    }
    if {[llength $chains] != 1} {
        error "the extraction has [llength $chains] resistors from $from to $to, not one"
    }
    return [lindex $chains 0]
}

# lines of the extraction that make up one instance of the schematic
proc locate {lines schematic name} {
    if {![dict exists $schematic $name]} {
        error "the schematic has no instance $name"
    }
    set nets [dict get $schematic $name nets]
    set model [dict get $schematic $name model]
    if {[regexp {__[np]fet_} $model]} {
        set index [find_arm $lines [lindex $nets 1]]
        set found [lindex [device [lindex $lines $index]] 1]
        if {[lsort [list [lindex $found 0] [lindex $found 2]]] ne [lsort [list [lindex $nets 0] [lindex $nets 2]]]} {
            error "the arm on [lindex $nets 1] joins [lindex $found 0] and [lindex $found 2] in the extraction"
        }
        return [list $index]
    }
    if {[regexp {__cap_mim} $model]} {
        set found [find_mims $lines {*}[lrange $nets 0 1]]
        if {[llength $found] != [dict get $schematic $name count]} {
            error "$name has [dict get $schematic $name count] MIM units in the schematic, [llength $found] in the extraction"
        }
        return $found
    }
    if {[regexp {__res_} $model]} {
        return [find_chain $lines {*}[lrange $nets 0 1]]
    }
    error "no patch for the model of $name"
}

proc device_name {line} {
    return [lindex [regexp -all -inline {\S+} $line] 0]
}

# the patches, each on the joined lines of the extracted switch_core

# 1 mohm rather than 0 V, because an RX shunt joined to vss would leave the bench's
# other mode a node at exactly 0 V, whose loss in dB is no number
proc short_channel {lines schematic tag} {
    set index [locate $lines $schematic XM$tag]
    lassign [lindex [device [lindex $lines $index]] 1] drain - source
    lset lines $index "[lindex $lines $index]\nRbudget_$tag $drain $source 1m"
    return $lines
}

proc remove {lines schematic names} {
    foreach name $names {
        foreach index [locate $lines $schematic $name] {
            lset lines $index "* [device_name [lindex $lines $index]] ($name) taken out by the loss budget"
        }
    }
    return $lines
}

proc ideal_capacitor {lines schematic names} {
    foreach name $names {
        lassign [dict get $schematic $name nets] top bottom
        set indices [locate $lines $schematic $name]
        foreach index $indices {
            lset lines $index "* [device_name [lindex $lines $index]] ($name) taken out by the loss budget"
        }
        lset lines [lindex $indices 0] "[lindex $lines [lindex $indices 0]]\n[string range $name 1 end] $top $bottom 1"
    }
    return $lines
}

# The DC value keeps the bias as it was (these resistors carry only leakage), and
# ac= opens each segment in the AC analysis, parasitic capacitance and all.
proc open_resistor {lines schematic names} {
    foreach name $names {
        foreach index [locate $lines $schematic $name] {
            set line [lindex $lines $index]
            lassign [device $line] - nets
            if {[regexp {_(\d+)p(\d+)(\s|$)} $line - whole fraction]} {
                set width $whole.$fraction
            } elseif {![regexp {(?i)\sw=(\S+)} $line - width]} {
                error "no width on [device_name $line]"
            }
            if {![regexp {(?i)\sl=(\S+)} $line - length]} {
                error "no length on [device_name $line]"
            }
            set value [expr {325.0 * $length / $width}]
            lset lines $index "Rbudget_[device_name $line] [join $nets] $value ac=1e15"
        }
    }
    return $lines
}

# extracted capacitors in the groups that the schematic does not have
proc capacitor_group {nets} {
    if {[lsearch -glob $nets well_*_dw] >= 0} {
        return wells
    }
    set pair [lsort $nets]
    if {$pair in {{ant vss} {tx vss} {rx vss}}} {
        return mim_bottom
    }
    if {$pair in {{ant_i tx_i} {ant_i rx_i}}} {
        return finger_coupling
    }
    return drawn_wiring
}

proc remove_capacitors {lines group} {
    set count 0
    set index 0
    foreach line $lines {
        lassign [device $line] kind nets
        if {$kind eq "capacitor" && [capacitor_group $nets] eq $group} {
            lset lines $index "* [device_name $line] ($group) taken out by the loss budget"
            incr count
        }
        incr index
    }
    if {$count == 0} {
        error "the extraction has no capacitor in $group"
    }
    return $lines
}

# A net that the patches left with capacitors only has no DC path, and ngspice
# finds no operating point, so those capacitors go too.
proc drop_floating {lines} {
    set held {}
    foreach net [ports $lines] {
        dict set held $net 1
    }
    foreach line $lines {
        lassign [device $line] kind nets
        if {$kind in {mos mim resistor other}} {
            foreach net $nets {
                dict set held $net 1
            }
        }
    }
    set index 0
    foreach line $lines {
        lassign [device $line] kind nets
        if {$kind eq "capacitor" && (![dict exists $held [lindex $nets 0]] || ![dict exists $held [lindex $nets 1]])} {
            lset lines $index "* [device_name $line] left without a device by the loss budget"
        }
        incr index
    }
    return $lines
}

# on is the series arm that carries the signal in that mode
proc arm_states {path} {
    if {$path eq "tx"} {
        return {on txs off rxs txh off rxh on}
    }
    return {on rxs off txs txh on rxh off}
}

proc ideal_arm {lines schematic states tag} {
    if {[dict get $states $tag] eq "on"} {
        return [short_channel $lines $schematic $tag]
    }
    return [remove $lines $schematic [list XM$tag]]
}

set elements {
    on_channel      {on series arm's channel}    {drain and source joined by 1 mohm, device kept}
    off_series      {off series arm}             {device taken out}
    shunt_tx        {TX shunt arm}               {channel joined when on, device taken out when off}
    shunt_rx        {RX shunt arm}               {channel joined when on, device taken out when off}
    dc_blocks       {DC blocks}                  {MIM units replaced by three 1 F ideal capacitors}
    c_sh            {C_SH}                       {MIM units replaced by a 1 F ideal capacitor}
    compensation    {compensation network}       {four branches taken out}
    r_b             {R_B}                        {open in AC, nominal value at DC}
    r_g             {R_G}                        {open in AC, nominal value at DC}
    r_body          {R_BODY}                     {open in AC, nominal value at DC}
    wiring          {top-level wire loads}       {every capacitor taken out}
    wells           {p-well and deep n-well}     {capacitors on the deep n-wells taken out}
    mim_bottom      {MIM bottom plates}          {ant, tx and rx to vss taken out}
    finger_coupling {series arms' finger metal}  {ant_i to tx_i and ant_i to rx_i taken out}
    drawn_wiring    {drawn wiring}               {every other extracted capacitor taken out}
}

proc patch_core {lines schematic element path} {
    set states [arm_states $path]
    switch $element {
        on_channel { return [short_channel $lines $schematic [dict get $states on]] }
        off_series { return [remove $lines $schematic [list XM[dict get $states off]]] }
        shunt_tx { return [ideal_arm $lines $schematic $states txh] }
        shunt_rx { return [ideal_arm $lines $schematic $states rxh] }
        dc_blocks { return [ideal_capacitor $lines $schematic {XCdc_ant XCdc_tx XCdc_rx}] }
        c_sh { return [ideal_capacitor $lines $schematic {XCsh}] }
        compensation {
            return [remove $lines $schematic {XRcomp_tx XCcomp_tx XRcomp_txa XCcomp_txa XRcomp_rx XCcomp_rx XRcomp_rxa XCcomp_rxa}]
        }
        r_b { return [open_resistor $lines $schematic {XRb_ant XRb_tx XRb_rx XRb_sh}] }
        r_g { return [open_resistor $lines $schematic {XRg_txs XRg_rxs XRg_txh XRg_rxh}] }
        r_body { return [open_resistor $lines $schematic {XRbody_txs XRbody_rxs XRbody_txh XRbody_rxh}] }
        wells - mim_bottom - finger_coupling - drawn_wiring { return [remove_capacitors $lines $element] }
        wiring - none { return $lines }
    }
    error "unknown element $element"
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# relative includes made absolute, some of them sent elsewhere
proc move_includes {text from replaced} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(\s*\.include\s+)"?([^"\s]+)"?\s*$} $line - head target]} {
            if {[dict exists $replaced $target]} {
                set target [dict get $replaced $target]
            } elseif {[file pathtype $target] ne "absolute"} {
                set target [file normalize [file join $from $target]]
            }
            set line "$head$target"
        }
        lappend result $line
    }
    return [join $result \n]
}

# One copy of the bench and netlists with the given elements ideal, for the mode
# whose loss is budgeted; returns its configuration.
proc write_variant {name elements path corner_block} {
    global root out
    set folder [file join $out $name]
    file delete -force $folder
    file mkdir $folder

    set schematic [schematic_map [read_netlist [file join $root build xschem switch_core.spice]]]
    set lines [read_netlist [file join $root build extracted switch_core_merged.spice]]
    foreach element $elements {
        set lines [patch_core $lines $schematic $element $path]
    }
    write_file [file join $folder switch_core.spice] "[join [drop_floating $lines] \n]\n"
    foreach cell {arm_driver bias_ref trim_dac bias_buffer body_bias} {
        file copy [file join $root build xschem $cell.spice] [file join $folder $cell.spice]
    }

    set wires [read_file [file join $root spice wire_loads.spice]]
    if {"wiring" in $elements} {
        set kept {}
        foreach line [split $wires \n] {
            if {![regexp {^\s*[cC]\S*\s} $line]} {
                lappend kept $line
            }
        }
        set wires [join $kept \n]
    }
    write_file [file join $folder wire_loads.spice] $wires
    set top [move_includes [read_file [file join $root spice arundo_switch.spice]] [file join $root spice] \
        [list wire_loads.spice [file join $folder wire_loads.spice]]]
    write_file [file join $folder arundo_switch.spice] $top
    set deck [move_includes [read_file [file join $root benches il.sp]] [file join $root benches] \
        [list ../spice/arundo_switch.spice [file join $folder arundo_switch.spice]]]
    write_file [file join $folder il.sp] $deck

    # signoff takes an extracted netlist only while it matches the schematic, so the
    # patched extraction stands in as switch_core's schematic, with no layout
    set relative [string range $folder [string length $root/] end]
    write_file [file join $folder budget.toml] "kind = \"models\"
kit = \"sky130\"

\[models\]
no_liberty = \"a copy of the il bench for the loss budget\"

# switch_core.spice is the patched extraction of the switch core
\[library\]
cells = \[\"switch_core\", \"arm_driver\", \"bias_ref\", \"trim_dac\", \"bias_buffer\", \"body_bias\"\]
schematic = \"$relative/{cell}.spice\"

\[\[bench\]\]
name = \"il\"
deck = \"$relative/il.sp\"
minutes = 5

$corner_block
"
    return [file join $relative budget.toml]
}

# The groups split the dissipative elements from the reactive loads, whose
# one-at-a-time shares overlap because mismatch loss goes as the square of the
# total reactance.
proc groups {path} {
    set on_shunt [expr {$path eq "rx" ? "shunt_tx" : "shunt_rx"}]
    set off_shunt [expr {$path eq "rx" ? "shunt_rx" : "shunt_tx"}]
    return [list \
        dissipative [list on_channel $on_shunt compensation r_b r_g r_body] \
        reactive [list off_series $off_shunt dc_blocks c_sh wiring wells mim_bottom finger_coupling drawn_wiring] \
        extracted {wells mim_bottom finger_coupling drawn_wiring}]
}

proc main {} {
    global root out elements
    cd $root

    # worst corner and path of the configuration
    set corners [corner_blocks {signoff/arundo.limits.toml signoff/arundo.toml}]
    set figures [run_il signoff/arundo.toml [dict keys $corners] [file join $out corners]]
    set report [list "insertion loss at every corner (dB)" [format "%-14s %8s %8s" corner tx rx]]
    dict for {corner values} $figures {
        lappend report [format "%-14s %8.4f %8.4f" $corner [dict get $values tx_loss_db] [dict get $values rx_loss_db]]
    }
    lassign [worst_loss $figures] corner worst_path worst_loss
    lappend report "worst: $worst_path at $corner, [format %.4f $worst_loss] dB" ""
    puts [join $report \n]

    # each element ideal in turn, both modes, then all of them at once

    set variants [list none {}]
    set every {}
    foreach {element - -} $elements {
        lappend variants $element [list $element]
        lappend every $element
    }
    lappend variants all $every
    set losses {}
    foreach path {rx tx} {
        foreach {name chosen} [concat $variants [groups $path]] {
            set config [write_variant ${path}_$name $chosen $path [dict get $corners $corner]]
            set result [run_il $config [list $corner] [file join $out ${path}_$name signoff]]
            dict set losses $path $name [dict get $result $corner ${path}_loss_db]

            # the unpatched copy must give the product's own figure
            set product [dict get $figures $corner ${path}_loss_db]
            if {$name eq "none" && abs([dict get $losses $path none] - $product) > 1e-4} {
                error "the unpatched copy gives [dict get $losses $path none] dB on $path, the product $product dB"
            }
        }
    }

    lappend report "loss budget at $corner (dB); the share is the loss saved by making that element ideal"
    lappend report [format "%-26s %-58s %8s %8s %8s %8s" element ideal rx_loss rx_share tx_loss tx_share]
    set sums {rx 0.0 tx 0.0}
    foreach {element title ideal} $elements {
        set row [format "%-26s %-58s" $title $ideal]
        foreach path {rx tx} {
            set loss [dict get $losses $path $element]
            set share [expr {[dict get $losses $path none] - $loss}]
            dict set sums $path [expr {[dict get $sums $path] + $share}]
            append row [format " %8.4f %8.4f" $loss $share]
        }
        lappend report $row
    }
    lappend report [format "%-85s %8.4f %17.4f" "sum of the shares" [dict get $sums rx] [dict get $sums tx]]
    lappend report [format "%-85s %8.4f %17.4f" "total (nothing ideal)" [dict get $losses rx none] [dict get $losses tx none]]
    lappend report [format "%-85s %8.4f %17.4f" "left with every element ideal" [dict get $losses rx all] [dict get $losses tx all]]
    set gaps {}
    foreach path {rx tx} {
        lappend gaps [expr {[dict get $losses $path none] - [dict get $losses $path all] - [dict get $sums $path]}]
    }
    lappend report [format "%-85s %8.4f %17.4f" "total less what is left, less the sum" {*}$gaps]
    lappend report "" "groups made ideal at once, against the sum of their members' shares"
    lappend report [format "%-26s %-58s %8s %8s %8s %8s" group members rx_share rx_sum tx_share tx_sum]
    foreach group {dissipative reactive extracted} {
        set members [dict get {
            dissipative {on channel, on shunt arm, compensation, R_B, R_G, R_BODY}
            reactive {off arms, DC blocks, C_SH, wire loads, extracted capacitors}
            extracted {wells, MIM bottom plates, finger metal, drawn wiring}
        } $group]
        set row [format "%-26s %-58s" $group $members]
        foreach path {rx tx} {
            set sum 0.0
            foreach element [dict get [groups $path] $group] {
                set sum [expr {$sum + [dict get $losses $path none] - [dict get $losses $path $element]}]
            }
            append row [format " %8.4f %8.4f" [expr {[dict get $losses $path none] - [dict get $losses $path $group]}] $sum]
        }
        lappend report $row
    }
    write_file [file join $out budget.txt] "[join $report \n]\n"
    puts [join [lrange $report [lsearch $report "loss budget at*"] end] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    main
}
