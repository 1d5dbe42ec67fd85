package require tcltest
namespace import ::tcltest::test
source [file join $::project_root scripts loss_budget.tcl]

# a few lines of switch_core as xschem writes them, the map to the extracted case
set schematic_text {.subckt switch_core ant tx rx g_txs g_rxs g_txh g_rxh b_txs b_rxs b_txh vb vdd vss
XRg_txs gate_txs g_txs vss sky130_fd_pr__res_high_po W=1.41 L=12 mult=1 m=1
XMtxs tx_i gate_txs ant_i body_txs sky130_fd_pr__nfet_01v8 L=0.15 W=1000 nf=200 ad=145 as=146.45
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMrxs rx_i gate_rxs ant_i body_rxs sky130_fd_pr__nfet_01v8 L=0.15 W=1000 nf=200
XMtxh tx_i gate_txh sh_b body_txh sky130_fd_pr__nfet_01v8 L=0.15 W=300 nf=60
XMrxh rx gate_rxh vss body_rxh sky130_fd_pr__nfet_01v8 L=0.15 W=300 nf=60
XCdc_ant ant_i ant sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2 m=2
XCdc_tx tx_i tx sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2 m=2
XRb_ant ant_i vb vss sky130_fd_pr__res_high_po W=1.41 L=52.8 mult=1 m=1
XRb_tx tx_i vb vss sky130_fd_pr__res_high_po W=1.41 L=35.2 mult=1 m=1
XRb_rx rx_i vb vss sky130_fd_pr__res_high_po W=1.41 L=88 mult=1 m=1
.ends}

