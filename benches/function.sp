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

* 60 ns bursts of the same tone every 2 us from 4 us, for the loss's settling after power-up;
* each burst is cancelled by a second source 147 whole periods later
vburst4a tx_low tx_b4a dc 0 sin(0 0.2 2.45g 4u)
vburst4b tx_b4a tx_b4 dc 0 sin(0 -0.2 2.45g 4.06u)
vburst6a tx_b4 tx_b6a dc 0 sin(0 0.2 2.45g 6u)
vburst6b tx_b6a tx_b6 dc 0 sin(0 -0.2 2.45g 6.06u)
vburst8a tx_b6 tx_b8a dc 0 sin(0 0.2 2.45g 8u)
vburst8b tx_b8a tx_b8 dc 0 sin(0 -0.2 2.45g 8.06u)
vburst10a tx_b8 tx_b10a dc 0 sin(0 0.2 2.45g 10u)
vburst10b tx_b10a tx_b10 dc 0 sin(0 -0.2 2.45g 10.06u)
vburst12a tx_b10 tx_b12a dc 0 sin(0 0.2 2.45g 12u)
vburst12b tx_b12a tx_b12 dc 0 sin(0 -0.2 2.45g 12.06u)
vburst14a tx_b12 tx_b14a dc 0 sin(0 0.2 2.45g 14u)
vburst14b tx_b14a tx_b14 dc 0 sin(0 -0.2 2.45g 14.06u)
vburst16a tx_b14 tx_b16a dc 0 sin(0 0.2 2.45g 16u)
vburst16b tx_b16a tx_b16 dc 0 sin(0 -0.2 2.45g 16.06u)
vburst18a tx_b16 tx_b18a dc 0 sin(0 0.2 2.45g 18u)
vburst18b tx_b18a 0 dc 0 sin(0 -0.2 2.45g 18.06u)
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
