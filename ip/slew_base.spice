* Slow-mode base turn-on

.subckt slew_base up dnb slow slowb pu0 pu1 pu2 pu3 pu4 pd0b pd1b pd2b pd3b pd4b gp gn VDDIO VSSD params: unit_p=0.5 unit_n=1 length_p=1.6 length_n=1.6 clamp_p=20 clamp_n=20

* Invert up and dnb for the clamps
* Small inverters, so the clamps start a little after the other half's gate has begun to turn off.
XPI upb up VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={2} l=0.5 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)}
XNI upb up VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={1} l=0.5 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
XPJ dn dnb VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={2} l=0.5 ad={0.29*2} as={0.29*2} pd={2*(2+0.29)} ps={2*(2+0.29)}
XNJ dn dnb VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={1} l=0.5 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}

* Drop gp quickly to about a threshold above VSSD
* 20 um clamps, about half the fast-mode turn-on device of the base leg, cross the dead travel nearly as fast as fast mode does.
* The PMOS stops conducting near its own threshold, so gp crosses the dead part of its travel at full speed and the slow branches below carry it through the range where the base leg conducts.
XPCL gp upb pcl VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={clamp_p} l=0.5 ad={0.29*clamp_p} as={0.29*clamp_p} pd={2*(clamp_p+0.29)} ps={2*(clamp_p+0.29)}
XNCS pcl slow VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={clamp_p} l=0.5 ad={0.29*clamp_p} as={0.29*clamp_p} pd={2*(clamp_p+0.29)} ps={2*(clamp_p+0.29)}

* Raise gn quickly to about a threshold below VDDIO
XNCL gn dn ncl VSSD sky130_fd_pr__nfet_g5v0d10v5 w={clamp_n} l=0.5 ad={0.29*clamp_n} as={0.29*clamp_n} pd={2*(clamp_n+0.29)} ps={2*(clamp_n+0.29)}
XPCS ncl slowb VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={2*clamp_n} l=0.5 ad={0.29*2*clamp_n} as={0.29*2*clamp_n} pd={2*(2*clamp_n+0.29)} ps={2*(2*clamp_n+0.29)}

* Pull gp down with the pull-up code
* Each branch is weighted as its code bit, so the turn-on current follows the calibrated code and grows at the slow corners, where the transistors are weak.
* Channels of 1.6 um set the current, which balances the slow edge at fast (more than twice the fast edge) against the slow-mode delay at slow (under 5 ns). unit_p keeps the bit-0 device near the minimum width.
XNU0 gp up nu0 VSSD sky130_fd_pr__nfet_g5v0d10v5 w={1*unit_p} l={length_p} ad={0.29*1*unit_p} as={0.29*1*unit_p} pd={2*(1*unit_p+0.29)} ps={2*(1*unit_p+0.29)}
XNC0 nu0 pu0 nsw VSSD sky130_fd_pr__nfet_g5v0d10v5 w={2*unit_p} l=0.5 ad={0.29*2*unit_p} as={0.29*2*unit_p} pd={2*(2*unit_p+0.29)} ps={2*(2*unit_p+0.29)}
XNU1 gp up nu1 VSSD sky130_fd_pr__nfet_g5v0d10v5 w={2*unit_p} l={length_p} ad={0.29*2*unit_p} as={0.29*2*unit_p} pd={2*(2*unit_p+0.29)} ps={2*(2*unit_p+0.29)}
XNC1 nu1 pu1 nsw VSSD sky130_fd_pr__nfet_g5v0d10v5 w={4*unit_p} l=0.5 ad={0.29*4*unit_p} as={0.29*4*unit_p} pd={2*(4*unit_p+0.29)} ps={2*(4*unit_p+0.29)}
XNU2 gp up nu2 VSSD sky130_fd_pr__nfet_g5v0d10v5 w={4*unit_p} l={length_p} ad={0.29*4*unit_p} as={0.29*4*unit_p} pd={2*(4*unit_p+0.29)} ps={2*(4*unit_p+0.29)}
XNC2 nu2 pu2 nsw VSSD sky130_fd_pr__nfet_g5v0d10v5 w={8*unit_p} l=0.5 ad={0.29*8*unit_p} as={0.29*8*unit_p} pd={2*(8*unit_p+0.29)} ps={2*(8*unit_p+0.29)}
XNU3 gp up nu3 VSSD sky130_fd_pr__nfet_g5v0d10v5 w={8*unit_p} l={length_p} ad={0.29*8*unit_p} as={0.29*8*unit_p} pd={2*(8*unit_p+0.29)} ps={2*(8*unit_p+0.29)}
XNC3 nu3 pu3 nsw VSSD sky130_fd_pr__nfet_g5v0d10v5 w={16*unit_p} l=0.5 ad={0.29*16*unit_p} as={0.29*16*unit_p} pd={2*(16*unit_p+0.29)} ps={2*(16*unit_p+0.29)}
XNU4 gp up nu4 VSSD sky130_fd_pr__nfet_g5v0d10v5 w={16*unit_p} l={length_p} ad={0.29*16*unit_p} as={0.29*16*unit_p} pd={2*(16*unit_p+0.29)} ps={2*(16*unit_p+0.29)}
XNC4 nu4 pu4 nsw VSSD sky130_fd_pr__nfet_g5v0d10v5 w={32*unit_p} l=0.5 ad={0.29*32*unit_p} as={0.29*32*unit_p} pd={2*(32*unit_p+0.29)} ps={2*(32*unit_p+0.29)}
* Off in fast mode, so the fast edges and their gaps are as without slew control
XNSW nsw slow VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={64*unit_p} l=0.5 ad={0.29*64*unit_p} as={0.29*64*unit_p} pd={2*(64*unit_p+0.29)} ps={2*(64*unit_p+0.29)}

