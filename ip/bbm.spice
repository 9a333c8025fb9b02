* Break-before-make split

.subckt bbm data datab oe up dnb up_s dnb_s VDDIO VSSD

* Gate pull-up phase
* 8 um input devices, because upn also drives the wide XNUO
* The gap between the phases comes from ls_data, which raises data only after datab has fallen and the reverse. Both paths here are kept short and equal so that the gap survives.
XPU1 upn data VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU2 upn oe VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNU1 upn data nu1 VSSD sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNU2 nu1 oe VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Drive up
* 18/13 drives six leg_driver inputs (43 LSB) and 63 fF of wire; the wider NMOS keeps the turn-off within 0.4 ns at slow
XPUO up upn VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
XNUO up upn VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58

* Gate and drive dnb
* single stage so that the pull-down path has no more delay than the pull-up path after the slower outb of ls_data
* 16 um NMOS pair, because dnb falling turns the pull-down on and was the slower edge of the fast mode
XPD1 dnb datab VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XPD2 dnb oe VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XND1 dnb datab nd1 VSSD sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XND2 nd1 oe VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Copies for the slow-mode blocks
* slew_base's branches load these two copies instead of the leg drivers' buses. Each copy is made from the same node as its bus, so it turns the slow branches on with the bus.
* The 1 um devices release the branches about 0.3 ns after the bus turns the leg drivers off, so the turn-off device already holds each base gate when the long branch gates kick it.
XPUS up_s upn VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNUS up_s upn VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDS1 dnb_s datab VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDS2 dnb_s oe VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDS1 dnb_s datab nds1 VSSD sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNDS2 nds1 oe VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends bbm
