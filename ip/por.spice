* VDD-present detector

.subckt por off VDD VDDIO VSSD

* Sense VDD against a resistor from VDD
* The sense stage draws about 2 uA from VDD and nothing from VDDIO. A wide, long sense device keeps the trip within about 0.1 V over the corners.
XRS1 vdd_r1 VDD VSSD sky130_fd_pr__res_high_po w=0.35 l=100
XRS2 vdd_r2 vdd_r1 VSSD sky130_fd_pr__res_high_po w=0.35 l=100
XRS3 vdd_r3 vdd_r2 VSSD sky130_fd_pr__res_high_po w=0.35 l=100
XRS4 vdd_r4 vdd_r3 VSSD sky130_fd_pr__res_high_po w=0.35 l=100
XRS5 vdd_r5 vdd_r4 VSSD sky130_fd_pr__res_high_po w=0.35 l=100
XRS6 vdd_r6 vdd_r5 VSSD sky130_fd_pr__res_high_po w=0.35 l=100
XRS7 vdd_r7 vdd_r6 VSSD sky130_fd_pr__res_high_po w=0.35 l=100
XRS8 vdd_r8 vdd_r7 VSSD sky130_fd_pr__res_high_po w=0.35 l=100
XRS9 vdd_r9 vdd_r8 VSSD sky130_fd_pr__res_high_po w=0.35 l=100
XRS10 sense vdd_r9 VSSD sky130_fd_pr__res_high_po w=0.35 l=100
XMS sense VDD VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Invert on VDD
XPOK ok sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNOK ok sense VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Translate to VDDIO
* The load gates sit on VDD, so the loads are strong while VDD is absent and weak once it is present.
* Five 0.42/20 loads in series hold the current from VDDIO near 0.08 uA at ff, 85 C with VDD at 1.62 V and VDDIO at 3.6 V.
XMD hold ok VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML1 load1 VDD VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML2 load2 VDD load1 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML3 load3 VDD load2 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML4 load4 VDD load3 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML5 hold VDD load4 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Keep hold high while VDD is absent
* holdb closes XMK once hold is up, so the kept path adds no current while VDD is present and hold is low.
* 0.42/4 stays weak against XMD (1/1 with about 1.2 V on its gate at the trip), so the trip stays with the sense stage.
XMKV keep VDD VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK hold holdb keep VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Couple the chain to its off state during a VDDIO ramp
* Below the thick-oxide thresholds no device conducts on a 10 us ramp, so each node follows its capacitors. These set hold and off near VDDIO and holdb near VSSD.
* XCO (about 0.8 pF) outweighs the force gates of the 26 shifters on off. XCH and XCB outweigh the buffer gates and junctions on hold and holdb.
XCH VDDIO hold sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB holdb VSSD sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCO VDDIO off sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Buffer to off
XPB1 holdb hold VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB1 holdb hold VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB2 off holdb VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNB2 off holdb VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends por
