arundo-switch mode switching time, every change among transmit, receive and isolate
.include ../spice/arundo_switch.spice
.include macro_fixture.inc

* Each mode is held 1 us, because an output that turns off settles through R_B and C_DC
* and the next change must start from a settled bias.
.param hold = 1u
.param edge1 = 20n
.param edge2 = {edge1 + hold}
.param edge3 = {edge2 + hold}
.param edge4 = {edge3 + hold}
.param stop = {edge4 + hold}
.csparam edge1 = {edge1}
.csparam edge2 = {edge2}
.csparam edge3 = {edge3}
.csparam edge4 = {edge4}
.csparam stop = {stop}

* run 1 with the tone at tx: isolate, transmit, receive, transmit, isolate
vsup vdd 0 dc {vdd}
vtx_en tx_en_drive 0 dc 0 pwl(0 0 {edge1} 0 {edge1 + 1n} {vdd} {edge2} {vdd} {edge2 + 1n} 0
+ {edge3} 0 {edge3 + 1n} {vdd} {edge4} {vdd} {edge4 + 1n} 0)
vrx_en rx_en_drive 0 dc 0 pwl(0 0 {edge2} 0 {edge2 + 1n} {vdd} {edge3} {vdd} {edge3 + 1n} 0)
rtx_en tx_en_drive tx_en 1k
rrx_en rx_en_drive rx_en 1k

* -10 dBm, 0.2 V open circuit behind 50 ohm
vs_tx tx_src 0 dc 0 sin(0 0.2 2.45g)
vs_ant ant_src 0 dc 0 sin(0 0 2.45g)
rs_tx tx_src tx 50
rs_ant ant_src ant 50
rl_rx rx 0 50

xdut ant tx rx tx_en rx_en trim0 trim1 trim2 trim3 vbias_test vdd 0 arundo_switch

* the gate rail starts at the low edge of its window
.include rail_precharge.inc

.control
.include trim_search.inc
if $bias_live = 1
  foreach index 1 2 3 4
    let rise = edge$index + 1e-9
    set rise$index = "$&rise"
  end
  define larger(first, second) (first gt second) * first + (first le second) * second
  define arm_peak(drain, gate, source, body) larger(larger(larger(abs(drain - source), abs(gate - drain)), larger(abs(gate - source), abs(body - drain))), larger(abs(gate - body), abs(body - source)))
  define smaller(first, second) (first lt second) * first + (first ge second) * second

  * up to 1000 Newton iterations a gmin step in the transients' operating points, as in il
  option itl1=1000
  save tx_en rx_en ant rx xdut.xopen.vbody xdut.xopen.vg
  + xdut.xopen.xcore.ant_i xdut.xopen.xcore.tx_i xdut.xopen.xcore.rx_i xdut.xopen.xcore.sh_b
  + xdut.xopen.xcore.gate_txs xdut.xopen.xcore.gate_rxs xdut.xopen.xcore.gate_txh xdut.xopen.xcore.gate_rxh
  + xdut.xopen.xcore.body_txs xdut.xopen.xcore.body_rxs xdut.xopen.xcore.body_txh xdut.xopen.xcore.body_rxh
  foreach run 1 2
    if $run = 2
      * run 2 with the tone at ant: isolate, receive, transmit, receive, isolate
      alter @vtx_en[pwl] = [ 0 0 $&edge2 0 $rise2 $corner_supply $&edge3 $corner_supply $rise3 0 ]
      alter @vrx_en[pwl] = [ 0 0 $&edge1 0 $rise1 $corner_supply $&edge2 $corner_supply $rise2 0 $&edge3 0 $rise3 $corner_supply $&edge4 $corner_supply $rise4 0 ]
      alter @vs_tx[sin] = [ 0 0 2.45g ]
      alter @vs_ant[sin] = [ 0 0.2 2.45g ]
    end
    tran 20p $&stop 0 20p
    let time_points = length(time)
    print time_points
    meas tran vbody_rest find v(xdut.xopen.vbody) at=19n
    meas tran vbody_low min v(xdut.xopen.vbody) from=20n to=$&stop
    let vbody_dip_mv = 1000 * (vbody_rest - vbody_low)
    print vbody_dip_mv

    * largest drain-source, gate-drain, gate-source and body-drain voltage of any arm
    let device_v = arm_peak(v(xdut.xopen.xcore.tx_i), v(xdut.xopen.xcore.gate_txs), v(xdut.xopen.xcore.ant_i), v(xdut.xopen.xcore.body_txs))
    let device_v = larger(device_v, arm_peak(v(xdut.xopen.xcore.rx_i), v(xdut.xopen.xcore.gate_rxs), v(xdut.xopen.xcore.ant_i), v(xdut.xopen.xcore.body_rxs)))
    let device_v = larger(device_v, arm_peak(v(xdut.xopen.xcore.tx_i), v(xdut.xopen.xcore.gate_txh), v(xdut.xopen.xcore.sh_b), v(xdut.xopen.xcore.body_txh)))
    let device_v = larger(device_v, arm_peak(v(rx), v(xdut.xopen.xcore.gate_rxh), 0 * v(rx), v(xdut.xopen.xcore.body_rxh)))

    * the lower of the two series gates over ant_i: both arms conduct only where it passes a threshold
    let overlap_v = smaller(v(xdut.xopen.xcore.gate_txs) - v(xdut.xopen.xcore.ant_i), v(xdut.xopen.xcore.gate_rxs) - v(xdut.xopen.xcore.ant_i))
    if $run = 1
      wrdata tswitch_tx.dat v(tx_en) v(rx_en) v(ant) device_v v(xdut.xopen.vg) overlap_v
    else
      wrdata tswitch_rx.dat v(tx_en) v(rx_en) v(rx) device_v v(xdut.xopen.vg) overlap_v
    end
  end
end
.endc
.end
