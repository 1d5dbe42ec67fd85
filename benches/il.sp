arundo-switch insertion loss, both modes, 2.4 to 2.5 GHz
.include ../spice/arundo_switch.spice
.include macro_fixture.inc

vsup vdd 0 dc {vdd}
vtx_en tx_en_drive 0 dc {vdd}
vrx_en rx_en_drive 0 dc 0
rtx_en tx_en_drive tx_en 1k
rrx_en rx_en_drive rx_en 1k

* 50 ohm ports
vs_tx tx_src 0 dc 0 ac 1
vs_ant ant_src 0 dc 0 ac 0
rs_tx tx_src tx 50
rs_ant ant_src ant 50
rl_rx rx 0 50

xdut ant tx rx tx_en rx_en trim0 trim1 trim2 trim3 vbias_test vdd 0 arundo_switch

.control
.include trim_search.inc
if $bias_live = 1
  ac lin 11 2.4g 2.5g
  let loss = -db(2 * v(ant))
  meas ac tx_loss_db max loss

  alter vtx_en dc = 0
  alter vrx_en dc = $corner_supply
  alter vs_tx acmag = 0
  alter vs_ant acmag = 1
  ac lin 11 2.4g 2.5g
  let loss = -db(2 * v(rx))
  meas ac rx_loss_db max loss
end
.endc
.end
