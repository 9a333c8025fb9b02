* Replica gate driver

.subckt rep_driver en enb code codeb gp gn VDDIO VSSD

* Gate pull-up replica bit
* Static gates switch rail to rail, so the replica switch sees the same 0 V or VDDIO as a main leg.
XPP1 gp en VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP2 gp code VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP1 gp en np1 VSSD sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP2 np1 code VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate pull-down replica bit
XPN1 gn enb pn1 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPN2 pn1 codeb VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNN1 gn enb VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNN2 gn codeb VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends rep_driver
