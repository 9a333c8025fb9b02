* Comparator bias

.subckt bias en nbias VDD VSSA

* enable inverter
Xinvn enb en VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinvp enb en VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply switch
Xsw top enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference resistor
* About 190 kohm at tt, which sets 6 uA from VDD.
Xref top nbias VSSA sky130_fd_pr__res_high_po w=0.5 l=300

* diode and clamp
Xdiode nbias nbias VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xclamp nbias enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bias