proc read_text {text} {
    set path [file join [::tcltest::temporaryDirectory] schematic_[pid].spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set lines [read_netlist $path]
    file delete $path
    return $lines
}

set schematic [schematic_map [read_text $schematic_text]]
set case [file join $::project_root tests cases loss_budget_extracted.spice]

proc core_lines {} {
    read_netlist $::case
}

proc added {before after} {
    lmap line [split [join $after \n] \n] {
        if {$line in [split [join $before \n] \n]} continue
        set line
    }
}

proc names {lines indices} {
    lmap index $indices {device_name [lindex $lines $index]}
}

test netlist-continuation {a continuation line joins the line above} -body {
    set lines [core_lines]
    list [llength $lines] [string match "*ps=1087.16" [lsearch -inline $lines X0*]]
} -result {26 1}

test schematic-map {each schematic instance keeps its nets and unit count} -body {
    list [dict get $schematic XMtxs nets] [dict get $schematic XCdc_ant count] [dict get $schematic XRb_ant nets]
} -result {{tx_i gate_txs ant_i body_txs} 2 {ant_i vb vss}}

test arm-by-gate {an arm is found by its gate net, whatever Magic called it} -body {
    set lines [core_lines]
    names $lines [locate $lines $schematic XMtxs]
} -result X5

test mims-by-nets {every MIM unit between the two nets belongs to the DC block} -body {
    set lines [core_lines]
    names $lines [locate $lines $schematic XCdc_ant]
} -result {X3 X76}

test chain-by-nets {a resistor is the chain of segments between its two nets} -body {
    set lines [core_lines]
    list [names $lines [locate $lines $schematic XRb_ant]] [names $lines [locate $lines $schematic XRb_tx]] \
        [names $lines [locate $lines $schematic XRg_txs]]
} -result {{X207 X599 X359} {X594 X493} X560}

test channel-receive {in receive mode the RX series arm is shorted} -body {
    set lines [core_lines]
    added $lines [patch_core $lines $schematic on_channel rx]
} -result {{Rbudget_rxs rx_i ant_i 1m}}

test channel-transmit {in transmit mode the TX series arm is shorted} -body {
    set lines [core_lines]
    added $lines [patch_core $lines $schematic on_channel tx]
} -result {{Rbudget_txs ant_i tx_i 1m}}

test shunt-states {the TX shunt is shorted in receive mode and taken out in transmit mode} -body {
    set lines [core_lines]
    list [added $lines [patch_core $lines $schematic shunt_tx rx]] [added $lines [patch_core $lines $schematic shunt_tx tx]]
} -result {{{Rbudget_txh tx_i sh_b 1m}} {{* X1 (XMtxh) taken out by the loss budget}}}

test off-series {the off series arm of receive mode is the TX arm} -body {
    set lines [core_lines]
    added $lines [patch_core $lines $schematic off_series rx]
} -result {{* X5 (XMtxs) taken out by the loss budget}}

test ideal-capacitor {a DC block's units become one 1 F capacitor between the same nets} -body {
    set lines [core_lines]
    added $lines [ideal_capacitor $lines $schematic XCdc_ant]
} -result {{* X3 (XCdc_ant) taken out by the loss budget} {Cdc_ant ant_i ant 1} {* X76 (XCdc_ant) taken out by the loss budget}}

test open-resistor {each segment of R_B keeps 325 ohm/sq at DC and opens in AC} -body {
    set lines [core_lines]
    lmap line [added $lines [open_resistor $lines $schematic XRb_tx]] {
        lassign $line name plus minus value ac
        list $name $plus $minus [format %.1f $value] $ac
    }
} -result {{Rbudget_X594 net_n78_705_46_6 tx_i 4056.7 ac=1e15} {Rbudget_X493 vb net_n78_705_46_6 4056.7 ac=1e15}}

test capacitor-groups {each extracted capacitor falls in exactly one group} -body {
    set lines [core_lines]
    lmap group {wells mim_bottom finger_coupling drawn_wiring} {
        lmap line [added $lines [remove_capacitors $lines $group]] {lindex $line 1}
    }
} -result {{Cw22 Cw23} Cw4 {Cw17 Cw20} {Cw0 Cw30 Cw31}}

test floating-nets {capacitors of a chain taken out go with it} -body {
    set lines [core_lines]
    set lines [remove $lines $schematic XRb_ant]
    lmap line [added $lines [drop_floating $lines]] {lindex $line 1}
} -result {Cw30 Cw31}

test floating-none {the unpatched extraction loses nothing} -body {
    set lines [core_lines]
    added $lines [drop_floating $lines]
} -result {}

test missing-arm {an arm that is not in the extraction fails} -body {
    set lines [lsearch -all -inline -not [core_lines] X5*]
    patch_core $lines $schematic on_channel tx
} -returnCodes error -result {the extraction has 0 transistors with gate gate_txs, not one}

test missing-mim {a DC block that is not in the extraction fails} -body {
    ideal_capacitor [core_lines] $schematic XCdc_tx
} -returnCodes error -result {the extraction has no MIM between tx_i and tx}

test missing-resistor {a resistor that is not in the extraction fails} -body {
    open_resistor [core_lines] $schematic XRb_rx
} -returnCodes error -result {the extraction has 0 resistors from rx_i to vb, not one}

test broken-chain {a chain with a segment missing fails} -body {
    remove [lsearch -all -inline -not [core_lines] X599*] $schematic XRb_ant
} -returnCodes error -result {the extraction has 0 resistors from ant_i to vb, not one}

test unit-count {a DC block with fewer units than the schematic fails} -body {
    set lines [lsearch -all -inline -not [core_lines] X76*]
    ideal_capacitor $lines $schematic XCdc_ant
} -returnCodes error -result {XCdc_ant has 2 MIM units in the schematic, 1 in the extraction}

test missing-instance {an instance that the schematic lacks fails} -body {
    remove [core_lines] $schematic XMtxs_old
} -returnCodes error -result {the schematic has no instance XMtxs_old}

test missing-group {a capacitor group with no member fails} -body {
    remove_capacitors [lsearch -all -inline -not [core_lines] Cw4*] mim_bottom
} -returnCodes error -result {the extraction has no capacitor in mim_bottom}

test unknown-line {a netlist line of no known kind fails} -body {
    drop_floating [linsert [core_lines] 3 "D1 ant_i vss sky130_fd_pr__diode_pw2nd_05v5 area=1"]
} -returnCodes error -result {a netlist line of no known kind: D1 ant_i vss sky130_fd_pr__diode_pw2nd_05v5 area=1}

test worst-receive {receive worse than transmit, at the second corner} -body {
    worst_loss {tt {tx_loss_db 0.75 rx_loss_db 0.79} ss_res_low {tx_loss_db 1.27 rx_loss_db 1.35}}
} -result {ss_res_low rx 1.35}

test worst-transmit {transmit worse than receive, at the first corner} -body {
    worst_loss {ss_res_low {tx_loss_db 1.35 rx_loss_db 1.27} tt {tx_loss_db 0.79 rx_loss_db 0.75}}
} -result {ss_res_low tx 1.35}

set printed "il tt: trim_code=8, tx_loss_db=0.7494, rx_loss_db=0.79266
il ss_res_low: trim_code=8, tx_loss_db=1.2676, rx_loss_db=1.347
row insertion_loss_tx, met on the schematic: 1.26764 dB (at most 1.8) at ss_res_low"

test figures-read {each corner's line gives its own figures} -body {
    set figures [il_figures $printed {tt ss_res_low}]
    list [dict get $figures tt rx_loss_db] [dict get $figures ss_res_low tx_loss_db]
} -result {0.79266 1.2676}

test figures-missing-corner {a corner that printed nothing fails} -body {
    il_figures $printed {tt slow_cold}
} -returnCodes error -match glob -result {no figures of il at slow_cold*}

test figures-garbled {a loss that is no number fails} -body {
    il_figures "il tt: tx_loss_db=nan(x), rx_loss_db=0.79" tt
} -returnCodes error -match glob -result {il at tt gave no tx_loss_db*}

test corners-read {each corner block is kept whole under its name} -setup {
    set path [file join [::tcltest::temporaryDirectory] corners_[pid].toml]
    set channel [open $path w]
    puts $channel "kind = \"models\"\n\n\[\[corner\]\]\nname = \"tt\"\nvdd = 1.8\n\n\[\[corner\]\]\nname = \"ss_res_low\"\nvdd = 1.62\nres = \"low\"\n\[\[spec\]\]\nname = \"x\""
    close $channel
} -body {
    set corners [corner_blocks [list $path]]
    list [dict keys $corners] [llength [split [dict get $corners ss_res_low] \n]]
} -cleanup {
    file delete $path
} -result {{tt ss_res_low} 4}

test corners-none {a configuration without corners fails} -setup {
    set path [file join [::tcltest::temporaryDirectory] empty_[pid].toml]
    set channel [open $path w]
    puts $channel "kind = \"models\""
    close $channel
} -body {
    corner_blocks [list $path]
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {no corner in*}
