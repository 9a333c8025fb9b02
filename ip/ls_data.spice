* Data level shifter

.subckt ls_data in out outb off VDD VDDIO VSSD

* Invert input
XPI inb in VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI inb in VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pull-down pair
* 8/0.5 overpowers the limited load with 1.62 V of gate drive at ss and -40 C
XNA na in VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB nb inb VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Current limiters
* The limiter gates swing only to VDD, so the branch that is being pulled down keeps a weak pull-up and the other branch a full one.
XPXA xa in VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPXB xb inb VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cross-coupled loads
XPA na nb xa VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB nb na xb VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Force off
* While off is high, nb is pulled low and na is held high, so data reads 0 and datab reads 1.
* XPF is sized to win against the 8/0.5 XNA with up to the trip voltage of por on its gate.
* offb is made here so that a single off wire from por serves every shifter.
XPFI offb off VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNFI offb off VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF nb off VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPF na offb VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Buffer out from nb
* out follows nb and outb follows na, so each output rises only after the other side has fallen. Do not swap them, because that ordering is the break-before-make gap.
* weak 0.8 pull-down delays the rising output and widens the gap
XPO1 ob1 nb VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO1 ob1 nb VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPO2 out ob1 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNO2 out ob1 VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Buffer outb from na
XPB1 oa1 na VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB1 oa1 na VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPB2 outb oa1 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNB2 outb oa1 VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends ls_data
