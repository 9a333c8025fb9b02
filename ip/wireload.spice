* Wire load estimate
.subckt wireload net ground params: length=100 vias=2
* 0.15 fF/um routed plus 0.5 fF per via stack, from the floorplan
cwire net ground {0.15e-15*length + 0.5e-15*vias}
.ends wireload
