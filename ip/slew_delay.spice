* Slow-mode turn-on delay

.subckt slew_delay up dnb slew_h slew_hb up_held dn_free VDDIO VSSD params: r_length=30 c_side=8

* Gate up with slew_h
* The delay line toggles only in slow mode. Minimum-size devices, since the resistor sets the edge.
XPG1 upg up VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPG2 upg slew_h VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNG1 upg up ng1 VSSD sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNG2 ng1 slew_h VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Delay through resistor and capacitor
* 30 um of res_high_po (about 29 kohm) into 64 um2 of MIM holds the binary legs back until the base leg alone has carried the pad past 80% at fast, and still lets them join within the half period at slow.
XR1 upg ramp VSSD sky130_fd_pr__res_high_po w=0.35 l={r_length}
XC1 ramp VSSD sky130_fd_pr__cap_mim_m3_1 w={c_side} l={c_side}

* Square up the ramp
XPS late ramp VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS late ramp VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Late pull-up phase
* up_slow = up and late, or high in fast mode; it falls with up, so the turn-off is never delayed.
XPU1 upl up VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU2 upl late VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNU1 upl up nu1 VSSD sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNU2 nu1 late VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU3 up_slow upl VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU4 up_slow slew_h VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNU3 up_slow upl nu3 VSSD sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNU4 nu3 slew_h VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold the binary legs' fast turn-on
* up_held is high from the pull-up edge until late in slow mode, and low in fast mode. 6 um pulls down the up_held wire and the mode inputs of five leg drivers.
XPUH up_held up_slow VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNUH up_held up_slow VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Late pull-down phase
* dnb_slow = dnb or late, or low in fast mode; it rises with dnb.
XPD1 dnl dnb pd1 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD2 pd1 late VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND1 dnl dnb VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND2 dnl late VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD3 dnb_slow slew_hb pd3 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD4 pd3 dnl VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND3 dnb_slow dnl VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4 dnb_slow slew_hb VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Free the binary legs' fast turn-on
* dn_free is high in fast mode and, in slow mode, from late until the pull-down edge ends. 8 um pulls up the dn_free wire and five leg-driver inputs.
XPDF dn_free dnb_slow VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNDF dn_free dnb_slow VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends slew_delay
