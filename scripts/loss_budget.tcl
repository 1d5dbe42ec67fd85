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

proc find_instance {lines name} {
    set index [lsearch -regexp -nocase $lines "^$name\\s"]
    if {$index < 0} {
        error "switch_core has no instance $name"
    }
    return $index
}

# the patches, each on the joined lines of switch_core

# 1 mohm rather than 0 V, because an RX shunt joined to vss would leave the bench's
# other mode a node at exactly 0 V, whose loss in dB is no number
proc short_channel {lines tag} {
    set index [find_instance $lines XM$tag]
    lassign [lindex $lines $index] - drain - source
    lset lines $index "[lindex $lines $index]\nRbudget_$tag $drain $source 1m"
    return $lines
}

proc remove {lines names} {
    foreach name $names {
        set index [find_instance $lines $name]
        lset lines $index "* $name taken out by the loss budget"
    }
    return $lines
}

proc ideal_capacitor {lines names} {
    foreach name $names {
        set index [find_instance $lines $name]
        lassign [lindex $lines $index] - top bottom
        lset lines $index "[string range $name 1 end] $top $bottom 1"
    }
    return $lines
}

# The DC value keeps the bias as it was (these resistors carry only leakage), and
# ac= opens the resistor in the AC analysis, parasitic capacitance and all.
proc open_resistor {lines names} {
    foreach name $names {
        set index [find_instance $lines $name]
        set line [lindex $lines $index]
        lassign $line - plus minus
        if {![regexp {(?i)\sW=(\S+)} $line - width] || ![regexp {(?i)\sL=(\S+)} $line - length]} {
            error "no W and L on $name"
        }
        set value [expr {325.0 * $length / $width}]
        lset lines $index "[string range $name 1 end] $plus $minus $value ac=1e15"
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

proc ideal_arm {lines states tag} {
    if {[dict get $states $tag] eq "on"} {
        return [short_channel $lines $tag]
    }
    return [remove $lines [list XM$tag]]
}

set elements {
    on_channel   {on series arm's channel}  {drain and source joined by 1 mohm, device kept}
    off_series   {off series arm}           {device taken out}
    shunt_tx     {TX shunt arm}             {channel joined when on, device taken out when off}
    shunt_rx     {RX shunt arm}             {channel joined when on, device taken out when off}
    dc_blocks    {DC blocks}                {three 1 F ideal capacitors}
    c_sh         {C_SH}                     {a 1 F ideal capacitor}
    compensation {compensation network}     {four branches taken out}
    r_b          {R_B}                      {open in AC, nominal value at DC}
    r_g          {R_G}                      {open in AC, nominal value at DC}
    r_body       {R_BODY}                   {open in AC, nominal value at DC}
    wiring       {top-level wire loads}     {every capacitor taken out}
}

proc patch_core {lines element path} {
    set states [arm_states $path]
    switch $element {
        on_channel { return [short_channel $lines [dict get $states on]] }
        off_series { return [remove $lines [list XM[dict get $states off]]] }
        shunt_tx { return [ideal_arm $lines $states txh] }
        shunt_rx { return [ideal_arm $lines $states rxh] }
        dc_blocks { return [ideal_capacitor $lines {XCdc_ant XCdc_tx XCdc_rx}] }
        c_sh { return [ideal_capacitor $lines {XCsh}] }
        compensation {
            return [remove $lines {XRcomp_tx XCcomp_tx XRcomp_txa XCcomp_txa XRcomp_rx XCcomp_rx XRcomp_rxa XCcomp_rxa}]
        }
        r_b { return [open_resistor $lines {XRb_ant XRb_tx XRb_rx XRb_sh}] }
        r_g { return [open_resistor $lines {XRg_txs XRg_rxs XRg_txh XRg_rxh}] }
        r_body { return [open_resistor $lines {XRbody_txs XRbody_rxs XRbody_txh XRbody_rxh}] }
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

    set lines [read_netlist [file join $root build xschem switch_core.spice]]
    foreach element $elements {
        set lines [patch_core $lines $element $path]
    }
    write_file [file join $folder switch_core.spice] "[join $lines \n]\n"
    foreach cell {arm_driver bias_ref trim_dac bias_buffer} {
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

    set relative [string range $folder [string length $root/] end]
    write_file [file join $folder budget.toml] "kind = \"models\"
kit = \"sky130\"

\[models\]
no_liberty = \"a copy of the il bench for the loss budget\"

\[library\]
cells = \[\"switch_core\", \"arm_driver\", \"bias_ref\", \"trim_dac\", \"bias_buffer\"\]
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
        reactive [list off_series $off_shunt dc_blocks c_sh wiring]]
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
        }
    }

    # the unpatched copy must give the product's own figure
    foreach path {rx tx} {
        set copy [dict get $losses $path none]
        set product [dict get $figures $corner ${path}_loss_db]
        if {abs($copy - $product) > 1e-4} {
            error "the unpatched copy gives $copy dB on $path, the product $product dB"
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
    foreach title {{p-well and deep n-well} {drawn wiring}} {
        lappend report [format "%-26s %-58s %8s %8s %8s %8s" $title "from the extracted core, not in the schematic" - - - -]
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
    foreach group {dissipative reactive} {
        set members [dict get {
            dissipative {on channel, on shunt arm, compensation, R_B, R_G, R_BODY}
            reactive {off series and shunt arms, DC blocks, C_SH, wire loads}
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
