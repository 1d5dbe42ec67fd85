arundo-switch input compression, tx to antenna at 2.45 GHz, transmit mode
.include ../spice/arundo_switch.spice
.include macro_fixture.inc

vsup vdd 0 dc {vdd}
vtx_en tx_en_drive 0 dc {vdd}
vrx_en rx_en_drive 0 dc 0
rtx_en tx_en_drive tx_en 1k
rrx_en rx_en_drive rx_en 1k

* Each power is held until the bias of tx_i and ant_i has settled behind R_B and C_DC,
* about 250 ns under rectification: 0, 10, 16 and 17 dBm, then 20 to 24 dBm by 1 dB.
* Powers with a small bias shift are held shortest. The jump from 17 to 20 dBm lifts tx_i
* about 50 mV, and at slow_hot the bias moved longest at 23 dBm, so both are held longest.
* With the boosted gates P1dB lies near 23 dBm at ff, so 24 dBm sets a figure there too
* and is held as long.
* open-circuit amplitude is 2 * sqrt(2 * 50 ohm * P)
vamp amplitude 0 dc 0 pwl(
+ 0 0.6325 150n 0.6325 151n 2.0000 300n 2.0000 301n 3.9905 550n 3.9905 551n 4.4774
+ 750n 4.4774 751n 6.3246 1550n 6.3246 1551n 7.0963 2100n 7.0963 2101n 7.9621
+ 2550n 7.9621 2551n 8.9337 3350n 8.9337 3351n 10.0237 4150n 10.0237)
btx tx_src 0 v = v(amplitude) * sin(2 * pi * 2.45e9 * time)
rs_tx tx_src tx 50
rl_ant ant 0 50
rl_rx rx 0 50

xdut ant tx rx tx_en rx_en trim0 trim1 trim2 trim3 vbias_test vdd 0 arundo_switch

* the gate rail starts at the low edge of its window
.include rail_precharge.inc

.control
.include trim_search.inc
if $bias_live = 1
  save tx_src ant xdut.xopen.vg xdut.xopen.xcore.ant_i xdut.xopen.xcore.tx_i xdut.xopen.xcore.rx_i
  + xdut.xopen.xcore.sh_b xdut.xopen.xcore.gate_txs xdut.xopen.xcore.gate_rxs
  + xdut.xopen.xcore.gate_txh xdut.xopen.xcore.body_rxs xdut.xopen.xcore.body_txh

  * Steps of at most 20 ps, about 20 points a period, so the long holds fit the run time.
  * Against steps of 2 ps they read the gain about 0.005 dB low.
  option reltol=1e-3 abstol=1e-13 vntol=1e-7 itl1=1000
  tran 5p 4150n 0 20p
  let time_points = length(time)
  print time_points
  wrdata p1db.dat v(tx_src) v(ant) v(xdut.xopen.xcore.tx_i) v(xdut.xopen.xcore.ant_i) v(xdut.xopen.vg)

  * device voltages of the off arms and the on arm's gate
  let rxs_ds = abs(v(xdut.xopen.xcore.ant_i) - v(xdut.xopen.xcore.rx_i))
  let rxs_gs = abs(v(xdut.xopen.xcore.gate_rxs) - v(xdut.xopen.xcore.ant_i))
  let rxs_gd = abs(v(xdut.xopen.xcore.gate_rxs) - v(xdut.xopen.xcore.rx_i))
  let rxs_bd = abs(v(xdut.xopen.xcore.body_rxs) - v(xdut.xopen.xcore.rx_i))
  let txh_ds = abs(v(xdut.xopen.xcore.tx_i) - v(xdut.xopen.xcore.sh_b))
  let txh_gd = abs(v(xdut.xopen.xcore.gate_txh) - v(xdut.xopen.xcore.tx_i))
  let txh_gs = abs(v(xdut.xopen.xcore.gate_txh) - v(xdut.xopen.xcore.sh_b))
  let txh_bd = abs(v(xdut.xopen.xcore.body_txh) - v(xdut.xopen.xcore.tx_i))
  let txs_gs = abs(v(xdut.xopen.xcore.gate_txs) - v(xdut.xopen.xcore.ant_i))
  meas tran run_peak_rxs_ds max rxs_ds
  meas tran run_peak_rxs_gs max rxs_gs
  meas tran run_peak_rxs_gd max rxs_gd
  meas tran run_peak_rxs_bd max rxs_bd
  meas tran run_peak_txh_ds max txh_ds
  meas tran run_peak_txh_gd max txh_gd
  meas tran run_peak_txh_gs max txh_gs
  meas tran run_peak_txh_bd max txh_bd
  meas tran run_peak_txs_gs max txs_gs

  * the largest of them at each time point, for the post script's steps
  let device_v = rxs_ds
  let device_v = (rxs_gs gt device_v) * rxs_gs + (rxs_gs le device_v) * device_v
  let device_v = (rxs_gd gt device_v) * rxs_gd + (rxs_gd le device_v) * device_v
  let device_v = (rxs_bd gt device_v) * rxs_bd + (rxs_bd le device_v) * device_v
  let device_v = (txh_ds gt device_v) * txh_ds + (txh_ds le device_v) * device_v
  let device_v = (txh_gd gt device_v) * txh_gd + (txh_gd le device_v) * device_v
  let device_v = (txh_gs gt device_v) * txh_gs + (txh_gs le device_v) * device_v
  let device_v = (txh_bd gt device_v) * txh_bd + (txh_bd le device_v) * device_v
  let device_v = (txs_gs gt device_v) * txs_gs + (txs_gs le device_v) * device_v
  wrdata p1db_devices.dat device_v
end
.endc
.end
