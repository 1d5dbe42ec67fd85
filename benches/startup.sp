arundo-switch bias start-up on a fast and a slow supply ramp
.include ../spice/arundo_switch.spice
.include macro_fixture.inc

* ramp time set before each run
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vtx_en tx_en_drive 0 dc {vdd} pwl(0 0 1u {vdd})
vrx_en rx_en_drive 0 dc 0
rtx_en tx_en_drive tx_en 1k
rrx_en rx_en_drive rx_en 1k
rl_tx tx 0 50
rl_ant ant 0 50
rl_rx rx 0 50

xdut ant tx rx tx_en rx_en trim0 trim1 trim2 trim3 vbias_test vdd 0 arundo_switch

.control
.include trim_search.inc
if $bias_live = 1
  * the corner's own live bias with the trimmed code is the final value; ready is vb within 3% and vbody within 10 mV
  set final_vb = "$&corner_vb"
  let final_vbody = v(xdut.xopen.vbody)
  set final_vbody = "$&final_vbody"
  save vdd xdut.vb xdut.xopen.vbody @m.xdut.xopen.xref.xmn8c.msky130_fd_pr__nfet_01v8_lvt[id]

  * fast ramp, 1 us
  tran 5n 30u
  let error = abs(v(xdut.vb) - $final_vb) - 0.03 * $final_vb
  let body_error = abs(v(xdut.xopen.vbody) - $final_vbody) - 0.01
  let error = (error gt body_error) * error + (error le body_error) * body_error
  let ready_level = 0.9 * $corner_supply
  meas tran supply_ready when v(vdd)=$&ready_level rise=1
  meas tran bias_settled when error=0 cross=last
  meas tran end_vb find v(xdut.vb) at=30u
  meas tran end_iref find @m.xdut.xopen.xref.xmn8c.msky130_fd_pr__nfet_01v8_lvt[id] at=30u
  let fast_live = end_vb gt 0.5 and end_vb lt 1.1 and 1e6 * end_iref gt 0.5 * 0.95 and error[length(error) - 1] lt 0
  if fast_live
    let bias_ready_us = 1e6 * (bias_settled - supply_ready)
    if bias_ready_us lt 0
      let bias_ready_us = 0
    end
    print bias_ready_us
  else
    echo "fast ramp: bias dead or unsettled at 30 us: no figure"
  end

  * slow ramp, 100 us
  alter @vsup[pwl] = [ 0 0 100u $corner_supply ]
  alter @vtx_en[pwl] = [ 0 0 100u $corner_supply ]
  tran 20n 150u
  let error = abs(v(xdut.vb) - $final_vb) - 0.03 * $final_vb
  let body_error = abs(v(xdut.xopen.vbody) - $final_vbody) - 0.01
  let error = (error gt body_error) * error + (error le body_error) * body_error
  let ready_level = 0.9 * $corner_supply
  meas tran supply_ready when v(vdd)=$&ready_level rise=1
  meas tran bias_settled when error=0 cross=last
  meas tran end_vb find v(xdut.vb) at=150u
  meas tran end_iref find @m.xdut.xopen.xref.xmn8c.msky130_fd_pr__nfet_01v8_lvt[id] at=150u
  let slow_live = end_vb gt 0.5 and end_vb lt 1.1 and 1e6 * end_iref gt 0.5 * 0.95 and error[length(error) - 1] lt 0
  if slow_live
    let bias_ready_us = 1e6 * (bias_settled - supply_ready)
    if bias_ready_us lt 0
      let bias_ready_us = 0
    end
    print bias_ready_us
  else
    echo "slow ramp: bias dead or unsettled at 150 us: no figure"
  end
end
.endc
.end
