package require tcltest
namespace import ::tcltest::test
source [file join $::project_root scripts loss_budget.tcl]

# a few lines of switch_core as xschem writes them, the map to the reduced case
set schematic_text {.subckt switch_core ant tx rx g_txs g_rxs g_txh g_rxh b_txs b_rxs b_txh vb vdd vss
XRg_txs gate_txs g_txs vss sky130_fd_pr__res_high_po W=1.41 L=12 mult=1 m=1
XMtxs tx_i gate_txs ant_i body_txs sky130_fd_pr__nfet_01v8 L=0.15 W=700 nf=140 ad=101.5 as=102.95
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMrxs rx_i gate_rxs ant_i body_rxs sky130_fd_pr__nfet_01v8 L=0.15 W=700 nf=140
XMtxh tx_i gate_txh sh_b body_txh sky130_fd_pr__nfet_01v8 L=0.15 W=300 nf=60
XMrxh rx gate_rxh vss body_rxh sky130_fd_pr__nfet_01v8 L=0.15 W=300 nf=60
XRbody_rxh body_rxh vss vss sky130_fd_pr__res_high_po W=1.41 L=43 mult=1 m=1
XCdc_ant ant ant_i sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2 m=2
XCdc_tx tx tx_i sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2 m=2
XCdc_rx rx rx_i sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2 m=2
XCsh sh_b vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XRb_ant ant_i vb vss sky130_fd_pr__res_high_po W=1.41 L=88 mult=1 m=1
XRb_tx tx_i vb vss sky130_fd_pr__res_high_po W=1.41 L=88 mult=1 m=1
XRb_rx rx_i vb vss sky130_fd_pr__res_high_po W=1.41 L=88 mult=1 m=1
.ends}

