arundo-switch mode switching time, every mode change that turns a path on
.include ../spice/arundo_switch.spice
.include macro_fixture.inc

* run 1 with the tone at tx: isolate, transmit at 20 ns, receive at 520 ns, transmit at 1020 ns
vsup vdd 0 dc {vdd}
vtx_en tx_en_drive 0 dc 0 pwl(0 0 20n 0 21n {vdd} 520n {vdd} 521n 0 1020n 0 1021n {vdd})
vrx_en rx_en_drive 0 dc 0 pwl(0 0 520n 0 521n {vdd} 1020n {vdd} 1021n 0)
rtx_en tx_en_drive tx_en 1k
rrx_en rx_en_drive rx_en 1k

* -10 dBm, 0.2 V open circuit behind 50 ohm
vs_tx tx_src 0 dc 0 sin(0 0.2 2.45g)
vs_ant ant_src 0 dc 0 sin(0 0 2.45g)
rs_tx tx_src tx 50
rs_ant ant_src ant 50
rl_rx rx 0 50

xdut ant tx rx tx_en rx_en trim0 trim1 trim2 trim3 vbias_test vdd 0 arundo_switch

.control
.include trim_search.inc
if $bias_live = 1
  save tx_en rx_en ant rx xdut.xopen.vbody xdut.vb
  tran 10p 1.52u
  meas tran vbody_rest find v(xdut.xopen.vbody) at=19n
  meas tran vbody_low min v(xdut.xopen.vbody) from=20n to=1.52u
  let vbody_dip_mv = 1000 * (vbody_rest - vbody_low)
  print vbody_dip_mv
  wrdata tswitch_tx.dat v(tx_en) v(rx_en) v(ant)

  * run 2 with the tone at ant: isolate, receive at 20 ns, transmit at 520 ns, receive at 1020 ns
  alter @vtx_en[pwl] = [ 0 0 520n 0 521n $corner_supply 1020n $corner_supply 1021n 0 ]
  alter @vrx_en[pwl] = [ 0 0 20n 0 21n $corner_supply 520n $corner_supply 521n 0 1020n 0 1021n $corner_supply ]
  alter @vs_tx[sin] = [ 0 0 2.45g ]
  alter @vs_ant[sin] = [ 0 0.2 2.45g ]
  tran 10p 1.52u
  meas tran vbody_rest find v(xdut.xopen.vbody) at=19n
  meas tran vbody_low min v(xdut.xopen.vbody) from=20n to=1.52u
  let vbody_dip_mv = 1000 * (vbody_rest - vbody_low)
  print vbody_dip_mv
  wrdata tswitch_rx.dat v(tx_en) v(rx_en) v(rx)
end
.endc
.end
