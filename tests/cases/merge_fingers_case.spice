* three fingers of one arm with source and drain alternating, one finger of another
.subckt pair a b g1 g2 body vss
X0 a g1 b body sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.9 ps=5.4 w=5 l=0.15
X1 b g1 a body sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.2 as=0.6 ps=5.1
+ w=5 l=0.15
X2 a g1 b body sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.9 ps=5.4 w=5 l=0.15
X3 a g2 vss body sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X4 g1 g2 vss sky130_fd_pr__res_high_po_1p41 l=12.16
C0 a vss 1.5e-14
.ends pair
