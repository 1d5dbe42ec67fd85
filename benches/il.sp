arundo-switch insertion loss, both modes, tones across 2.4 to 2.5 GHz with the pump running
.include ../spice/arundo_switch.spice
.include macro_fixture.inc

vsup vdd 0 dc {vdd}
vtx_en tx_en_drive 0 dc {vdd}
vrx_en rx_en_drive 0 dc 0
rtx_en tx_en_drive tx_en 1k
rrx_en rx_en_drive rx_en 1k

* five -10 dBm tones 25 MHz apart, 0.2 V open circuit each behind 50 ohm, so one 40 ns
* window holds a whole number of periods of every tone
vs_tx1 tx_src tx_s1 dc 0 sin(0 0.2 2.400g)
vs_tx2 tx_s1 tx_s2 dc 0 sin(0 0.2 2.425g)
vs_tx3 tx_s2 tx_s3 dc 0 sin(0 0.2 2.450g)
vs_tx4 tx_s3 tx_s4 dc 0 sin(0 0.2 2.475g)
vs_tx5 tx_s4 0 dc 0 sin(0 0.2 2.500g)
vs_ant1 ant_src ant_s1 dc 0 sin(0 0 2.400g)
vs_ant2 ant_s1 ant_s2 dc 0 sin(0 0 2.425g)
vs_ant3 ant_s2 ant_s3 dc 0 sin(0 0 2.450g)
vs_ant4 ant_s3 ant_s4 dc 0 sin(0 0 2.475g)
vs_ant5 ant_s4 0 dc 0 sin(0 0 2.500g)
rs_tx tx_src tx 50
rs_ant ant_src ant 50
rl_rx rx 0 50

xdut ant tx rx tx_en rx_en trim0 trim1 trim2 trim3 vbias_test vdd 0 arundo_switch

* the gate rail starts at the low edge of its window, and the pump runs from there
.include rail_precharge.inc

.control
.include trim_search.inc
if $bias_live = 1
  save tx_src ant ant_src rx xdut.xopen.vg
  * itl1: up to 1000 Newton iterations a gmin step in the transient's operating point; with the
  * default 100 it failed at ss, 1.62 V, -40 C under reltol 1e-4 and fell back to ngspice's
  * transient op
  option trtol=1 reltol=1e-4 itl1=1000
  tran 5p 100n 0 10p
  wrdata il_transmit.dat v(tx_src) v(ant) v(xdut.xopen.vg)

  * receive, the tones moved to ant
  alter vtx_en dc = 0
  alter vrx_en dc = $corner_supply
  alter @vs_tx1[sin] = [ 0 0 2.400g ]
  alter @vs_tx2[sin] = [ 0 0 2.425g ]
  alter @vs_tx3[sin] = [ 0 0 2.450g ]
  alter @vs_tx4[sin] = [ 0 0 2.475g ]
  alter @vs_tx5[sin] = [ 0 0 2.500g ]
  alter @vs_ant1[sin] = [ 0 0.2 2.400g ]
  alter @vs_ant2[sin] = [ 0 0.2 2.425g ]
  alter @vs_ant3[sin] = [ 0 0.2 2.450g ]
  alter @vs_ant4[sin] = [ 0 0.2 2.475g ]
  alter @vs_ant5[sin] = [ 0 0.2 2.500g ]
  tran 5p 100n 0 10p
  wrdata il_receive.dat v(ant_src) v(rx) v(xdut.xopen.vg)
end
.endc
.end
