#!/usr/bin/env tclsh
# Loss budget at the worst il corner and isolation budget at the worst iso corner,
# each element made ideal in its own copy of the benches.

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build loss_budget]
source [file join $root scripts records.tcl]

# configuration's corners

proc corner_blocks {paths} {
    set blocks {}
    foreach path $paths {
        set lines [split [read_text $path] \n]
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

# figures and the names that each bench must give
set bench_names {il {tx_loss_db rx_loss_db} iso {isolation_db}}

proc run_bench {config bench corners folder} {
    file delete -force $folder
    set command [list signoff sim $config $bench --corner [join $corners ,] -j 1 --out $folder]
    if {[catch {exec {*}$command 2>@1} text]} {
        error "[join $command] failed:\n$text"
    }
    return [bench_figures $bench $text $corners]
}

# figures of every 'BENCH CORNER: name=value, ...' line that signoff sim prints
proc bench_figures {bench text corners} {
    set figures {}
    foreach corner $corners {
        if {![regexp -line "^$bench [string map {. \\.} $corner]: (.*)\$" $text - line]} {
            error "no figures of $bench at $corner:\n$text"
        }
        foreach pair [split $line ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair - name value]} {
                dict set figures $corner $name $value
            }
        }
        foreach name [dict get $::bench_names $bench] {
            if {![dict exists $figures $corner $name] || ![string is double -strict [dict get $figures $corner $name]]} {
                error "$bench at $corner gave no $name:\n$text"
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

# {corner isolation} of the least isolation
proc least_isolation {figures} {
    set least {}
    dict for {corner values} $figures {
        set isolation [dict get $values isolation_db]
        if {$least eq "" || $isolation < [lindex $least 1]} {
            set least [list $corner $isolation]
        }
    }
    return $least
}

# netlist lines with their continuations joined
proc read_netlist {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# The reduce script names the nodes of an RF net NET__TERMINAL and NET__centre
# besides the net's own name, so everything before the double underscore is the net.
proc net_of {node} {
    regsub {__.*$} $node {} net
    return $net
}

# kind and nodes of one netlist line: mos, mim, resistor, wire, capacitor, other, or nothing for a comment
proc device {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    switch -glob -nocase -- $name {
        C* { return [list capacitor [lrange $words 1 2]] }
        Rw_* { return [list wire [lrange $words 1 2]] }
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
        lassign [device $line] kind nodes
        if {$kind eq "mos" && [net_of [lindex $nodes 1]] eq $gate} {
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
        lassign [device $line] kind nodes
        if {$kind eq "mim" && [lsort [lmap node $nodes {net_of $node}]] eq [lsort [list $first $second]]} {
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
        lassign [device $line] kind nodes
        if {$kind eq "resistor"} {
            foreach node $nodes {
                dict lappend ends $node $index
            }
        } elseif {$kind in {mos mim wire other}} {
            foreach node $nodes {
                dict set taken $node 1
            }
        }
        incr index
    }
    foreach node [ports $lines] {
        dict set taken $node 1
    }

    set chains {}
    dict for {start segments} $ends {
        if {[net_of $start] ne $from} {
            continue
        }
        foreach first $segments {
            set chain [list $first]
            set node $start
            set segment $first
            while 1 {
                set node [lindex [lsearch -inline -all -exact -not [lindex [device [lindex $lines $segment]] 1] $node] 0]
                if {[net_of $node] eq $to || $node eq "" || [dict exists $taken $node] || [llength [dict get $ends $node]] != 2} {
                    break
                }
                set segment [lsearch -inline -exact -not [dict get $ends $node] $segment]
                if {$segment in $chain} {
                    break
                }
                lappend chain $segment
            }
            if {$node ne "" && [net_of $node] eq $to} {
                lappend chains $chain
            }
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
        set found [lmap node [lindex [device [lindex $lines $index]] 1] {net_of $node}]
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

# lumped wire resistor of one terminal of an RF net, PORT for the net's label
proc find_wire {lines net terminal} {
    set name Rw_${net}_$terminal
    set node [expr {$terminal eq "port" ? $net : "${net}__$terminal"}]
    set found [lsearch -all -exact [lmap line $lines {device_name $line}] $name]
    if {[llength $found] != 1} {
        error "the extraction has [llength $found] wire resistors $name, not one"
    }
    set index [lindex $found 0]
    if {$node ni [lindex [device [lindex $lines $index]] 1]} {
        error "$name does not end on $node"
    }
    return $index
}

# the patches, each on the joined lines of the reduced switch_core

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

# every unit of a group sits on the group's two terminal nodes, so the ideal capacitor does too
proc ideal_capacitor {lines schematic names} {
    foreach name $names {
        set indices [locate $lines $schematic $name]
        lassign [lindex [device [lindex $lines [lindex $indices 0]]] 1] top bottom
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
            lassign [device $line] - nodes
            if {[regexp {_(\d+)p(\d+)(\s|$)} $line - whole fraction]} {
                set width $whole.$fraction
            } elseif {![regexp {(?i)\sw=(\S+)} $line - width]} {
                error "no width on [device_name $line]"
            }
            if {![regexp {(?i)\sl=(\S+)} $line - length]} {
                error "no length on [device_name $line]"
            }
            set value [expr {325.0 * $length / $width}]
            lset lines $index "Rbudget_[device_name $line] [join $nodes] $value ac=1e15"
        }
    }
    return $lines
}

# 1 uohm, the reduce script's own short
proc ideal_wires {lines terminals} {
    foreach terminal $terminals {
        set index [find_wire $lines {*}$terminal]
        lassign [device [lindex $lines $index]] - nodes
        lset lines $index "[device_name [lindex $lines $index]] [join $nodes] 1e-6"
    }
    return $lines
}

# extracted capacitors in the groups that the schematic does not have; the DC
# blocks' bottom plates lie on ant_i, tx_i and rx_i, so they are in rf_substrate
proc capacitor_group {nodes} {
    if {[lsearch -glob $nodes well_*_dw] >= 0} {
        return wells
    }
    set pair [lsort [lmap node $nodes {net_of $node}]]
    if {[lindex $pair 1] eq "vss" && [lindex $pair 0] in {ant ant_i rx rx_i tx tx_i}} {
        return rf_substrate
    }
    if {$pair in {{ant ant_i} {tx tx_i} {rx rx_i} {sh_b vss}}} {
        return mim_across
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
        lassign [device $line] kind nodes
        if {$kind eq "capacitor" && [capacitor_group $nodes] eq $group} {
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
    foreach node [ports $lines] {
        dict set held $node 1
    }
    foreach line $lines {
        lassign [device $line] kind nodes
        if {$kind in {mos mim resistor wire other}} {
            foreach node $nodes {
                dict set held $node 1
            }
        }
    }
    set index 0
    foreach line $lines {
        lassign [device $line] kind nodes
        if {$kind eq "capacitor" && (![dict exists $held [lindex $nodes 0]] || ![dict exists $held [lindex $nodes 1]])} {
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

# lumped wires

# {net terminal} of each wire of a group; the vss label's wire is in both shunts' returns
set wire_groups {
    series_wires    {{ant port} {tx port} {rx port} {ant_i Mtxs} {ant_i Mrxs} {tx_i Mtxs} {rx_i Mrxs}}
    dc_block_wires  {{ant Cdc_ant} {ant_i Cdc_ant} {tx Cdc_tx} {tx_i Cdc_tx} {rx Cdc_rx} {rx_i Cdc_rx}}
    shunt_tx_drain  {{tx_i Mtxh}}
    shunt_tx_return {{sh_b Mtxh} {sh_b Csh} {vss Csh} {vss port}}
    shunt_rx_drain  {{rx Mrxh}}
    shunt_rx_return {{vss Mrxh} {vss port}}
}

proc wire_terminals {element} {
    if {![dict exists $::wire_groups $element]} {
        error "no wires for $element"
    }
    return [dict get $::wire_groups $element]
}

# A wire that no group holds would be left out of every share and of the copy
# with everything ideal, so a terminal added by a redrawn layout stops the script.
proc check_wires {lines} {
    set held {}
    dict for {element terminals} $::wire_groups {
        foreach terminal $terminals {
            dict set held [device_name [lindex $lines [find_wire $lines {*}$terminal]]] 1
        }
    }
    foreach line $lines {
        if {[lindex [device $line] 0] eq "wire" && ![dict exists $held [device_name $line]]} {
            error "the wire resistor [device_name $line] is in no group of the budget"
        }
    }
}

# each path from pin to pin, or from a shunt's terminal to its pin, as {net terminal} wires
set wire_paths {
    tx_series   {TX path, tx pin to ant pin, arm and port wires}   {{tx port} {tx_i Mtxs} {ant_i Mtxs} {ant port}}
    tx_blocks   {TX path, DC blocks' wires}                        {{tx Cdc_tx} {tx_i Cdc_tx} {ant_i Cdc_ant} {ant Cdc_ant}}
    rx_series   {RX path, ant pin to rx pin, arm and port wires}   {{ant port} {ant_i Mrxs} {rx_i Mrxs} {rx port}}
    rx_blocks   {RX path, DC blocks' wires}                        {{ant Cdc_ant} {ant_i Cdc_ant} {rx_i Cdc_rx} {rx Cdc_rx}}
    txh_drain   {TX shunt's drain to the tx_i centre}              {{tx_i Mtxh}}
    txh_csh     {TX shunt's source to C_SH}                        {{sh_b Mtxh} {sh_b Csh}}
    csh_vss     {C_SH to the vss pin}                              {{vss Csh} {vss port}}
    rxh_drain   {RX shunt's drain to the rx centre}                {{rx Mrxh}}
    rxh_vss     {RX shunt's source to the vss pin}                 {{vss Mrxh} {vss port}}
}

proc wire_ohms {lines terminals} {
    set sum 0.0
    foreach terminal $terminals {
        set words [regexp -all -inline {\S+} [lindex $lines [find_wire $lines {*}$terminal]]]
        set sum [expr {$sum + [lindex $words 3]}]
    }
    return $sum
}

# elements

set elements {
    on_channel      {on series arm's channel}    {drain and source terminals joined by 1 mohm, device kept}
    off_series      {off series arm}             {device taken out}
    shunt_tx        {TX shunt arm}               {channel joined by 1 mohm when on, device taken out when off}
    shunt_rx        {RX shunt arm}               {channel joined by 1 mohm when on, device taken out when off}
    dc_blocks       {DC blocks}                  {each block's MIM units replaced by a 1 F capacitor}
    c_sh            {C_SH}                       {MIM units replaced by a 1 F capacitor}
    compensation    {compensation network}       {four branches taken out}
    r_b             {R_B}                        {open in AC, nominal value at DC}
    r_g             {R_G}                        {open in AC, nominal value at DC}
    r_body          {R_BODY}                     {open in AC, nominal value at DC}
    wiring          {top-level wire loads}       {every capacitor taken out}
    wells           {p-well and deep n-well}     {capacitors on the deep n-wells taken out}
    rf_substrate    {RF nets to substrate}       {ant, ant_i, tx, tx_i, rx and rx_i to vss taken out}
    mim_across      {across the MIM groups}      {ant to ant_i, tx to tx_i, rx to rx_i, sh_b to vss taken out}
    finger_coupling {across the series arms}     {ant_i to tx_i and ant_i to rx_i taken out}
    drawn_wiring    {other drawn capacitance}    {every other extracted capacitor taken out}
    series_wires    {series path wires}          {port and series arm terminal wires at 1 uohm}
    dc_block_wires  {DC blocks' wires}           {both terminal wires of every DC block at 1 uohm}
    shunt_tx_drain  {TX shunt's drain wire}      {Rw_tx_i_Mtxh at 1 uohm}
    shunt_tx_return {TX shunt's ground return}   {sh_b wires, Rw_vss_Csh and Rw_vss_port at 1 uohm}
    shunt_rx_drain  {RX shunt's drain wire}      {Rw_rx_Mrxh at 1 uohm}
    shunt_rx_return {RX shunt's ground return}   {Rw_vss_Mrxh and Rw_vss_port at 1 uohm}
}

# the only elements whose ideal form follows the mode; a copy without them serves both paths
set mode_elements {on_channel off_series shunt_tx shunt_rx}

proc element_names {} {
    lmap {element - -} $::elements {set element}
}

proc patch_core {lines schematic element path} {
    set states [arm_states $path]
    if {[dict exists $::wire_groups $element]} {
        return [ideal_wires $lines [wire_terminals $element]]
    }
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
        wells - rf_substrate - mim_across - finger_coupling - drawn_wiring { return [remove_capacitors $lines $element] }
        wiring { return $lines }
    }
    error "unknown element $element"
}

# sets made ideal at once

# The dissipative and reactive groups are split because the reactive loads' one-at-a-time
# shares overlap: mismatch loss goes as the square of the total reactance.
proc loss_groups {path} {
    set on_shunt [expr {$path eq "rx" ? "shunt_tx" : "shunt_rx"}]
    set off_shunt [expr {$path eq "rx" ? "shunt_rx" : "shunt_tx"}]
    set wires [dict keys $::wire_groups]
    return [list \
        dissipative [list on_channel $on_shunt compensation r_b r_g r_body {*}$wires] \
        reactive [list off_series $off_shunt dc_blocks c_sh wiring wells rf_substrate mim_across finger_coupling drawn_wiring] \
        extracted {wells rf_substrate mim_across finger_coupling drawn_wiring} \
        wires $wires \
        series_path {series_wires dc_block_wires}]
}

set group_titles {
    dissipative {on channel and shunt, compensation, R_B, R_G, R_BODY, wires}
    reactive    {off arms, DC blocks, C_SH, wire loads, extracted capacitors}
    extracted   {wells, RF nets to substrate, across MIMs and arms, other drawn}
    wires       {every lumped wire resistor}
    series_path {series path wires and DC blocks' wires}
}

# isolation TX to RX is a figure of transmit mode, so its sets take the transmit states
set isolation_groups {
    shunt_path     {shunt_rx shunt_rx_drain shunt_rx_return}
    shunt_and_arm  {shunt_rx shunt_rx_drain shunt_rx_return off_series}
}

set isolation_titles {
    shunt_path     {RX shunt with its wires}     {the three RX shunt rows at once}
    shunt_and_arm  {and the off RX series arm}   {the three RX shunt rows and the off series arm at once}
}

# name -> elements of every set on one path, none first
proc loss_sets {path} {
    set sets [dict create none {}]
    foreach element [element_names] {
        dict set sets $element [list $element]
    }
    dict set sets all [element_names]
    return [dict merge $sets [loss_groups $path]]
}

proc isolation_sets {} {
    set sets [dict create none {}]
    foreach element [element_names] {
        dict set sets $element [list $element]
    }
    return [dict merge $sets $::isolation_groups]
}

proc copy_name {name chosen path} {
    foreach element $chosen {
        if {$element in $::mode_elements} {
            return ${path}_$name
        }
    }
    return $name
}

# copy name -> {elements path benches}: one copy for each set, and one for each path
# only where the set holds an element that follows the mode
proc plan_copies {} {
    set copies [dict create]
    foreach path {rx tx} {
        dict for {name chosen} [loss_sets $path] {
            set copy [copy_name $name $chosen $path]
            if {![dict exists $copies $copy]} {
                dict set copies $copy [dict create elements $chosen path $path benches il]
            }
        }
    }
    dict for {name chosen} [isolation_sets] {
        set copy [copy_name $name $chosen tx]
        if {[dict exists $copies $copy]} {
            dict with copies $copy {
                lappend benches iso
            }
        } else {
            dict set copies $copy [dict create elements $chosen path tx benches iso]
        }
    }
    return $copies
}

# copies on disk

proc write_file {path text} {
    file mkdir [file dirname $path]
    write_text $path $text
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

# One copy of the benches and netlists with the given elements ideal, the arms in
# the states of the path's mode; returns its configuration.
proc write_variant {name benches elements path corner_blocks} {
    global root out
    set folder [file join $out $name]
    file delete -force $folder
    file mkdir $folder

    set schematic [schematic_map [read_netlist [file join $root build xschem switch_core.spice]]]
    set lines [read_netlist [file join $root build extracted switch_core_reduced.spice]]
    check_wires $lines
    foreach element $elements {
        set lines [patch_core $lines $schematic $element $path]
    }
    write_file [file join $folder switch_core.spice] "[join [drop_floating $lines] \n]\n"
    foreach cell {arm_driver boost_driver gate_boost bias_ref trim_dac bias_buffer body_bias} {
        file copy [file join $root build xschem $cell.spice] [file join $folder $cell.spice]
    }

    set wires [read_text [file join $root spice wire_loads.spice]]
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
    set top [move_includes [read_text [file join $root spice arundo_switch.spice]] [file join $root spice] \
        [list wire_loads.spice [file join $folder wire_loads.spice]]]
    write_file [file join $folder arundo_switch.spice] $top

    set relative [string range $folder [string length $root/] end]
    set bench_blocks {}
    foreach bench $benches {
        set deck [move_includes [read_text [file join $root benches $bench.sp]] [file join $root benches] \
            [list ../spice/arundo_switch.spice [file join $folder arundo_switch.spice]]]
        write_file [file join $folder $bench.sp] $deck
        append bench_blocks "\[\[bench\]\]\nname = \"$bench\"\ndeck = \"$relative/$bench.sp\"\nminutes = 5\n\n"
    }

    # signoff takes an extracted netlist only while it matches the schematic, so the
    # patched netlist stands in as switch_core's schematic, with no layout
    write_file [file join $folder budget.toml] "kind = \"models\"
kit = \"sky130\"

\[models\]
no_liberty = \"a copy of the [join $benches { and }] benches for the loss budget\"

# switch_core.spice is the patched reduced netlist of the switch core
\[library\]
cells = \[\"switch_core\", \"arm_driver\", \"boost_driver\", \"gate_boost\", \"bias_ref\", \"trim_dac\", \"bias_buffer\", \"body_bias\"\]
schematic = \"$relative/{cell}.spice\"

$bench_blocks[join [lsort -unique $corner_blocks] \n\n]
"
    return [file join $relative budget.toml]
}

# report

proc share_row {title ideal values} {
    set row [format "%-26s %-62s" $title $ideal]
    foreach value $values {
        append row [format " %8.4f" $value]
    }
    return $row
}

proc main {} {
    global root out elements group_titles isolation_titles wire_paths
    cd $root
    set commit [run_commit $root doc/loss_budget.rst]
    set started [clock seconds]
    file delete -force $out
    file mkdir $out

    # worst corners of the configuration
    set corners [corner_blocks {signoff/arundo.limits.toml signoff/arundo.toml}]
    set losses [run_bench signoff/arundo.toml il [dict keys $corners] [file join $out corners_il]]
    set isolations [run_bench signoff/arundo.toml iso [dict keys $corners] [file join $out corners_iso]]
    set report [list "run on commit $commit" "" "loss and isolation at every corner (dB)" \
        [format "%-14s %8s %8s %9s" corner tx rx isolation]]
    dict for {corner values} $losses {
        lappend report [format "%-14s %8.4f %8.4f %9.3f" $corner [dict get $values tx_loss_db] \
            [dict get $values rx_loss_db] [dict get $isolations $corner isolation_db]]
    }
    lassign [worst_loss $losses] corner worst_path worst_loss
    lassign [least_isolation $isolations] iso_corner least
    lappend report "worst loss: $worst_path at $corner, [format %.4f $worst_loss] dB" \
        "least isolation: $iso_corner, [format %.3f $least] dB" ""
    puts [join $report \n]
    set bench_corners [dict create il $corner iso $iso_corner]

    # copies, one signoff run at a time
    set copies [plan_copies]
    set figures {}
    set runs 0
    dict for {copy plan} $copies {
        set benches [dict get $plan benches]
        set blocks [lmap bench $benches {dict get $corners [dict get $bench_corners $bench]}]
        set config [write_variant $copy $benches [dict get $plan elements] [dict get $plan path] $blocks]
        foreach bench $benches {
            set at [dict get $bench_corners $bench]
            set result [run_bench $config $bench [list $at] [file join $out $copy signoff_$bench]]
            dict set figures $copy $bench [dict get $result $at]
            incr runs
        }
    }

    # the unpatched copy must give the product's own figures
    foreach {bench name product} [list il rx_loss_db [dict get $losses $corner rx_loss_db] \
            il tx_loss_db [dict get $losses $corner tx_loss_db] \
            iso isolation_db [dict get $isolations $iso_corner isolation_db]] {
        set copied [dict get $figures none $bench $name]
        if {abs($copied - $product) > 1e-4} {
            error "the unpatched copy gives $name $copied dB, the product $product dB"
        }
    }

    set loss {apply {{figures name chosen path} {
        dict get $figures [copy_name $name $chosen $path] il ${path}_loss_db
    }}}
    set rx_sets [loss_sets rx]
    set tx_sets [loss_sets tx]
    set rx_none [{*}$loss $figures none {} rx]
    set tx_none [{*}$loss $figures none {} tx]

    lappend report "loss budget at $corner (dB); a share is the loss saved by making that element ideal"
    lappend report [format "%-26s %-62s %8s %8s %8s %8s" element ideal rx_loss rx_share tx_loss tx_share]
    set rx_sum 0.0
    set tx_sum 0.0
    foreach {element title ideal} $elements {
        set rx [{*}$loss $figures $element [dict get $rx_sets $element] rx]
        set tx [{*}$loss $figures $element [dict get $tx_sets $element] tx]
        set rx_sum [expr {$rx_sum + $rx_none - $rx}]
        set tx_sum [expr {$tx_sum + $tx_none - $tx}]
        lappend report [share_row $title $ideal [list $rx [expr {$rx_none - $rx}] $tx [expr {$tx_none - $tx}]]]
    }
    set rx_all [{*}$loss $figures all [dict get $rx_sets all] rx]
    set tx_all [{*}$loss $figures all [dict get $tx_sets all] tx]
    lappend report [format "%-98s %8.4f %17.4f" "sum of the shares" $rx_sum $tx_sum]
    lappend report [format "%-89s %8.4f %17.4f" "total (nothing ideal)" $rx_none $tx_none]
    lappend report [format "%-89s %8.4f %17.4f" "left with every element ideal" $rx_all $tx_all]
    lappend report [format "%-98s %8.4f %17.4f" "total less what is left, less the sum" \
        [expr {$rx_none - $rx_all - $rx_sum}] [expr {$tx_none - $tx_all - $tx_sum}]]

    lappend report "" "groups made ideal at once, against the sum of their members' shares"
    lappend report [format "%-26s %-62s %8s %8s %8s %8s" group members rx_share rx_sum tx_share tx_sum]
    foreach {group members} $group_titles {
        set values {}
        foreach path {rx tx} sets [list $rx_sets $tx_sets] none [list $rx_none $tx_none] {
            set sum 0.0
            foreach element [dict get $sets $group] {
                set sum [expr {$sum + $none - [{*}$loss $figures $element [list $element] $path]}]
            }
            lappend values [expr {$none - [{*}$loss $figures $group [dict get $sets $group] $path]}] $sum
        }
        lappend report [share_row $group $members $values]
    }

    set lines [read_netlist [file join $root build extracted switch_core_reduced.spice]]
    lappend report "" "wire resistance of each path in the reduced netlist (ohm)"
    foreach {path title terminals} $wire_paths {
        lappend report [format "%-60s %8.3f" $title [wire_ohms $lines $terminals]]
    }

    set iso_none [dict get $figures none iso isolation_db]
    lappend report "" "isolation budget at $iso_corner (dB), transmit mode; a share is the isolation gained by making that element ideal"
    lappend report [format "%-26s %-62s %9s %8s" element ideal isolation share]
    set rows $elements
    foreach {group title ideal} $isolation_titles {
        lappend rows $group $title $ideal
    }
    set iso_sets [isolation_sets]
    foreach {element title ideal} $rows {
        set isolation [dict get $figures [copy_name $element [dict get $iso_sets $element] tx] iso isolation_db]
        lappend report [format "%-26s %-62s %9.3f %8.3f" $title $ideal $isolation [expr {$isolation - $iso_none}]]
    }
    lappend report [format "%-89s %9.3f" "isolation (nothing ideal)" $iso_none]
    lappend report "" "[dict size $copies] copies, $runs copy runs and [expr {2 * [dict size $corners]}] corner runs\
        in [expr {[clock seconds] - $started}] s, one at a time"

    write_file [file join $out budget.txt] "[join $report \n]\n"
    puts [join [lrange $report [lsearch $report "loss budget at*"] end] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv]} {
        puts stderr "usage: loss_budget.tcl"
        exit 2
    }
    if {[catch {main} message]} {
        puts stderr "loss_budget: $message"
        exit 1
    }
}
