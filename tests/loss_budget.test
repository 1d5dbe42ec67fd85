package require tcltest
namespace import ::tcltest::test
source [file join $::project_root scripts loss_budget.tcl]

# a few lines of switch_core as xschem writes them, one with a continuation
set core_text {.subckt switch_core ant tx rx g_txs g_rxs g_txh g_rxh b_txs b_rxs b_txh vb vdd vss
XMtxs tx_i gate_txs ant_i body_txs sky130_fd_pr__nfet_01v8 L=0.15 W=1000 nf=200 ad=145 as=146.45
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMrxs rx_i gate_rxs ant_i body_rxs sky130_fd_pr__nfet_01v8 L=0.15 W=1000 nf=200
XMtxh tx_i gate_txh sh_b body_txh sky130_fd_pr__nfet_01v8 L=0.15 W=300 nf=60
XMrxh rx gate_rxh vss body_rxh sky130_fd_pr__nfet_01v8 L=0.15 W=300 nf=60
XCdc_ant ant_i ant sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=7 m=7
XRb_ant ant_i vb vss sky130_fd_pr__res_high_po W=1.41 L=88 mult=1 m=1
.ends}

proc core_lines {} {
    set path [file join [::tcltest::temporaryDirectory] core_[pid].spice]
    set channel [open $path w]
    puts $channel $::core_text
    close $channel
    set lines [read_netlist $path]
    file delete $path
    return $lines
}

proc added {before after} {
    lmap line [split [join $after \n] \n] {
        if {$line in [split [join $before \n] \n]} continue
        set line
    }
}

test netlist-continuation {a continuation line joins the line above} -body {
    set lines [core_lines]
    list [llength $lines] [string match "*m=1" [lindex $lines 1]]
} -result {9 1}

test channel-receive {in receive mode the RX series arm is shorted} -body {
    set lines [core_lines]
    added $lines [patch_core $lines on_channel rx]
} -result {{Rbudget_rxs rx_i ant_i 1m}}

test channel-transmit {in transmit mode the TX series arm is shorted} -body {
    set lines [core_lines]
    added $lines [patch_core $lines on_channel tx]
} -result {{Rbudget_txs tx_i ant_i 1m}}

test shunt-states {the TX shunt is shorted in receive mode and taken out in transmit mode} -body {
    set lines [core_lines]
    list [added $lines [patch_core $lines shunt_tx rx]] [added $lines [patch_core $lines shunt_tx tx]]
} -result {{{Rbudget_txh tx_i sh_b 1m}} {{* XMtxh taken out by the loss budget}}}

test off-series {the off series arm of receive mode is the TX arm} -body {
    set lines [core_lines]
    added $lines [patch_core $lines off_series rx]
} -result {{* XMtxs taken out by the loss budget}}

test ideal-capacitor {a DC block becomes 1 F between the same nodes} -body {
    set lines [core_lines]
    added $lines [ideal_capacitor $lines XCdc_ant]
} -result {{Cdc_ant ant_i ant 1}}

test open-resistor {R_B keeps 325 ohm/sq times its squares at DC and opens in AC} -body {
    set lines [core_lines]
    lassign [added $lines [open_resistor $lines XRb_ant]] line
    lassign $line name plus minus value ac
    list $name $plus $minus [format %.0f $value] $ac
} -result {Rb_ant ant_i vb 20284 ac=1e15}

test missing-instance {a patch on an instance that is not there fails} -body {
    remove [core_lines] XMtxs_old
} -returnCodes error -result {switch_core has no instance XMtxs_old}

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
