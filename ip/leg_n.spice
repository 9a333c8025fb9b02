* Pull-down sub-leg

.subckt leg_n g pad VSS

* Switch
* 2.05/0.5 sets the switch at 22% of 5.6 kohm
XM1 sw g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.05 l=0.5 nf=1 ad=0.5945 as=0.5945 pd=4.68 ps=4.68

* Ballast resistor
* 37 um long gives 4.36 kohm, 2.85 um wide for current density
XR1 pad sw VSS sky130_fd_pr__res_high_po w=2.85 l=37

.ends leg_n
