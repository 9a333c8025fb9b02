* Leg gate driver

.subckt leg_driver up dnb slow slowb en_pu en_pdb gp gn VDDIO VSSD params: weight=1 hold=20 ramp_p=0.3 ramp_n=0.25 ramp_length=5 off_min=3.5

* Scale with leg weight
* Widths scale with weight+0.4 rather than weight, because every gate net carries a fixed 100 um of wire (about 0.4 LSB of load).
.param size={weight+0.4}
* The turn-off devices of the lightest leg are sized as for 3.5 LSB, because its gate couples to its neighbours' gate trunks inside the drawn legs and must stay within 0.2 V of its off rail while they switch.
.param off_size={max(size, off_min)}

* Gate pull-up with code
* XPP1 is 1.8 um per LSB, because pn rising starts the turn-off
XPP1 pn up VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={1.8*size} l=0.5 ad={0.29*1.8*size} as={0.29*1.8*size} pd={2*(1.8*size+0.29)} ps={2*(1.8*size+0.29)}
XPP2 pn en_pu VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={1.2*size} l=0.5 ad={0.29*1.2*size} as={0.29*1.2*size} pd={2*(1.2*size+0.29)} ps={2*(1.2*size+0.29)}
XNP1 pn up np1 VSSD sky130_fd_pr__nfet_g5v0d10v5 w={1.2*size} l=0.5 ad={0.29*1.2*size} as={0.29*1.2*size} pd={2*(1.2*size+0.29)} ps={2*(1.2*size+0.29)}
* static enable, twice as wide so the stack pulls pn down nearly as fast as a single device
XNP2 np1 en_pu VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={2.4*size} l=0.5 ad={0.29*2.4*size} as={0.29*2.4*size} pd={2*(2.4*size+0.29)} ps={2*(2.4*size+0.29)}

* Turn-off phase to gp
* pm drives only the turn-off device and the slow ramp, so its hold capacitor stays off the turn-on path.
* XNPM is 4.5 um per LSB, so gp leaves the on level quickly and the other half waits at least 0.1 ns at fast.
XPPM pm pn VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={1*size} l=0.5 ad={0.29*1*size} as={0.29*1*size} pd={2*(1*size+0.29)} ps={2*(1*size+0.29)}
XNPM pm pn VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={4.5*size} l=0.5 ad={0.29*4.5*size} as={0.29*4.5*size} pd={2*(4.5*size+0.29)} ps={2*(4.5*size+0.29)}
XPPO gp pm VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={5*off_size} l=0.5 ad={0.29*5*off_size} as={0.29*5*off_size} pd={2*(5*off_size+0.29)} ps={2*(5*off_size+0.29)}

* Fast turn-on phase to gp
* pmf = pn low and slow low. The split gate keeps the mode switch out of series with the turn-on device. The base driver takes slew_h on slow, and the binary drivers take up_held, which frees them once the slow-mode delay has run out.
XPF1 pf1 slow VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={3*size} l=0.5 ad={0.29*3*size} as={0.29*3*size} pd={2*(3*size+0.29)} ps={2*(3*size+0.29)}
XPF2 pmf pn pf1 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={3*size} l=0.5 ad={0.29*3*size} as={0.29*3*size} pd={2*(3*size+0.29)} ps={2*(3*size+0.29)}
XNF1 pmf pn VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={1*size} l=0.5 ad={0.29*1*size} as={0.29*1*size} pd={2*(1*size+0.29)} ps={2*(1*size+0.29)}
XNF2 pmf slow VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNPO gp pmf VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={3*size} l=0.5 ad={0.29*3*size} as={0.29*3*size} pd={2*(3*size+0.29)} ps={2*(3*size+0.29)}

* Slow turn-on ramp of gp
* A long weak device on pm, on in both modes, so gp is driven at every instant. In slow mode it starts the leg's turn-on at the edge, at the same rate per LSB for every weight, until the fast turn-on device joins. 5 um channels keep it weak enough at fast that the slow-mode edge stays twice the fast-mode edge.
XNPS gp pm VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={max(0.42, ramp_p*size)} l={ramp_length} ad={0.29*max(0.42, ramp_p*size)} as={0.29*max(0.42, ramp_p*size)} pd={2*(max(0.42, ramp_p*size)+0.29)} ps={2*(max(0.42, ramp_p*size)+0.29)}

* Hold pm low while VDDIO ramps
* Nothing drives pm below the thick-oxide threshold, so this capacitor to VSSD outweighs the gate of XPPO and lets XPPO pull gp up gradually rather than in one step. Its n-well sits on VSSD to stay in accumulation at every level of pm.
* The 10 kohm resistor keeps the capacitor off pm while the driver switches, and its time constant of a few ns is short against a supply ramp.
XRPM pm pmh VSSD sky130_fd_pr__res_high_po w=0.35 l=10
XCPM VSSD pmh VSSD VSSD sky130_fd_pr__pfet_g5v0d10v5 w={8*size} l=1 ad={0.29*8*size} as={0.29*8*size} pd={2*(8*size+0.29)} ps={2*(8*size+0.29)}

