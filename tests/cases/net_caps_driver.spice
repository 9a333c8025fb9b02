* Top level with one block instance and three wire loads

xlegs PAD gate0
+ VDDIO VSSD legs
xwire_pad PAD VSSD wireload length=300 vias=12
xwire_gate gate0 VSSD wireload length=120 vias=4
xwire_up up VSSD wireload length=400 vias=7
