arundo-switch function from power-up, transmit then receive
.include ../spice/arundo_switch.spice
.include macro_fixture.inc

* supply ramp, transmit until 20.1 us, then receive
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vtx_en tx_en_drive 0 dc {vdd} pwl(0 0 1u {vdd} 20.1u {vdd} 20.101u 0)
vrx_en rx_en_drive 0 dc 0 pwl(0 0 20.1u 0 20.101u {vdd})
rtx_en tx_en_drive tx_en 1k
rrx_en rx_en_drive rx_en 1k

* -10 dBm tones after the bias has settled, 0.2 V open circuit behind 50 ohm
* The second tx source cancels the first from 20.1 us, 245 whole periods later.
vs_tx1 tx_src tx_mid dc 0 sin(0 0.2 2.45g 20u)
vs_tx2 tx_mid tx_low dc 0 sin(0 -0.2 2.45g 20.1u)

* 60 ns bursts of the same tone every 2 us from 4 us, for the loss's settling after power-up
vburst burst 0 dc 0 pwl(0 0 4u 0 4.001u 1 4.06u 1 4.061u 0 6u 0 6.001u 1 6.06u 1 6.061u 0
+ 8u 0 8.001u 1 8.06u 1 8.061u 0 10u 0 10.001u 1 10.06u 1 10.061u 0 12u 0 12.001u 1 12.06u 1 12.061u 0
+ 14u 0 14.001u 1 14.06u 1 14.061u 0 16u 0 16.001u 1 16.06u 1 16.061u 0 18u 0 18.001u 1 18.06u 1 18.061u 0)
bburst tx_low 0 v = 0.2 * v(burst) * sin(2 * pi * 2.45e9 * time)
vs_ant ant_src 0 dc 0 sin(0 0.2 2.45g 20.1u)
rs_tx tx_src tx 50
rs_ant ant_src ant 50
rl_rx rx 0 50

xdut ant tx rx tx_en rx_en trim0 trim1 trim2 trim3 vbias_test vdd 0 arundo_switch

.control
.include trim_search.inc
if $bias_live = 1
  set trimmed_vb = "$&corner_vb"
  save vdd tx_src ant_src ant rx xdut.vb xdut.xopen.vg xdut.xopen.vbody @m.xdut.xopen.xref.xmn8c.msky130_fd_pr__nfet_01v8_lvt[id]
  * tones from 20 us, once vbody and vg have settled; steps of at most 1 ns before them and a tight truncation
  * error keeps about 28 points in each period of the tone
  option trtol=1 reltol=1e-4
  tran 10p 20.25u 0 1n
  meas tran settled_vb find v(xdut.vb) at=19.9u

  * the supply ramp must have started the reference and brought vb to its trimmed value
  let vb_error = abs(v(xdut.vb) - $trimmed_vb) / $trimmed_vb
  let iref_ua = 1e6 * @m.xdut.xopen.xref.xmn8c.msky130_fd_pr__nfet_01v8_lvt[id]
  meas tran transmit_vb_error max vb_error from=20.05u to=20.09u
  meas tran receive_vb_error max vb_error from=20.2u to=20.24u
  meas tran transmit_iref_ua min iref_ua from=20.05u to=20.09u
  meas tran receive_iref_ua min iref_ua from=20.2u to=20.24u
  let vb_error_pct = 100 * ((transmit_vb_error gt receive_vb_error) * transmit_vb_error + (transmit_vb_error le receive_vb_error) * receive_vb_error)
  let tone_iref_ua = (transmit_iref_ua lt receive_iref_ua) * transmit_iref_ua + (transmit_iref_ua ge receive_iref_ua) * receive_iref_ua
  print vb_error_pct tone_iref_ua
  if vb_error_pct lt 3 and tone_iref_ua gt 0.5 * 0.95
    wrdata function.dat v(tx_src) v(ant) v(ant_src) v(rx) v(xdut.xopen.vg) v(xdut.xopen.vbody) v(vdd)
  else
    echo "vb off its trimmed value or iref under half its nominal while the tones ran: no figure"
  end
end
.endc
.end