proc text_lines {text} {
    set path [file join [::tcltest::temporaryDirectory] schematic_[pid].spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set lines [read_netlist $path]
    file delete $path
    return $lines
}

set schematic [schematic_map [text_lines $schematic_text]]
set case [file join $::project_root tests cases loss_budget_reduced.spice]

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

# the case with one line replaced, or taken out when the replacement is empty
proc edited {pattern {replacement ""}} {
    set lines [core_lines]
    set index [lsearch -glob $lines $pattern]
    if {$replacement eq ""} {
        return [lreplace $lines $index $index]
    }
    return [lreplace $lines $index $index $replacement]
}

test netlist-continuation {a continuation line joins the line above} -body {
    set lines [core_lines]
    list [llength $lines] [string match "*ps=746.2" [lsearch -inline $lines X0*]]
} -result {57 1}

test schematic-map {each schematic instance keeps its nets and unit count} -body {
    list [dict get $schematic XMtxs nets] [dict get $schematic XCdc_ant count] [dict get $schematic XRb_ant nets]
} -result {{tx_i gate_txs ant_i body_txs} 2 {ant_i vb vss}}

test node-nets {a star node belongs to the net before its double underscore} -body {
    lmap node {ant_i__Mtxs vss__centre rx net_n4_485_46_6 well_n50_265_2_775_dw} {net_of $node}
} -result {ant_i vss rx net_n4_485_46_6 well_n50_265_2_775_dw}

test arm-by-gate {an arm is found by its gate net, whatever Magic called it} -body {
    set lines [core_lines]
    names $lines [locate $lines $schematic XMtxs]
} -result X4

test mims-by-nets {every MIM unit between the two nets belongs to the DC block} -body {
    set lines [core_lines]
    names $lines [locate $lines $schematic XCdc_ant]
} -result {X167 X325}

test chain-by-nets {a resistor is the chain of segments between its two nets} -body {
    set lines [core_lines]
    lmap name {XRb_ant XRb_tx XRg_txs XRbody_rxh} {names $lines [locate $lines $schematic $name]}
} -result {{X173 X488 X292} {X483 X406} X208 {X15 X340}}

test channel-receive {in receive mode the RX series arm is shorted at its terminals} -body {
    set lines [core_lines]
    added $lines [patch_core $lines $schematic on_channel rx]
} -result {{Rbudget_rxs ant_i__Mrxs rx_i__Mrxs 1m}}

test channel-transmit {in transmit mode the TX series arm is shorted at its terminals} -body {
    set lines [core_lines]
    added $lines [patch_core $lines $schematic on_channel tx]
} -result {{Rbudget_txs tx_i__Mtxs ant_i__Mtxs 1m}}

test shunt-states {the TX shunt is shorted in receive mode and taken out in transmit mode} -body {
    set lines [core_lines]
    list [added $lines [patch_core $lines $schematic shunt_tx rx]] [added $lines [patch_core $lines $schematic shunt_tx tx]]
} -result {{{Rbudget_txh tx_i__Mtxh sh_b__Mtxh 1m}} {{* X1 (XMtxh) taken out by the loss budget}}}

test off-series {the off series arm of receive mode is the TX arm} -body {
    set lines [core_lines]
    added $lines [patch_core $lines $schematic off_series rx]
} -result {{* X4 (XMtxs) taken out by the loss budget}}

test ideal-capacitor {a DC block's units become one 1 F capacitor on the same terminal nodes} -body {
    set lines [core_lines]
    added $lines [ideal_capacitor $lines $schematic XCdc_ant]
} -result {{* X167 (XCdc_ant) taken out by the loss budget} {Cdc_ant ant__Cdc_ant ant_i__Cdc_ant 1} {* X325 (XCdc_ant) taken out by the loss budget}}

test open-resistor {each segment of R_B keeps 325 ohm/sq at DC and opens in AC} -body {
    set lines [core_lines]
    lmap line [added $lines [open_resistor $lines $schematic XRb_tx]] {
        lassign $line name plus minus value ac
        list $name $plus $minus [format %.1f $value] $ac
    }
} -result {{Rbudget_X483 net_n78_705_46_6 tx_i 4056.7 ac=1e15} {Rbudget_X406 vb net_n78_705_46_6 4056.7 ac=1e15}}

test capacitor-groups {each extracted capacitor falls in exactly one group} -body {
    set lines [core_lines]
    lmap group {wells rf_substrate mim_across finger_coupling drawn_wiring} {
        lmap line [added $lines [remove_capacitors $lines $group]] {lindex $line 1}
    }
} -result {{C30 C31} {C9 C26 C51 C52} {C0 C50} {C27 C28} {C40 C41}}

test floating-nets {capacitors of a chain taken out go with it} -body {
    set lines [core_lines]
    set lines [remove $lines $schematic XRb_ant]
    lmap line [added $lines [drop_floating $lines]] {lindex $line 1}
} -result {C40 C41}

test floating-none {the unpatched netlist loses nothing} -body {
    set lines [core_lines]
    added $lines [drop_floating $lines]
} -result {}

test wire-by-net {a lumped wire is found by its net and terminal} -body {
    set lines [core_lines]
    names $lines [list [find_wire $lines ant_i Mtxs] [find_wire $lines vss port]]
} -result {Rw_ant_i_Mtxs Rw_vss_port}

test wires-series {the series path wires are the pins' and the series arms' terminal wires} -body {
    set lines [core_lines]
    lmap line [added $lines [patch_core $lines $schematic series_wires tx]] {lindex $line 0}
} -result {Rw_ant_port Rw_ant_i_Mtxs Rw_ant_i_Mrxs Rw_tx_port Rw_tx_i_Mtxs Rw_rx_port Rw_rx_i_Mrxs}

test wires-dc-blocks {the DC blocks' wires are both terminal wires of every block} -body {
    set lines [core_lines]
    lmap line [added $lines [patch_core $lines $schematic dc_block_wires rx]] {lindex $line 0}
} -result {Rw_ant_Cdc_ant Rw_ant_i_Cdc_ant Rw_tx_Cdc_tx Rw_tx_i_Cdc_tx Rw_rx_Cdc_rx Rw_rx_i_Cdc_rx}

test wires-ideal {a wire made ideal keeps its nodes at 1 uohm} -body {
    set lines [core_lines]
    added $lines [patch_core $lines $schematic shunt_rx_return rx]
} -result {{Rw_vss_port vss vss__centre 1e-6} {Rw_vss_Mrxh vss__Mrxh vss__centre 1e-6}}

test wires-all-held {every wire of the case is in a group} -body {
    check_wires [core_lines]
} -result {}

test wires-unheld {a wire of a terminal that no group names fails} -body {
    check_wires [linsert [core_lines] 5 "Rw_rx_Cnew rx__Cnew rx__centre 0.5"]
} -returnCodes error -result {the wire resistor Rw_rx_Cnew is in no group of the budget}

test wire-paths {a path's resistance is the sum of its star resistors} -body {
    set lines [core_lines]
    lmap path {tx_series rx_blocks rxh_vss csh_vss} {
        format %.5f [wire_ohms $lines [lindex $wire_paths [lsearch -exact $wire_paths $path]+2]]
    }
} -result {1.55506 0.69815 1.72519 1.55859}

test modes-shared {a copy without an arm element is the same netlist in both modes} -body {
    set lines [core_lines]
    lmap element {dc_blocks series_wires shunt_tx_return rf_substrate} {
        expr {[patch_core $lines $schematic $element rx] eq [patch_core $lines $schematic $element tx]}
    }
} -result {1 1 1 1}

test wires-missing {a wire that is not in the netlist fails} -body {
    patch_core [edited Rw_vss_Mrxh*] $schematic shunt_rx_return tx
} -returnCodes error -result {the extraction has 0 wire resistors Rw_vss_Mrxh, not one}

test wires-twice {a wire that is in the netlist twice fails} -body {
    patch_core [linsert [core_lines] 5 "Rw_rx_Mrxh rx__Mrxh rx__centre 1.7"] $schematic shunt_rx_drain tx
} -returnCodes error -result {the extraction has 2 wire resistors Rw_rx_Mrxh, not one}

test wires-misplaced {a wire that does not end on its terminal fails} -body {
    patch_core [edited Rw_rx_Mrxh* "Rw_rx_Mrxh rx__Cdc_rx rx__centre 1.7"] $schematic shunt_rx_drain tx
} -returnCodes error -result {Rw_rx_Mrxh does not end on rx__Mrxh}

test isolation-copy {the isolation copy with everything ideal joins rx to vss through 1 mohm and drops the RX arm} -body {
    set lines [core_lines]
    set patched $lines
    foreach element {shunt_rx shunt_rx_drain shunt_rx_return off_series} {
        set patched [patch_core $patched $schematic $element tx]
    }
    added $lines $patched
} -result {{Rw_rx_Mrxh rx__Mrxh rx__centre 1e-6} {Rw_vss_port vss vss__centre 1e-6} {Rw_vss_Mrxh vss__Mrxh vss__centre 1e-6} {* X0 (XMrxs) taken out by the loss budget} {Rbudget_rxh rx__Mrxh vss__Mrxh 1m}}

test missing-arm {an arm that is not in the netlist fails} -body {
    patch_core [edited "X4 *"] $schematic on_channel tx
} -returnCodes error -result {the extraction has 0 transistors with gate gate_txs, not one}

test misjoined-arm {an arm whose terminals lie on other nets fails} -body {
    set lines [edited "X4 *" "X4 tx_i__Mtxs gate_txs rx_i__Mtxs body_txs sky130_fd_pr__nfet_01v8 w=700 l=0.15 nf=140"]
    patch_core $lines $schematic on_channel tx
} -returnCodes error -result {the arm on gate_txs joins tx_i and rx_i in the extraction}

test missing-mim {a DC block that is not in the netlist fails} -body {
    ideal_capacitor [lsearch -all -inline -not -regexp [core_lines] {^X(23|45) }] $schematic XCdc_tx
} -returnCodes error -result {the extraction has no MIM between tx and tx_i}

test missing-resistor {a resistor that is not in the netlist fails} -body {
    open_resistor [core_lines] $schematic XRb_rx
} -returnCodes error -result {the extraction has 0 resistors from rx_i to vb, not one}

test broken-chain {a chain with a segment missing fails} -body {
    remove [edited "X488 *"] $schematic XRb_ant
} -returnCodes error -result {the extraction has 0 resistors from ant_i to vb, not one}

test unit-count {a DC block with fewer units than the schematic fails} -body {
    ideal_capacitor [edited "X325 *"] $schematic XCdc_ant
} -returnCodes error -result {XCdc_ant has 2 MIM units in the schematic, 1 in the extraction}

test missing-instance {an instance that the schematic lacks fails} -body {
    remove [core_lines] $schematic XMtxs_old
} -returnCodes error -result {the schematic has no instance XMtxs_old}

test missing-group {a capacitor group with no member fails} -body {
    remove_capacitors [lsearch -all -inline -not -regexp [core_lines] {^C(9|26|51|52) }] rf_substrate
} -returnCodes error -result {the extraction has no capacitor in rf_substrate}

test unknown-line {a netlist line of no known kind fails} -body {
    drop_floating [linsert [core_lines] 3 "D1 ant_i vss sky130_fd_pr__diode_pw2nd_05v5 area=1"]
} -returnCodes error -result {a netlist line of no known kind: D1 ant_i vss sky130_fd_pr__diode_pw2nd_05v5 area=1}

test groups-split {every element is dissipative or reactive, once, on either path} -body {
    lmap path {rx tx} {
        set groups [loss_groups $path]
        set both [concat [dict get $groups dissipative] [dict get $groups reactive]]
        list [expr {[lsort $both] eq [lsort -unique $both]}] [expr {[lsort $both] eq [lsort [element_names]]}]
    }
} -result {{1 1} {1 1}}

test copy-names {a set gets one copy for each path only when it holds an arm element} -body {
    list [copy_name dc_blocks dc_blocks rx] [copy_name on_channel on_channel rx] \
        [copy_name dissipative [dict get [loss_groups tx] dissipative] tx] [copy_name wires [dict get [loss_groups tx] wires] tx]
} -result {dc_blocks rx_on_channel tx_dissipative wires}

test copy-plan {transmit copies also run iso, receive copies only il} -body {
    set copies [plan_copies]
    set runs 0
    dict for {copy plan} $copies {
        incr runs [llength [dict get $plan benches]]
    }
    list [dict size $copies] $runs [lmap copy {none rx_on_channel tx_on_channel dc_blocks rx_all tx_shunt_path} {
        dict get $copies $copy benches
    }] [dict get $copies tx_shunt_and_arm elements]
} -result {38 61 {{il iso} il {il iso} {il iso} il iso} {shunt_rx shunt_rx_drain shunt_rx_return off_series}}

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
    set figures [bench_figures il $printed {tt ss_res_low}]
    list [dict get $figures tt rx_loss_db] [dict get $figures ss_res_low tx_loss_db]
} -result {0.79266 1.2676}

test figures-missing-corner {a corner that printed nothing fails} -body {
    bench_figures il $printed {tt slow_cold}
} -returnCodes error -match glob -result {no figures of il at slow_cold*}

test figures-garbled {a loss that is no number fails} -body {
    bench_figures il "il tt: tx_loss_db=nan(x), rx_loss_db=0.79" tt
} -returnCodes error -match glob -result {il at tt gave no tx_loss_db*}

test least-isolation {the corner with the least isolation is budgeted} -body {
    least_isolation {tt {isolation_db 34.36} slow_hot {isolation_db 31.9} fast_hot {isolation_db 32.4}}
} -result {slow_hot 31.9}

test figures-isolation {an iso line gives its isolation} -body {
    set printed "iso slow_hot: trim_code=8, trim_vb=0.7988, isolation_db=31.904\nrow isolation, met: 31.904 dB"
    dict get [bench_figures iso $printed slow_hot] slow_hot isolation_db
} -result 31.904

test figures-isolation-missing {an iso line without its isolation fails} -body {
    bench_figures iso "iso tt: trim_code=8, trim_vb=0.7988" tt
} -returnCodes error -match glob -result {iso at tt gave no isolation_db*}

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
