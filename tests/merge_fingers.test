package require tcltest
namespace import ::tcltest::test

source [file join $::project_root scripts merge_fingers.tcl]
set case [file join $::project_root tests cases merge_fingers_case.spice]

proc device {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    error "no $name"
}

proc value {line key} {
    foreach word $line {
        if {[regexp "^$key=(.*)\$" $word -> value]} {
            return $value
        }
    }
    error "no $key in $line"
}

test merge-1 {three fingers become one device with their widths summed} {
    set line [device [merge [read_lines $case]] X0]
    list [lrange $line 1 5] [value $line w] [value $line nf] [value $line l]
} {{a g1 b body sky130_fd_pr__nfet_01v8} 15 3 0.15}

test merge-2 {each junction's area goes to the net it sits on} {
    set line [device [merge [read_lines $case]] X0]
    list [value $line ad] [value $line as] [value $line pd] [value $line ps]
} {2.2 2.5 15.7 16}

test merge-3 {a finger on another gate stays apart, and resistors and wiring are copied} {
    set lines [merge [read_lines $case]]
    list [llength [lsearch -all -regexp $lines {^X}]] [value [device $lines X3] nf] \
        [device $lines X4] [device $lines C0]
} {3 1 {X4 g1 g2 vss sky130_fd_pr__res_high_po_1p41 l=12.16} {C0 a vss 1.5e-14}}

test merge-4 {the merged devices close their own subcircuit} {
    lindex [lsearch -all -inline -not -exact [merge [read_lines $case]] ""] end
} {.ends pair}

test merge-5 {a size that is not a number fails} -body {
    merge [list ".subckt x a b" "X0 a g b b sky130_fd_pr__nfet_01v8 w=5u l=0.15" ".ends x"]
} -returnCodes error -match glob -result {parameter w is not a number*}

test merge-6 {a transistor without its length fails} -body {
    merge [list ".subckt x a b" "X0 a g b b sky130_fd_pr__nfet_01v8 w=5" ".ends x"]
} -returnCodes error -match glob -result {transistor without l*}

test merge-7 {a netlist cut inside its subcircuit fails} -body {
    merge [list ".subckt x a b" "X0 a g b b sky130_fd_pr__nfet_01v8 w=5 l=0.15"]
} -returnCodes error -result {netlist ends inside a subcircuit}

test merge-8 {a missing file fails} -body {
    read_lines [file join $::project_root tests cases no_such_netlist.spice]
} -returnCodes error -match glob -result {couldn't open*}

