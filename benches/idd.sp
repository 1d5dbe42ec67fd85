arundo-switch static supply current, transmit then receive
.include ../spice/arundo_switch.spice
.include macro_fixture.inc

* transmit from power-up, receive from 20 us
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vtx_en tx_en_drive 0 dc {vdd} pwl(0 0 1u {vdd} 20u {vdd} 20.001u 0)
vrx_en rx_en_drive 0 dc 0 pwl(0 0 20u 0 20.001u {vdd})
rtx_en tx_en_drive tx_en 1k
rrx_en rx_en_drive rx_en 1k
rl_tx tx 0 50
rl_ant ant 0 50
rl_rx rx 0 50

xdut ant tx rx tx_en rx_en trim0 trim1 trim2 trim3 vbias_test vdd 0 arundo_switch

.control
.include trim_search.inc
if $bias_live = 1
  set trimmed_vb = "$&corner_vb"
  save vsup#branch xdut.vb @m.xdut.xopen.xref.xmn8c.msky130_fd_pr__nfet_01v8_lvt[id]
  tran 10n 40u
  meas tran transmit_vb find v(xdut.vb) at=19u
  meas tran receive_vb find v(xdut.vb) at=39u
  meas tran transmit_amps avg i(vsup) from=15u to=19.9u
  meas tran receive_amps avg i(vsup) from=35u to=39.9u

  * the supply ramp must have started the reference and brought vb to its trimmed value
  let vb_error = abs(v(xdut.vb) - $trimmed_vb) / $trimmed_vb
  let iref_ua = 1e6 * @m.xdut.xopen.xref.xmn8c.msky130_fd_pr__nfet_01v8_lvt[id]
  meas tran transmit_vb_error max vb_error from=15u to=19.9u
  meas tran receive_vb_error max vb_error from=35u to=39.9u
  meas tran transmit_iref_ua min iref_ua from=15u to=19.9u
  meas tran receive_iref_ua min iref_ua from=35u to=39.9u
  let vb_error_pct = 100 * ((transmit_vb_error gt receive_vb_error) * transmit_vb_error + (transmit_vb_error le receive_vb_error) * receive_vb_error)
  let window_iref_ua = (transmit_iref_ua lt receive_iref_ua) * transmit_iref_ua + (transmit_iref_ua ge receive_iref_ua) * receive_iref_ua
  print vb_error_pct window_iref_ua
  if vb_error_pct lt 3 and window_iref_ua gt 0.5 * 0.95
    let idd_ua = -1e6 * transmit_amps
    print idd_ua
    let idd_ua = -1e6 * receive_amps
    print idd_ua
  else
    echo "vb off its trimmed value or iref under half its nominal: no figure"
  end
end
.endc
.end
