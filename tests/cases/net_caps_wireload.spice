* In-block wire loads of the stand-in block

.subckt legs_wireload pad g0 VSSD
xwire_pad pad VSSD wireload length=200 vias=10
xwire_gate g0 VSSD wireload length=20 vias=2
.ends legs_wireload
