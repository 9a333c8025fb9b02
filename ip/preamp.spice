* Comparator preamplifier

.subckt preamp zq tap_hi mid tap_lo outp outn en_a en_b nbias VDD VSSA

* resistive loads
* 18.5 kohm at tt: 0.25 V drop at fast with 24 uA in each tail
Xrlp VDD outp VSSA sky130_fd_pr__res_high_po w=1 l=57
Xrln VDD outn VSSA sky130_fd_pr__res_high_po w=1 l=57

* pair A zq against tap_hi
* 100/1: near weak inversion for gain 3 at slow, 100 um2 for 1.2 mV pair offset
Xa1 da1 zq sa VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=10 ad=29 as=29 pd=200.58 ps=200.58
Xa2 da2 tap_hi sa VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=10 ad=29 as=29 pd=200.58 ps=200.58

* pair B mid against tap_lo
Xb1 db1 mid sb VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=10 ad=29 as=29 pd=200.58 ps=200.58
Xb2 db2 tap_lo sb VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=10 ad=29 as=29 pd=200.58 ps=200.58

* enable inverters
Xian en_a_b en_a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xiap en_a_b en_a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xibn en_b_b en_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xibp en_b_b en_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering of pair A
* Both tails run while the bias is on, and the phase only steers each pair's drains to the loads or to VDD.
* A pair whose tail was switched off kept charging its source node through the tap-side device for
* hundreds of ns, which unbalanced the loads and pulled both taps after the phase switch.
Xla1 outn en_a_b da1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xla2 outp en_a_b da2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xva1 VDD en_a da1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xva2 VDD en_a da2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering of pair B
Xlb1 outn en_b_b db1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlb2 outp en_b_b db2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvb1 VDD en_b db1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvb2 VDD en_b db2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail sources
* Four times the bias diode, so each tail carries about 24 uA at tt.
* The taps carry no decoupling capacitor. With 1 pF on each, the common tap node recovered with a
* time constant near 40 ns and kept a few millivolts of the previous input step at the strobe.
Xta sa nbias VSSA VSSA sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xtb sb nbias VSSA VSSA sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends preamp
