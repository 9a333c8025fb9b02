* Leg gate driver

.subckt leg_driver up dnb up_slow dnb_slow slow slowb en_pu en_pdb gp gn VDDIO VSSD params: weight=1 hold=20

* Scale with leg weight
* Widths scale with weight+0.4 rather than weight, because every gate net carries a fixed 100 um of wire (about 0.4 LSB of load).
.param size={weight+0.4}

* Gate pull-up with code and slow phase
* The enable and up_slow devices are twice as wide, so the three-high stack pulls pn down about as fast as a pair of single width would, and up sees no more load.
XPP1 pn up VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={1.2*size} l=0.5 ad={0.29*1.2*size} as={0.29*1.2*size} pd={2*(1.2*size+0.29)} ps={2*(1.2*size+0.29)}
XPP2 pn en_pu VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={1.2*size} l=0.5 ad={0.29*1.2*size} as={0.29*1.2*size} pd={2*(1.2*size+0.29)} ps={2*(1.2*size+0.29)}
* up_slow only has to hold pn high for a few ns until it rises
XPP3 pn up_slow VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={0.5*size} l=0.5 ad={0.29*0.5*size} as={0.29*0.5*size} pd={2*(0.5*size+0.29)} ps={2*(0.5*size+0.29)}
XNP1 pn up np1 VSSD sky130_fd_pr__nfet_g5v0d10v5 w={1*size} l=0.5 ad={0.29*1*size} as={0.29*1*size} pd={2*(1*size+0.29)} ps={2*(1*size+0.29)}
XNP2 np1 en_pu np2 VSSD sky130_fd_pr__nfet_g5v0d10v5 w={2*size} l=0.5 ad={0.29*2*size} as={0.29*2*size} pd={2*(2*size+0.29)} ps={2*(2*size+0.29)}
XNP3 np2 up_slow VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={2*size} l=0.5 ad={0.29*2*size} as={0.29*2*size} pd={2*(2*size+0.29)} ps={2*(2*size+0.29)}

* Buffer to gp
* 5 and 3 um per LSB drive four sub-leg gates and their wire per LSB
* XNPM is 3 um per LSB against the capacitor on pm, so gp leaves the on level quickly and the other half waits at least 0.1 ns at fast.
XPPM pm pn VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={2*size} l=0.5 ad={0.29*2*size} as={0.29*2*size} pd={2*(2*size+0.29)} ps={2*(2*size+0.29)}
XNPM pm pn VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={3*size} l=0.5 ad={0.29*3*size} as={0.29*3*size} pd={2*(3*size+0.29)} ps={2*(3*size+0.29)}
XPPO gp pm VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={5*size} l=0.5 ad={0.29*5*size} as={0.29*5*size} pd={2*(5*size+0.29)} ps={2*(5*size+0.29)}
XNPO gp pm npf VSSD sky130_fd_pr__nfet_g5v0d10v5 w={3*size} l=0.5 ad={0.29*3*size} as={0.29*3*size} pd={2*(3*size+0.29)} ps={2*(3*size+0.29)}
* XNPF cuts the turn-on path in slow mode, where slew_base turns the base leg on. At three times the width of XNPO it costs the fast-mode turn-on about a quarter of its drive.
XNPF npf slowb VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={9*size} l=0.5 ad={0.29*9*size} as={0.29*9*size} pd={2*(9*size+0.29)} ps={2*(9*size+0.29)}

* Hold pm low while VDDIO ramps
* Nothing drives pm below the thick-oxide threshold, so this capacitor to VSSD outweighs the gate of XPPO and lets XPPO pull gp up gradually rather than in one step. Its n-well sits on VSSD to stay in accumulation at every level of pm.
XCPM VSSD pm VSSD VSSD sky130_fd_pr__pfet_g5v0d10v5 w={8*size} l=1 ad={0.29*8*size} as={0.29*8*size} pd={2*(8*size+0.29)} ps={2*(8*size+0.29)}

* Hold gp near VDDIO while VDDIO ramps
* Without it gp rests at about 0.72 of VDDIO until XPPO conducts near 1 V, and closing that gap in under 100 ns couples about 80 fC through the legs onto the pad. hold is in fF per unit of size, like the widths (MIM, 2 fF/um2). The base driver takes 4, because slew_base drives its gate in slow mode, where the delay has little margin.
XCGP VDDIO gp sky130_fd_pr__cap_mim_m3_1 w={sqrt(hold/2*size)} l={sqrt(hold/2*size)}

* Gate pull-down with code and slow phase
* The enable and dnb_slow devices are twice as wide, as in the pull-up gate.
XPN1 nn dnb pn1 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={2*size} l=0.5 ad={0.29*2*size} as={0.29*2*size} pd={2*(2*size+0.29)} ps={2*(2*size+0.29)}
XPN2 pn1 en_pdb pn2 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={4*size} l=0.5 ad={0.29*4*size} as={0.29*4*size} pd={2*(4*size+0.29)} ps={2*(4*size+0.29)}
XPN3 pn2 dnb_slow VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={4*size} l=0.5 ad={0.29*4*size} as={0.29*4*size} pd={2*(4*size+0.29)} ps={2*(4*size+0.29)}
XNN1 nn dnb VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={0.8*size} l=0.5 ad={0.29*0.8*size} as={0.29*0.8*size} pd={2*(0.8*size+0.29)} ps={2*(0.8*size+0.29)}
XNN2 nn en_pdb VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={0.8*size} l=0.5 ad={0.29*0.8*size} as={0.29*0.8*size} pd={2*(0.8*size+0.29)} ps={2*(0.8*size+0.29)}
* dnb_slow only has to hold nn low for a few ns until it falls
XNN3 nn dnb_slow VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={0.3*size} l=0.5 ad={0.29*0.3*size} as={0.29*0.3*size} pd={2*(0.3*size+0.29)} ps={2*(0.3*size+0.29)}

* Buffer to gn
* 4 um per LSB raises the gates of four pull-down sub-legs
* XPNM is 4 um per LSB for the same turn-off reason as XNPM.
XPNM nm nn VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={4*size} l=0.5 ad={0.29*4*size} as={0.29*4*size} pd={2*(4*size+0.29)} ps={2*(4*size+0.29)}
XNNM nm nn VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={1*size} l=0.5 ad={0.29*1*size} as={0.29*1*size} pd={2*(1*size+0.29)} ps={2*(1*size+0.29)}
XPNO gn nm pnf VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={4*size} l=0.5 ad={0.29*4*size} as={0.29*4*size} pd={2*(4*size+0.29)} ps={2*(4*size+0.29)}
* XPNF cuts the turn-on path in slow mode, as XNPF does.
XPNF pnf slow VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={12*size} l=0.5 ad={0.29*12*size} as={0.29*12*size} pd={2*(12*size+0.29)} ps={2*(12*size+0.29)}
XNNO gn nm VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={2*size} l=0.5 ad={0.29*2*size} as={0.29*2*size} pd={2*(2*size+0.29)} ps={2*(2*size+0.29)}

* Hold nm high while VDDIO ramps
* For the same reason this capacitor to VDDIO outweighs the gate of XNNO, so gn is held at VSSD from the start.
XCNM VDDIO nm VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={6*size} l=1 ad={0.29*6*size} as={0.29*6*size} pd={2*(6*size+0.29)} ps={2*(6*size+0.29)}

.ends leg_driver
