* Leg gate driver

.subckt leg_driver up dnb en_pu en_pdb gp gn VDDIO VSSD params: weight=1

* Scale with leg weight
* Widths scale with weight+0.4 rather than weight, because every gate net carries a fixed 100 um of wire (about 0.4 LSB of load).
.param size={weight+0.4}

* Gate pull-up with code
XPP1 pn up VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={1.2*size} l=0.5 ad={0.29*1.2*size} as={0.29*1.2*size} pd={2*(1.2*size+0.29)} ps={2*(1.2*size+0.29)}
XPP2 pn en_pu VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={1.2*size} l=0.5 ad={0.29*1.2*size} as={0.29*1.2*size} pd={2*(1.2*size+0.29)} ps={2*(1.2*size+0.29)}
XNP1 pn up np1 VSSD sky130_fd_pr__nfet_g5v0d10v5 w={1*size} l=0.5 ad={0.29*1*size} as={0.29*1*size} pd={2*(1*size+0.29)} ps={2*(1*size+0.29)}
XNP2 np1 en_pu VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={1*size} l=0.5 ad={0.29*1*size} as={0.29*1*size} pd={2*(1*size+0.29)} ps={2*(1*size+0.29)}

* Buffer to gp
* 5 and 3 um per LSB drive four sub-leg gates and their wire per LSB
XPPM pm pn VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={2*size} l=0.5 ad={0.29*2*size} as={0.29*2*size} pd={2*(2*size+0.29)} ps={2*(2*size+0.29)}
XNPM pm pn VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={1.5*size} l=0.5 ad={0.29*1.5*size} as={0.29*1.5*size} pd={2*(1.5*size+0.29)} ps={2*(1.5*size+0.29)}
XPPO gp pm VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={5*size} l=0.5 ad={0.29*5*size} as={0.29*5*size} pd={2*(5*size+0.29)} ps={2*(5*size+0.29)}
XNPO gp pm VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={3*size} l=0.5 ad={0.29*3*size} as={0.29*3*size} pd={2*(3*size+0.29)} ps={2*(3*size+0.29)}

* Hold pm low while VDDIO ramps
* Nothing drives pm below the thick-oxide threshold, so this capacitor to VSSD outweighs the gate of XPPO and lets XPPO pull gp up gradually rather than in one step. Its n-well sits on VSSD to stay in accumulation at every level of pm.
XCPM VSSD pm VSSD VSSD sky130_fd_pr__pfet_g5v0d10v5 w={8*size} l=1 ad={0.29*8*size} as={0.29*8*size} pd={2*(8*size+0.29)} ps={2*(8*size+0.29)}

* Gate pull-down with code
XPN1 nn dnb pn1 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={2*size} l=0.5 ad={0.29*2*size} as={0.29*2*size} pd={2*(2*size+0.29)} ps={2*(2*size+0.29)}
XPN2 pn1 en_pdb VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={2*size} l=0.5 ad={0.29*2*size} as={0.29*2*size} pd={2*(2*size+0.29)} ps={2*(2*size+0.29)}
XNN1 nn dnb VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={0.8*size} l=0.5 ad={0.29*0.8*size} as={0.29*0.8*size} pd={2*(0.8*size+0.29)} ps={2*(0.8*size+0.29)}
XNN2 nn en_pdb VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={0.8*size} l=0.5 ad={0.29*0.8*size} as={0.29*0.8*size} pd={2*(0.8*size+0.29)} ps={2*(0.8*size+0.29)}

* Buffer to gn
* 4 um per LSB raises the gates of four pull-down sub-legs
XPNM nm nn VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={2*size} l=0.5 ad={0.29*2*size} as={0.29*2*size} pd={2*(2*size+0.29)} ps={2*(2*size+0.29)}
XNNM nm nn VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={1*size} l=0.5 ad={0.29*1*size} as={0.29*1*size} pd={2*(1*size+0.29)} ps={2*(1*size+0.29)}
XPNO gn nm VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={4*size} l=0.5 ad={0.29*4*size} as={0.29*4*size} pd={2*(4*size+0.29)} ps={2*(4*size+0.29)}
XNNO gn nm VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={2*size} l=0.5 ad={0.29*2*size} as={0.29*2*size} pd={2*(2*size+0.29)} ps={2*(2*size+0.29)}

* Hold nm high while VDDIO ramps
* For the same reason this capacitor to VDDIO outweighs the gate of XNNO, so gn is held at VSSD from the start.
XCNM VDDIO nm VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={6*size} l=1 ad={0.29*6*size} as={0.29*6*size} pd={2*(6*size+0.29)} ps={2*(6*size+0.29)}

.ends leg_driver