* Pull gn up with the pull-down code
* The PMOS branches are twice as wide for their lower mobility.
XPD0 gn dnb pd0 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={1*unit_n} l={length_n} ad={0.29*1*unit_n} as={0.29*1*unit_n} pd={2*(1*unit_n+0.29)} ps={2*(1*unit_n+0.29)}
XPC0 pd0 pd0b psw VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={2*unit_n} l=0.5 ad={0.29*2*unit_n} as={0.29*2*unit_n} pd={2*(2*unit_n+0.29)} ps={2*(2*unit_n+0.29)}
XPD1 gn dnb pd1 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={2*unit_n} l={length_n} ad={0.29*2*unit_n} as={0.29*2*unit_n} pd={2*(2*unit_n+0.29)} ps={2*(2*unit_n+0.29)}
XPC1 pd1 pd1b psw VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={4*unit_n} l=0.5 ad={0.29*4*unit_n} as={0.29*4*unit_n} pd={2*(4*unit_n+0.29)} ps={2*(4*unit_n+0.29)}
XPD2 gn dnb pd2 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={4*unit_n} l={length_n} ad={0.29*4*unit_n} as={0.29*4*unit_n} pd={2*(4*unit_n+0.29)} ps={2*(4*unit_n+0.29)}
XPC2 pd2 pd2b psw VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={8*unit_n} l=0.5 ad={0.29*8*unit_n} as={0.29*8*unit_n} pd={2*(8*unit_n+0.29)} ps={2*(8*unit_n+0.29)}
XPD3 gn dnb pd3 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={8*unit_n} l={length_n} ad={0.29*8*unit_n} as={0.29*8*unit_n} pd={2*(8*unit_n+0.29)} ps={2*(8*unit_n+0.29)}
XPC3 pd3 pd3b psw VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={16*unit_n} l=0.5 ad={0.29*16*unit_n} as={0.29*16*unit_n} pd={2*(16*unit_n+0.29)} ps={2*(16*unit_n+0.29)}
XPD4 gn dnb pd4 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={16*unit_n} l={length_n} ad={0.29*16*unit_n} as={0.29*16*unit_n} pd={2*(16*unit_n+0.29)} ps={2*(16*unit_n+0.29)}
XPC4 pd4 pd4b psw VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={32*unit_n} l=0.5 ad={0.29*32*unit_n} as={0.29*32*unit_n} pd={2*(32*unit_n+0.29)} ps={2*(32*unit_n+0.29)}
XPSW psw slowb VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={64*unit_n} l=0.5 ad={0.29*64*unit_n} as={0.29*64*unit_n} pd={2*(64*unit_n+0.29)} ps={2*(64*unit_n+0.29)}

.ends slew_base
