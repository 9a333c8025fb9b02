* Pull-up sub-leg

.subckt leg_p g pad VDDIO VSUB

* Switch
* 6.2/0.5 sets the switch at 22% of 5.6 kohm
XM1 sw g VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=6.2 l=0.5 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98

* Ballast resistor
* 37 um long gives 4.36 kohm, 2.85 um wide for current density
XR1 sw pad VSUB sky130_fd_pr__res_high_po w=2.85 l=37

.ends leg_p
