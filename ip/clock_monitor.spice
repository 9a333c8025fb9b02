* Missing-clock monitor

.subckt clock_monitor lost clk enable VDD VSSD

* enable inverter
* minimum size: enable changes only at the start and end of a calibration
Xenn enb enable VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenp enb enable VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clock phases
* minimum size, so the strobe net sees about 1 fF
Xckn1 clkb clk VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xckp1 clkb clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xckn2 clkd clkb VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xckp2 clkd clkb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference current
* 183 kohm at tt sets about 3 uA while enabled, and the string carries nothing while disabled.
Xref1 pgate ref_mid VSSD sky130_fd_pr__res_high_po w=0.35 l=100
Xref2 ref_mid ref_bot VSSD sky130_fd_pr__res_high_po w=0.35 l=100
* 1 um wide: its drop is negligible against the string
Xrefsw ref_bot enable VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror diode
* Five copies of the ramp source's 0.42/4 set the ratio at 5 to 1. A single wide diode did not,
* because the narrow sources carry more current for their width.
Xdiode1 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiode2 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiode3 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiode4 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiode5 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds the mirror off while disabled
Xoff pgate enable VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ramp charged while clk is low
* 0.42/4: a fifth of the reference, about 0.6 uA, long for matching
Xsrc_low ramp_low pgate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 21 x 21 um: about 0.9 pF, so the ramp takes about 1.5 us to the trip at tt
Xcap_low ramp_low VSSD sky130_fd_pr__cap_mim_m3_1 w=21 l=21
* minimum size empties the ramp within a few ns of each high phase
Xrst_low ramp_low clkd VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclr_low ramp_low enb VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ramp charged while clk is high
* sized as the ramp charged while clk is low
Xsrc_high ramp_high pgate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcap_high ramp_high VSSD sky130_fd_pr__cap_mim_m3_1 w=21 l=21
Xrst_high ramp_high clkb VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclr_high ramp_high enb VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* threshold inverters
* minimum size: the slow ramp crosses their threshold only on a timeout
Xtln low_ok ramp_low VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtlp low_ok ramp_low VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xthn high_ok ramp_high VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xthp high_ok ramp_high VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* either ramp tripped
* series NMOS at twice the width, so both edges of tripped match the inverter's
Xorn1 tripped low_ok orm VSSD sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xorn2 orm high_ok VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xorp1 tripped low_ok VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xorp2 tripped high_ok VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output buffer
* 1/2 um, for a sharp edge into the bridge input and 5 fF of wire
Xbfn1 trippedb tripped VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbfp1 trippedb tripped VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbfn2 lost trippedb VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbfp2 lost trippedb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends clock_monitor
