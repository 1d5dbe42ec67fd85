* two fingers of a shunt arm and a MIM unit, with wire resistors on tx, g and vss
.subckt arm vss g tx body
Rw0 tx tx__n0 2
Rw1 tx__n0 tx__drain0 3
Rw2 tx__n0 tx__drain1 6
Rw3 tx__n0 tx__plate 5
Rw4 g g__fingers 100
Rw5 vss vss__n0 10
Rw6 vss__n0 vss__source0 8
Rw7 vss__n0 vss__source1 8
Rw8 vss__n0 vss__plate 1
X0 tx__drain0 g__fingers vss__source0 body sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.9 ps=5.4 w=5 l=0.15
X1 vss__source1 g__fingers tx__drain1 body sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.4 as=0.8 ps=5.3
+ w=5 l=0.15
X2 tx__plate vss__plate sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 g__fingers body vss__n0 sky130_fd_pr__res_high_po_1p41 l=12.16
C0 tx__n0 vss 2e-15
C1 tx vss 1e-15
C2 tx__drain0 tx__drain1 5e-16
C3 g vss__n0 1e-15
.ends arm