* Hold gp near VDDIO while VDDIO ramps
* Without it gp rests at about 0.72 of VDDIO until XPPO conducts near 1 V, and closing that gap in under 100 ns couples about 80 fC through the legs onto the pad. hold is in fF per unit of size, like the widths (MIM, 2 fF/um2). The base driver takes 4, because slew_base drives its gate in slow mode, where the delay has little margin.
XCGP VDDIO gp sky130_fd_pr__cap_mim_m3_1 w={sqrt(hold/2*size)} l={sqrt(hold/2*size)}

* Gate pull-down with code
* nn rising turns the leg on, so the series pair is 3 and 6 um per LSB, and XNN1 is 2.8 um per LSB because nn falling starts the turn-off.
XPN1 nn dnb pn1 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={3*size} l=0.5 ad={0.29*3*size} as={0.29*3*size} pd={2*(3*size+0.29)} ps={2*(3*size+0.29)}
XPN2 pn1 en_pdb VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={6*size} l=0.5 ad={0.29*6*size} as={0.29*6*size} pd={2*(6*size+0.29)} ps={2*(6*size+0.29)}
XNN1 nn dnb VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={2.8*size} l=0.5 ad={0.29*2.8*size} as={0.29*2.8*size} pd={2*(2.8*size+0.29)} ps={2*(2.8*size+0.29)}
XNN2 nn en_pdb VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={0.8*size} l=0.5 ad={0.29*0.8*size} as={0.29*0.8*size} pd={2*(0.8*size+0.29)} ps={2*(0.8*size+0.29)}

* Turn-off phase to gn
* XPNM is 4.5 um per LSB for the same turn-off reason as XNPM.
XPNM nm nn VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={4.5*size} l=0.5 ad={0.29*4.5*size} as={0.29*4.5*size} pd={2*(4.5*size+0.29)} ps={2*(4.5*size+0.29)}
XNNM nm nn VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={0.5*size} l=0.5 ad={0.29*0.5*size} as={0.29*0.5*size} pd={2*(0.5*size+0.29)} ps={2*(0.5*size+0.29)}
XNNO gn nm VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={3*off_size} l=0.5 ad={0.29*3*off_size} as={0.29*3*off_size} pd={2*(3*off_size+0.29)} ps={2*(3*off_size+0.29)}

* Fast turn-on phase to gn
* nmf = nn high and slowb high, split from nm as on the pull-up side. The binary drivers take dn_free on slowb.
XNG1 nmf nn ng1 VSSD sky130_fd_pr__nfet_g5v0d10v5 w={2*size} l=0.5 ad={0.29*2*size} as={0.29*2*size} pd={2*(2*size+0.29)} ps={2*(2*size+0.29)}
XNG2 ng1 slowb VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w={2.5*size} l=0.5 ad={0.29*2.5*size} as={0.29*2.5*size} pd={2*(2.5*size+0.29)} ps={2*(2.5*size+0.29)}
XPG1 nmf nn VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={1.5*size} l=0.5 ad={0.29*1.5*size} as={0.29*1.5*size} pd={2*(1.5*size+0.29)} ps={2*(1.5*size+0.29)}
XPG2 nmf slowb VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPNO gn nmf VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={4*size} l=0.5 ad={0.29*4*size} as={0.29*4*size} pd={2*(4*size+0.29)} ps={2*(4*size+0.29)}

* Slow turn-on ramp of gn
* The PMOS ramp is 0.25 um per LSB, narrower than the NMOS one, because the pull-down edge in slow mode was the shorter one at fast.
XPNS gn nm VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={max(0.42, ramp_n*size)} l={ramp_length} ad={0.29*max(0.42, ramp_n*size)} as={0.29*max(0.42, ramp_n*size)} pd={2*(max(0.42, ramp_n*size)+0.29)} ps={2*(max(0.42, ramp_n*size)+0.29)}

* Hold nm high while VDDIO ramps
* For the same reason this capacitor to VDDIO outweighs the gate of XNNO, so gn is held at VSSD from the start.
* The resistor keeps it off nm while the driver switches, as on pm.
XRNM nm nmh VSSD sky130_fd_pr__res_high_po w=0.35 l=10
XCNM VDDIO nmh VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={6*size} l=1 ad={0.29*6*size} as={0.29*6*size} pd={2*(6*size+0.29)} ps={2*(6*size+0.29)}

.ends leg_driver
