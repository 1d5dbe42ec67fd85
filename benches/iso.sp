arundo-switch isolation tx to rx, transmit mode, tones across 2.4 to 2.5 GHz with the pump running
.include ../spice/arundo_switch.spice
.include macro_fixture.inc

vsup vdd 0 dc {vdd}
vtx_en tx_en_drive 0 dc {vdd}
vrx_en rx_en_drive 0 dc 0
rtx_en tx_en_drive tx_en 1k
rrx_en rx_en_drive rx_en 1k

* five -10 dBm tones 25 MHz apart, 0.2 V open circuit each behind 50 ohm
vs_tx1 tx_src tx_s1 dc 0 sin(0 0.2 2.400g)
vs_tx2 tx_s1 tx_s2 dc 0 sin(0 0.2 2.425g)
vs_tx3 tx_s2 tx_s3 dc 0 sin(0 0.2 2.450g)
vs_tx4 tx_s3 tx_s4 dc 0 sin(0 0.2 2.475g)
vs_tx5 tx_s4 0 dc 0 sin(0 0.2 2.500g)
rs_tx tx_src tx 50
rl_ant ant 0 50
rl_rx rx 0 50

xdut ant tx rx tx_en rx_en trim0 trim1 trim2 trim3 vbias_test vdd 0 arundo_switch

* the gate rail starts at the low edge of its window, and the pump runs from there
.include rail_precharge.inc

.control
.include trim_search.inc
if $bias_live = 1
  save tx_src rx xdut.xopen.vg
  * itl1: up to 1000 Newton iterations a gmin step in the transient's operating point; with the
  * default 100 it failed at ss, 1.62 V, -40 C under reltol 1e-4 and fell back to ngspice's
  * transient op
  option trtol=1 reltol=1e-4 itl1=1000
  tran 5p 100n 0 10p
  wrdata iso.dat v(tx_src) v(rx) v(xdut.xopen.vg)
end
.endc
.end
