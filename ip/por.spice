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
* The load gate sits on VDD, so the load is strong while VDD is absent and nearly off once it is present.
XMD hold ok VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML1 load1 VDD VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML2 load2 VDD load1 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML3 hold VDD load2 VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Buffer to off
XPB1 holdb hold VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB1 holdb hold VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB2 off holdb VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNB2 off holdb VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends por
