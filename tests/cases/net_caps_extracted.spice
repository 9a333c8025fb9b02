* legs, extracted by Magic
.subckt legs pad g0 VDDIO VSSD
X0 sw g0 VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=2.05 l=0.5
Cw0 pad VSSD 20f
Cw1 pad g0 1e-15
Cw2 g0 VSSD
+ 3.5e-15
Cw3 VDDIO VSSD 0.1p
.ends legs
