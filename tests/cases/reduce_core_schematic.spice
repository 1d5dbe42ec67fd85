** the schematic of reduce_core_case.spice
.subckt arm tx g body vss
XMsh tx g vss body sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.7 as=1.7 pd=10.7 ps=10.7 nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCblock tx vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XRbias g body vss sky130_fd_pr__res_high_po W=1.41 L=12 mult=1 m=1
.ends
