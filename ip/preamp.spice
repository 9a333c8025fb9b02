* Comparator preamplifier

.subckt preamp zq tap_hi mid tap_lo outp outn en_a en_b nbias VDD VSSA

* resistive loads
* 74 kohm at tt: 0.24 V drop at fast with the tail mirrored from the bias reference
Xrlp VDD outp VSSA sky130_fd_pr__res_high_po w=1 l=228
Xrln VDD outn VSSA sky130_fd_pr__res_high_po w=1 l=228

* pair A zq against tap_hi
* 100/1: near weak inversion for gain 3 at slow, 100 um2 for 1.2 mV pair offset
Xa1 outn zq sa VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=10 ad=29 as=29 pd=200.58 ps=200.58
Xa2 outp tap_hi sa VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=10 ad=29 as=29 pd=200.58 ps=200.58

* pair B mid against tap_lo
Xb1 outn mid sb VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=10 ad=29 as=29 pd=200.58 ps=200.58
Xb2 outp tap_lo sb VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=10 ad=29 as=29 pd=200.58 ps=200.58

* tap decoupling
* Holds each 10 kohm tap steady against the pair's Cgd and Cgs, so that supply ripple and source-node kicks reach both inputs alike.
Xdhi VSSA tap_hi VSSA VSSA sky130_fd_pr__nfet_01v8 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xdlo VSSA tap_lo VSSA VSSA sky130_fd_pr__nfet_01v8 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tail switches
Xsa sa en_a ta VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsb sb en_b tb VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail sources
* Same size as the bias diode, so each tail carries the reference current (about 6 uA at tt).
Xta ta nbias VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xtb tb nbias VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends preamp
