package require tcltest
namespace import ::tcltest::test

source [file join $::project_root scripts reduce_core.tcl]
set reduce::rf_nets {tx vss}
set case [file join $::project_root tests cases reduce_core_case.spice]
set schematic_case [file join $::project_root tests cases reduce_core_schematic.spice]

proc reduce_case {} {
    set target [file join [::tcltest::temporaryDirectory] reduce_core_case.spice]
    reduce::run $::case $::schematic_case $target
    set channel [open $target]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

proc resistances {} {
    set schematic [reduce::read_subckt [read_lines $::schematic_case]]
    set subckt [reduce::read_subckt [read_lines $::case] arm]
    set map [reduce::nets $subckt]
    set owners [reduce::match $subckt $schematic $map]
    set terminals [reduce::terminals $subckt $schematic $map $owners]
    set work [file join [::tcltest::temporaryDirectory] reduce_core_solve]
    return [list $terminals [reduce::solve $subckt $schematic $map $owners $terminals $work]]
}

proc rounded {values} {
    dict map {key value} $values {format %.4f $value}
}

proc line {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    error "no $name"
}

test reduce-1 {pieces joined by wires become nets named after their port or label} {
    set map [reduce::nets [reduce::read_subckt [read_lines $case] arm]]
    lmap node {tx__drain1 g__fingers vss__plate body} {dict get $map $node}
} {tx g vss body}

test reduce-2 {terminals are the port, the fingers' group and the MIM plate} {
    lassign [resistances] terminals
    dict get $terminals tx
} {port tx Msh {tx__drain0 tx__drain1} Cblock tx__plate}

test reduce-3 {the DC solve gives the resistance between every pair of terminals} {
    lassign [resistances] - solved
    list [rounded [dict get $solved pairs tx]] [rounded [dict get $solved pairs vss]]
} {{{port Msh} 4.0000 {port Cblock} 7.0000 {Msh Cblock} 7.0000} {{port Msh} 14.0000 {port Cblock} 11.0000 {Msh Cblock} 5.0000}}

test reduce-4 {the straps of an arm are solved from label to label with every finger shorted} {
    lassign [resistances] - solved
    lassign [dict get $solved straps Msh] drain source value
    list $drain $source [format %.4f $value]
} {tx vss 18.1600}

test reduce-5 {three terminals give their star exactly} {
    rounded [reduce::star {port Msh Cblock} {{port Msh} 14 {port Cblock} 11 {Msh Cblock} 5}]
} {port 10.0000 Msh 4.0000 Cblock 1.0000}

test reduce-6 {four terminals of a true star are fitted exactly, two are split evenly} {
    set pairs {}
    set star {a 1 b 2 c 3 d 4}
    foreach {first second} {a b a c a d b c b d c d} {
        dict set pairs [list $first $second] [expr {[dict get $star $first] + [dict get $star $second]}]
    }
    list [rounded [reduce::star {a b c d} $pairs]] [rounded [reduce::star {a b} {{a b} 3}]]
} {{a 1.0000 b 2.0000 c 3.0000 d 4.0000} {a 1.5000 b 1.5000}}

# with a at zero, b and c minimise (b - 1)^2 + (c - 1)^2 + (b + c - 4)^2 / 16
test reduce-7 {a fit that would need a negative resistor holds it at zero and fits the rest} {
    rounded [reduce::star {a b c} {{a b} 1 {a c} 1 {b c} 4}]
} {a 0.0000 b 1.1111 c 1.1111}

test reduce-8 {the reduced netlist keeps the schematic's name and port order, fingers merged} {
    set lines [reduce_case]
    list [lindex $lines 1] [line $lines X0] [line $lines X2] [line $lines X3] [lindex $lines end]
} {{.subckt arm tx g body vss} {X0 tx__Msh g vss__Msh body sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.6 as=1.8 pd=10.6 ps=10.8} {X2 tx__Cblock vss__Cblock sky130_fd_pr__cap_mim_m3_1 l=30 w=30} {X3 g body vss__centre sky130_fd_pr__res_high_po_1p41 l=12.16} {.ends arm}}

test reduce-9 {each terminal hangs on its net's centre by its star resistor} {
    lsearch -all -inline -glob [reduce_case] Rw*
} {{Rw_tx_port tx tx__centre 2} {Rw_tx_Msh tx__Msh tx__centre 2} {Rw_tx_Cblock tx__Cblock tx__centre 5} {Rw_vss_port vss vss__centre 10} {Rw_vss_Msh vss__Msh vss__centre 4} {Rw_vss_Cblock vss__Cblock vss__centre 1}}

test reduce-10 {capacitors go to the centre or stay on a port's label, and those within a net go} {
    lsearch -all -inline -glob [reduce_case] C*
} {{C0 tx__centre vss 2e-15} {C1 tx vss 1e-15} {C2 g vss__centre 1e-15}}

test reduce-11 {a finger that matches no schematic transistor fails} -body {
    set subckt [reduce::read_subckt [list ".subckt arm vss g tx body" \
        "X0 tx g vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15" ".ends arm"]]
    set schematic [reduce::read_subckt [read_lines $schematic_case]]
    reduce::match $subckt $schematic [reduce::nets $subckt]
} -returnCodes error -result {X0 on tx g vss vss matches 0 schematic instances}

test reduce-12 {two ports joined by wires fail} -body {
    reduce::nets [reduce::read_subckt [list ".subckt arm tx vss" "Rw0 tx vss 1" ".ends arm"]]
} -returnCodes error -result {ports tx and vss are joined by wires}

test reduce-13 {a line of an unknown kind fails} -body {
    reduce::read_subckt [list ".subckt arm tx vss" "L1 tx vss 1n" ".ends arm"]
} -returnCodes error -result {unparsed line: L1 tx vss 1n}

test reduce-14 {an RF net missing from the extraction fails} -body {
    set reduce::rf_nets {tx vss ant}
    lassign [resistances] terminals
} -cleanup {
    set reduce::rf_nets {tx vss}
} -returnCodes error -result {no net ant in the extraction}

foreach name {reduce_core_case.spice reduce_core_case_wires reduce_core_solve} {
    file delete -force [file join [::tcltest::temporaryDirectory] $name]
}
