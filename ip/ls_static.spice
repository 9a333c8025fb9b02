* Static level shifter

.subckt ls_static in out outb off VDD VDDIO VSSD

* Invert input
XPI inb in VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNI inb in VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Pull-down pair
* 1.5/0.5 against 0.42/1 loads keeps a ratio of about 7, so the pair still flips at ss, -40 C and VDDIO 3.6 V
XNA na in VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNB nb inb VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Current limiters
* Limiter gates swing only to VDD, as in ls_data.
XPXA xa in VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPXB xb inb VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Cross-coupled loads
XPA na nb xa VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB nb na xb VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Force off
* While off is high, nb is pulled low and na is held high, so out reads 0 and outb reads 1 whatever in carries.
* The hold on na must win against XNA, which still sees up to the trip voltage of por on its gate.
* offb is made here so that a single off wire from por serves every shifter.
XPFI offb off VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNFI offb off VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF nb off VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPF na offb VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Buffer out from nb
XPO1 ob1 nb VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNO1 ob1 nb VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO2 out ob1 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO2 out ob1 VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Buffer outb from na
XPB1 oa1 na VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB1 oa1 na VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB2 outb oa1 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 outb oa1 VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends ls_static
