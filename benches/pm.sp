arundo-switch bias buffer loop gain, loop broken at the buffer's inverting input
.include ../spice/arundo_switch.spice
.include macro_fixture.inc

vsup vdd 0 dc {vdd}
vtx_en tx_en_drive 0 dc {vdd}
vrx_en rx_en_drive 0 dc 0
rtx_en tx_en_drive tx_en 1k
rrx_en rx_en_drive rx_en 1k
rl_tx tx 0 50
rl_ant ant 0 50
rl_rx rx 0 50

* loop break: dc closed through lbreak, ac driven through cbreak
lbreak vb fb 1g
cbreak fb inject 1
vinject inject 0 dc 0 ac 1

* wrapped so that probes keep the paths of the other benches
.subckt open_loop ant tx rx tx_en rx_en trim0 trim1 trim2 trim3 vbias_test vdd vss vb fb
xopen ant tx rx tx_en rx_en trim0 trim1 trim2 trim3 vbias_test vdd vss vb fb arundo_switch_open
.ends open_loop
xdut ant tx rx tx_en rx_en trim0 trim1 trim2 trim3 vbias_test vdd 0 vb fb open_loop

.control
.include trim_search.inc
if $bias_live = 1
  * Behind R_T the trim probe loads VB with about 20 kohm near the crossover and damps the
  * output pole, so the margin is read with the probe and again with vbias_test carrying
  * its wire load alone, as in a system; each in transmit, receive and isolate
  set load_name = ( probe unloaded )
  set mode_name = ( transmit receive isolate )
  set margin_probe = 360
  set margin_unloaded = 360
  foreach load 1 2
    if $load = 2
      alter cprobe = 0
    end
    foreach mode 1 2 3
      let tx_level = $corner_supply * ($mode = 1)
      let rx_level = $corner_supply * ($mode = 2)
      alter vtx_en dc = $&tx_level
      alter vrx_en dc = $&rx_level

      ac dec 40 1 1g
      let loop = -v(vb) / v(fb)
      let loop_db = db(loop)
      let loop_deg = 180 / pi * cph(loop)
      meas ac loop_dc_db find loop_db at=1
      meas ac unity_hz when loop_db=0 fall=1
      meas ac unity_deg find loop_deg when loop_db=0 fall=1
      let margin = 180 + unity_deg
      echo "$load_name[$load], $mode_name[$mode]: margin $&margin degrees, unity gain at $&unity_hz Hz"
      if $load = 1
        if margin < $margin_probe
          set margin_probe = "$&margin"
        end
      else
        if margin < $margin_unloaded
          set margin_unloaded = "$&margin"
        end
      end
    end
  end

  let phase_margin_probe_deg = $margin_probe
  let phase_margin_unloaded_deg = $margin_unloaded
  let phase_margin_deg = phase_margin_probe_deg
  if phase_margin_unloaded_deg < phase_margin_probe_deg
    let phase_margin_deg = phase_margin_unloaded_deg
  end
  print phase_margin_probe_deg phase_margin_unloaded_deg phase_margin_deg
end
.endc
.end
