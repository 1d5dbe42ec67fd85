arundo-switch core alone, insertion loss in transmit and receive and isolation tx to rx in transmit, 2.4 to 2.5 GHz
.include ../build/xschem/body_bias.spice

vsup vdd 0 dc {vdd}

* gates: the boosted arms on at the low edge of the vg window through the level shifter,
* the rx shunt on at the supply through the slow lvt pull-up, off gates at 0 V
* The 1g halves stay: an off rx shunt with every terminal at exactly 0 V sits on a singular
* point of the device model, which reads 0.005 dB less loss in receive.
vrail vg 0 dc 2.15
rg_txs_up vg g_txs 150
rg_txs_down g_txs 0 1g
rg_rxs_up vg g_rxs 1g
rg_rxs_down g_rxs 0 150
rg_txh_up vg g_txh 1g
rg_txh_down g_txh 0 150
rg_rxh_up vdd g_rxh 1.1k
rg_rxh_down g_rxh 0 1g

* bodies: an on arm's at vbody through the pull-up, an off arm's at 0 V through the pull-down
rb_txs_up vbody b_txs 1.1k
rb_txs_down b_txs 0 1g
rb_rxs_up vbody b_rxs 1g
rb_rxs_down b_rxs 0 90
rb_txh_up vbody b_txh 1g
rb_txh_down b_txh 0 90

* bias buffer output with the macro's decoupling, and the forward body bias with its reservoir
vbias vb_drive 0 dc 0.8
rbias vb_drive vb 100
xcvb vb 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=2
xbody_bias vbody vb vdd 0 body_bias
xcbody vbody 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4

* 50 ohm ports
vs_tx tx_src 0 dc 0 ac 1
vs_ant ant_src 0 dc 0 ac 0
rs_tx tx_src tx 50
rs_ant ant_src ant 50
rl_rx rx 0 50

xdut ant tx rx g_txs g_rxs g_txh g_rxh b_txs b_rxs b_txh vb vdd 0 switch_core

.control
set num_threads=1
op

* transmit
ac lin 11 2.4g 2.5g
let loss = -db(2 * v(ant))
meas ac tx_loss_db max loss
set tx_loss = "$&tx_loss_db"
let leak = -db(2 * v(rx))
meas ac isolation_min min leak
set isolation = "$&isolation_min"

* receive: the mirror of every drive
alter rg_txs_up = 1g
alter rg_txs_down = 150
alter rg_rxs_up = 150
alter rg_rxs_down = 1g
alter rg_txh_up = 150
alter rg_txh_down = 1g
alter rg_rxh_up = 1g
alter rg_rxh_down = 90
alter rb_txs_up = 1g
alter rb_txs_down = 90
alter rb_rxs_up = 1.1k
alter rb_rxs_down = 1g
alter rb_txh_up = 1.1k
alter rb_txh_down = 1g
alter vs_tx acmag = 0
alter vs_ant acmag = 1
ac lin 11 2.4g 2.5g
let loss = -db(2 * v(rx))
meas ac rx_loss_db max loss

let tx_loss = $tx_loss
let loss_db = (tx_loss + rx_loss_db + abs(tx_loss - rx_loss_db)) / 2
let isolation_db = $isolation
print loss_db
print isolation_db
.endc
.end
