* Wire loads reserved inside the leg arrays

* The top level keeps a 100 um feed with two via stacks on each of these nets.
* This subcircuit holds the rest of each reservation, which the drawn legs replace.
* The shift testbench adds it to the schematic legs, and doc/layout.rst compares it with the extraction.
* The first floorplan estimate (4.5 um and one via stack a sub-leg) fell short of every drawn net,
* so each length is now an equivalent length set to the extracted capacitance plus about 10%.
* A pull-down gate takes the length of its pull-up twin.
.subckt legs_wireload pad zq mid gp_base gp0 gp1 gp2 gp3 gp4 gn_base gn0 gn1 gn2 gn3 gn4 VSSD VSSA

* Leg gates
xwire_gp_base gp_base VSSD wireload length=1320 vias=48
xwire_gn_base gn_base VSSD wireload length=1320 vias=48
xwire_gp0 gp0 VSSD wireload length=350 vias=4
xwire_gn0 gn0 VSSD wireload length=350 vias=4
xwire_gp1 gp1 VSSD wireload length=430 vias=8
xwire_gn1 gn1 VSSD wireload length=430 vias=8
xwire_gp2 gp2 VSSD wireload length=620 vias=16
xwire_gn2 gn2 VSSD wireload length=620 vias=16
xwire_gp3 gp3 VSSD wireload length=870 vias=32
xwire_gn3 gn3 VSSD wireload length=870 vias=32
xwire_gp4 gp4 VSSD wireload length=1320 vias=64
xwire_gn4 gn4 VSSD wireload length=1320 vias=64

* Pad bus along both arrays
xwire_pad pad VSSD wireload length=6030 vias=342

* Replica nodes
xwire_zq zq VSSA wireload length=650 vias=41
xwire_mid mid VSSA wireload length=1510 vias=84

.ends legs_wireload
