* wire-load estimates of the top level; each leaves when its block is drawn
* about 0.1 fF/um of metal 2 to 3 over the substrate, from a floorplan of 300 x 250 um
* the runs from the drivers to the arms lie inside the drawn switch core, whose extraction carries them

.subckt wire_loads ant tx rx tx_en rx_en trim0 trim1 trim2 trim3 vbias_test
+ series_tx_n series_rx_n shunt_tx_n shunt_rx_n
+ vb vbody iref ibuf vset vg iptat vss

* rf pins, wide metal 3 from the core to the pads' edge
cant ant vss 30f
ctx tx vss 30f
crx rx vss 30f

* control and trim inputs from the macro's edge
ctx_en tx_en vss 15f
crx_en rx_en vss 15f
ctrim0 trim0 vss 15f
ctrim1 trim1 vss 15f
ctrim2 trim2 vss 15f
ctrim3 trim3 vss 15f
cvbias_test vbias_test vss 20f

* decode to drivers
cseries_tx_n series_tx_n vss 10f
cseries_rx_n series_rx_n vss 10f
cshunt_tx_n shunt_tx_n vss 10f
cshunt_rx_n shunt_rx_n vss 10f

* bias nets
cvb vb vss 40f
cvbody vbody vss 30f
ciref iref vss 10f
cibuf ibuf vss 15f
cvset vset vss 10f

* gate rail from the pump to its three drivers and C_VG
cvg vg vss 40f
ciptat iptat vss 10f
.ends wire_loads
